# ----------------------------------------------------------------------
# blocks.py   block runs that give the model its curves
# ----------------------------------------------------------------------
"""Each block run simulates the converter testbench with both cores
replaced by a copy of the simulated vtc_core subcircuit (the extraction
when the core is drawn) that brings its nets x, y and a out as ports. The
copy keeps every extracted capacitance and device on those nets, so a run
sees the loads of the converter. Its VB and VC pins can be tied to VDD,
which turns the source units and their cascode off."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, search, testbench
from .ngspice import Ngspice

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2.5e-9
LEAD = search.LEAD

# Edge times of each half drifted by about 3 ps over the first 16 samples of
# a record started 6 cycles after the operating point, settling in about
# 25 ns, which a record after the convert bench's search never sees. Runs
# that read edge times for the model wait this many cycles at free steps.
SETTLED_LEAD = 24

# Every block run, and the model bench's records, take gain code 011, the
# code that the search picks at typ in range 1 on the extracted core. Range 2
# picks 100 there, and its gain at 011 is inside its own window too.
GAIN_CODE = 3
PHASE = "v(xbench.xdut.ph2)"
HALVES = {"p": 1.0, "n": -1.0}
PROBES = ["xp", "yp", "ap", "xn", "yn", "an"]

# Ports of the probe levels. They carry a prefix of their own because the
# harness already has nets named yp and yn (the TDC inverters' outputs).
# The last four bring the biasgen outputs out of the top cell.
LEGS = ["vbp", "vbn", "vcp", "vcn"]
PORTS = ["PROBE_XP", "PROBE_YP", "PROBE_AP", "PROBE_XN", "PROBE_YN", "PROBE_AN",
         "PROBE_VBP", "PROBE_VBN", "PROBE_VCP", "PROBE_VCN",
         "PROBE_LEGBP", "PROBE_LEGBN", "PROBE_LEGCP", "PROBE_LEGCN"]

# Reference level at X, where the ramp hands over to the sensing chain.
# It sits just under the sensing inverter's DC trip point (0.41 V at typ).
# The first stage then slews for about 300 ps while the ramp slows from
# about 0.55 to 0.33 V/ns, so the chain's delay is read in operation from
# the source-on staircase, and not from a forced ramp of one slope (which
# gave a delay that rose with the slope).
VREF = 0.40

# instants in a cycle, after CLK rises
HELD_AT = 1.0e-9               # X, charge sharing settled, before PH2 falls
TEST_ON = 0.35e-9              # test current into X
TEST_OFF = 1.35e-9
TEST_EDGE = 20e-12
TEST_CURRENT = 100e-6

STAIRCASE = 17                 # static levels, 4% past full scale on each side
OVERRANGE = 1.04
HELD_DEGREE = 5                # smooth part of the held staircase in the memory fit
EDGE_DEGREE = 6                # and of the output edges, which bend more
CLAMP_ON = 1.05e-9             # X clamped after the held value is read, until PH1
CLAMP_OFF = 1.45e-9
CLAMP_LEVEL = VREF + 0.16      # about where the source stops X at typ
SETTLE_CYCLES = 3              # after the test-current cycles, whose high X disturbs the next samples
HELD_STEP = 10e-12
SETTLE = 40e-12                # test current edge settled
GRID = 5e-3                    # volts between points of a ramp curve


class BlockError(Exception):
    """A block run that cannot give its curve."""


# ----------------------------------------------------------------------
# probe copies of the core, the top cell and the harness
# ----------------------------------------------------------------------

def joined(path):
    return re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))


def core_source(netlist):
    """Text of the vtc_core subcircuit that the simulation uses."""
    for path in (netlist, ROOT / "ip" / "vtc_core.sp"):
        found = re.search(r"^[ \t]*\.subckt[ \t]+vtc_core[ \t][^\n]*\n.*?^[ \t]*\.ends\b[^\n]*", joined(path),
                          re.I | re.M | re.S)
        if found:
            return found.group(0)
    raise BlockError("no vtc_core subcircuit in the netlist or in ip/vtc_core.sp")


def probe_core(netlist):
    header, body = core_source(netlist).split("\n", 1)
    for net in ("x", "y", "a"):
        if not re.search(rf"\s{net}\s", body.lower()):
            raise BlockError(f"the vtc_core subcircuit has no net {net}")
    ports = header.split()[2:]
    return "\n".join([f".subckt vtc_core_probe {' '.join(ports)} x y a", body])


def probe_top():
    lines, seen = [], set()
    for line in joined(ROOT / "ip" / "lazyslope.sp").splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            line = " ".join([line.replace(" lazyslope ", " lazyslope_probe ", 1), *PORTS[:-len(LEGS)], *LEGS])
        elif first == ".ends":
            line = ".ends lazyslope_probe"
        elif first in ("xcp", "xcn"):
            half = first[2].upper()
            for index, pin in ((8, "VB"), (9, "VC")):
                if words[index].lower() != f"{pin}{half}".lower():
                    raise BlockError(f"{words[0]} of ip/lazyslope.sp takes {words[index]} for {pin}")
                words[index] = f"PROBE_{pin}{half}"
            line = " ".join(words[:-1] + [f"PROBE_X{half}", f"PROBE_Y{half}", f"PROBE_A{half}", "vtc_core_probe"])
        seen.add(first)
        lines.append(line)
    if not {".subckt", "xcp", "xcn"} <= seen:
        raise BlockError("ip/lazyslope.sp has no XCP and XCN cores")
    return "\n".join(lines)


def probe_harness():
    lines = []
    for line in joined(ROOT / "benches" / "harness.sp").splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        extra = " " + " ".join(PORTS)
        if first == ".subckt":
            line = line.replace(" harness ", " harness_probe ", 1) + extra
        elif first == ".ends":
            line = ".ends harness_probe"
        elif first == "xdut":
            line = " ".join(words[:-1]) + extra + " lazyslope_probe"
        lines.append(line)
    return "\n".join(lines)


def probe_library(netlist, path):
    Path(path).write_text("* probe copies of the core and its levels\n"
                          + "\n\n".join([probe_core(netlist), probe_top(), probe_harness()]) + "\n")
    return Path(path)


# ----------------------------------------------------------------------
# running one block deck
# ----------------------------------------------------------------------

@dataclass
class Run:
    name: str
    waves: dict
    seconds: float
    iterations: int


def statistics(log):
    text = Path(log).read_text(errors="replace")
    seconds = re.findall(r"^Total analysis time \(seconds\) = ([0-9.e+-]+)", text, re.M)
    iterations = re.findall(r"^Total iterations = (\d+)", text, re.M)
    if not seconds or not iterations:
        raise BlockError(f"{log}: no run statistics")
    return float(seconds[-1]), int(iterations[-1])


def block_deck(at, name, stimulus, range_number, source_on, saves, extra=(), gain_code=GAIN_CODE):
    folder = at["folder"]
    library = probe_library(at["netlist"], folder / f"{name}_probe.sp")
    bias = LEGS if source_on else ["vdd"] * len(LEGS)
    return testbench.deck(folder / f"{name}.sp", at["vdd"], stimulus, range_number, gain_code=gain_code,
                          saves=saves, header=at["header"], netlist=at["netlist"], harness="harness_probe",
                          ports=[*PROBES, *bias, *LEGS], library=[library], extra=extra)


def simulate(at, name, stimulus, range_number, source_on, saves, spans, extra=(), gain_code=GAIN_CODE):
    """One transient through spans [(stop, step, bounded)], every node in saves written."""
    folder = at["folder"]
    deck = block_deck(at, name, stimulus, range_number, source_on, saves, extra, gain_code)
    simulator = Ngspice(deck, folder / f"{name}.log")
    end = spans[-1][0]
    for stop, step, bounded in spans:
        simulator.run_until(stop, step, end, bounded)
    waves = simulator.waves(folder / f"{name}.txt", ["v(outp)", "v(outn)", *saves], end=end * 0.999)
    simulator.close()
    return Run(name, waves, *statistics(folder / f"{name}.log"))


def pulses(windows, value):
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + TEST_EDGE, value), (stop, value), (stop + TEST_EDGE, 0.0)]
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def staircase_levels(span):
    """Levels from the middle outwards, alternately above and below it.
    Each level then follows one near its mirror image, as a sample of the
    near-Nyquist record does, so that both halves see the same history.
    In rising order the P half read about 1 ps of curvature that the N
    half did not (run model/run6), which the record does not show."""
    levels = OVERRANGE * span / 2 * np.linspace(-1, 1, STAIRCASE)
    middle = STAIRCASE // 2
    order = [middle] + [middle + sign * step for step in range(1, middle + 1) for sign in (1, -1)]
    return levels[order]


def mirror_deviation(stairs, sign, before=0.0):
    """For each staircase cycle, the half input of the cycle before less the
    mirror image of its own, which a near-Nyquist record sample follows. In
    this order every level above the middle follows a level one step short
    of its mirror, and every level below follows its own mirror."""
    levels = np.array([level for _, level in stairs])
    cycles = np.array([cycle for cycle, _ in stairs])
    if np.any(np.diff(cycles) != 1):
        raise BlockError("the staircase cycles are not consecutive")
    return sign * (np.concatenate([[before], levels[:-1]]) + levels) / 2


def without_memory(name, inputs, values, deviation, degree):
    """Staircase readings as they would be after the mirror image of each
    level, and the memory itself (reading per volt of deviation). The
    readings are fitted by a polynomial of the input and a term in the
    deviation, and that term is taken out."""
    inputs, values = np.asarray(inputs, float), np.asarray(values, float)
    if inputs.size < degree + 3:
        raise BlockError(f"{name}: {inputs.size} staircase levels cannot carry a fit of degree {degree}")
    basis = np.column_stack([np.vander(inputs - model.COMMON_MODE, degree + 1), deviation])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return values - fit[-1] * deviation, float(fit[-1])


# ----------------------------------------------------------------------
# held values, Ceq and the dynamic sampling record (source off)
# ----------------------------------------------------------------------

def ramp_layout(span):
    return [(SETTLED_LEAD + 1 + index, volts) for index, volts in enumerate(staircase_levels(span))]


def held_layout(span):
    """Cycles of the held run: test-current cycles at the lowest, middle and
    highest staircase levels, a few settling cycles at zero input, the
    staircase and the sine record. A held value moves by about 0.6% of the
    previous input, so a staircase that started after the highest test
    level read 1.5 mV low in one half at zero input (run model/run7)."""
    levels = staircase_levels(span)
    chosen = (np.min(levels), 0.0, np.max(levels))
    tests = [(LEAD + 1 + index, levels[np.argmin(np.abs(levels - value))]) for index, value in enumerate(chosen)]
    stairs = [(tests[-1][0] + 1 + SETTLE_CYCLES + index, volts) for index, volts in enumerate(levels)]
    first = stairs[-1][0] + 2
    return stairs, tests, first


def run_held(at, range_number, step=HELD_STEP):
    span = testbench.RANGES[range_number]["span"]
    stairs, tests, first = held_layout(span)
    settle = [(tests[-1][0] + 1, 0.0)]
    stimulus = testbench.Stimulus(PERIOD, sorted(tests + settle + stairs), sine_amplitude=span / 2,
                                  sine_frequency=model.SIGNAL_BIN / model.RECORD / PERIOD,
                                  sine_start=(first - 1.32) * PERIOD)
    end = (first + model.RECORD) * PERIOD
    windows = [(cycle * PERIOD + TEST_ON, cycle * PERIOD + TEST_OFF) for cycle, _ in tests]
    extra = [f"ixp 0 xp pwl({pulses(windows, TEST_CURRENT)})", f"ixn 0 xn pwl({pulses(windows, TEST_CURRENT)})"]

    # X is held at one level at the end of every PH2, as the stopped source
    # holds it in operation. Left at V0, the next cycle's held value moved
    # by about 15% of the previous one's (a memory of X and Y through their
    # resets), which the converter does not see.
    clamps = [(cycle * PERIOD + CLAMP_ON, cycle * PERIOD + CLAMP_OFF) for cycle in range(1, first + model.RECORD)]
    extra += [f"vclamp clamp 0 dc {CLAMP_LEVEL:.3f}", f"vshut shut 0 pwl({pulses(clamps, 1.0)})",
              "sclampp xp clamp shut 0 clampswitch", "sclampn xn clamp shut 0 clampswitch",
              ".model clampswitch sw vt=0.5 vh=0 ron=50 roff=1e12"]
    run = simulate(at, f"held_r{range_number}", stimulus, range_number, False,
                   ["v(xp)", "v(xn)", "v(ap)", "v(an)", PHASE], [(LEAD * PERIOD, step, False), (end, step, True)],
                   extra)
    return run, stairs, tests, first


def read_at(waves, name, cycles, instant):
    return np.interp(np.asarray(cycles) * PERIOD + instant, waves["time"], waves[name])


def half_inputs(sign, differential):
    return model.COMMON_MODE + sign * np.asarray(differential, float) / 2


def held_curve(name, inputs, values):
    order = np.argsort(inputs)
    return model.Curve.checked(name, np.asarray(inputs)[order], np.asarray(values)[order])


def ceq_curve(name, time, volts, start, stop, current):
    """Ceq against V from X charged by a known current over [start, stop]."""
    inside = (time >= start + SETTLE) & (time <= stop - SETTLE / 4)
    t, x = time[inside], volts[inside]
    if t.size < 10:
        raise BlockError(f"{name}: the test current window holds {t.size} time points")
    rising = np.nonzero(np.diff(x) > 0)[0]
    if rising.size < t.size * 0.9:
        raise BlockError(f"{name}: X does not rise under the test current")
    keep = np.concatenate([[True], np.diff(np.maximum.accumulate(x)) > 0])
    t, x = t[keep], x[keep]
    top = min(x[-1], VREF + 0.06)
    grid = np.arange(np.ceil(x[0] / GRID) * GRID, top, GRID)
    if grid.size < 3 or grid[-1] < VREF:
        raise BlockError(f"{name}: X runs from {x[0]:.3f} to {x[-1]:.3f} V, short of Vref {VREF} V")
    crossed = np.interp(grid, x, t)
    return model.Curve.checked(name, (grid[1:] + grid[:-1]) / 2, current * np.diff(crossed) / np.diff(grid),
                               positive=True)


def ceq_family(name, run, tests, stairs, sign):
    """Ceq at each test level. The same level's staircase cycle, with no
    test current, is subtracted, which takes out the tail of charge sharing."""
    waves, node = run.waves, f"v(x{'p' if sign > 0 else 'n'})"
    time, volts_x = waves["time"], waves[node]
    curves = {}
    for cycle, volts in tests:
        quiet = [number for number, level in stairs if level == volts]
        if not quiet:
            raise BlockError(f"{name}: no staircase cycle at the test level {volts:.4f} V")
        shift = (cycle - quiet[0]) * PERIOD
        settled = np.interp(quiet[0] * PERIOD + HELD_AT, time, volts_x)
        response = volts_x - np.interp(time - shift, time, volts_x) + settled
        start = cycle * PERIOD + TEST_ON + TEST_EDGE
        curves[float(half_inputs(sign, volts))] = ceq_curve(f"{name} at {cycle}", time, response,
                                                            start, cycle * PERIOD + min(TEST_OFF, CLAMP_ON),
                                                            TEST_CURRENT)
    levels = sorted(curves)
    return model.Family.checked(name, levels, [curves[level] for level in levels])


# ----------------------------------------------------------------------
# the ramp in operation (source on)
# ----------------------------------------------------------------------

SENSED = ["v(xbench.xdut.sp)", "v(xbench.xdut.tp)", "v(xbench.xdut.sn)", "v(xbench.xdut.tn)"]


def run_ramp(at, range_number, step):
    stairs = ramp_layout(testbench.RANGES[range_number]["span"])
    end = (stairs[-1][0] + 1) * PERIOD
    run = simulate(at, f"ramp_r{range_number}", testbench.Stimulus(PERIOD, stairs), range_number, True,
                   ["v(xp)", "v(xn)", PHASE, *SENSED], [(SETTLED_LEAD * PERIOD, step, False), (end, step, True)])
    return run, stairs


def releases(waves, cycles, volts):
    edges = measure.cycle_edges(waves["time"], waves[PHASE], volts / 2, np.asarray(cycles) * PERIOD, PERIOD)
    if any(len(rises) != 1 for rises, _ in edges):
        raise BlockError("PH2 does not rise once in every cycle")
    return np.array([rises[0] for rises, _ in edges])


def charge_curve(name, ceq, level, on, off, release, cycle_on, cycle_off):
    """Charge that the source delivered into X against the time since
    release: the X of the source-on run less that of the source-off run,
    both of one input level, through the charge of Ceq(V)."""
    time_on, x_on = on
    time_off, x_off = off
    since = np.arange(0.0, PERIOD * 0.5, 2e-12)
    upper = np.interp(release + since, time_on, x_on)
    lower = np.interp(cycle_off * PERIOD + (release - cycle_on * PERIOD) + since, time_off, x_off)
    reached = np.nonzero(upper >= VREF + 0.03)[0]
    if reached.size == 0:
        raise BlockError(f"{name}: X stays under {VREF + 0.03:.2f} V in its ramp")
    since, upper, lower = since[:reached[0] + 1], upper[:reached[0] + 1], lower[:reached[0] + 1]
    volts = np.linspace(0.0, 1.0, 1001)
    capacitance = ceq(volts[None, :], np.array([level]))[0]
    stored = np.concatenate([[0.0], np.cumsum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(volts))])
    charge = np.interp(upper, volts, stored) - np.interp(lower, volts, stored)
    # In the first 100 ps after release both runs share charge at once, and
    # their difference wanders by about 2% of the final charge before the
    # source's charge arrives. The curve is made monotonic there.
    if np.any(np.diff(charge) < -0.03 * charge[-1]):
        raise BlockError(f"{name}: the source charge falls during the ramp")
    charge = np.maximum.accumulate(np.maximum(charge, 0.0))
    keep = np.concatenate([[True], np.diff(charge) > 0])
    return model.Curve.checked(name, since[keep], charge[keep])


def charge_family(name, ceq, sign, ramp, ramp_stairs, held, held_stairs, volts):
    half = "p" if sign > 0 else "n"
    released = releases(ramp.waves, [cycle for cycle, _ in ramp_stairs], volts)
    curves = {}
    for (cycle, level), (quiet, other), release in zip(ramp_stairs, held_stairs, released):
        if level != other:
            raise BlockError(f"{name}: the ramp and held staircases differ")
        u = float(half_inputs(sign, level))
        curves[u] = charge_curve(f"{name} at {u:.3f} V", ceq, u,
                                 (ramp.waves["time"], ramp.waves[f"v(x{half})"]),
                                 (held.waves["time"], held.waves[f"v(x{half})"]), release, cycle, quiet)
    levels = sorted(curves)
    return model.Family.checked(name, levels, [curves[level] for level in levels])


def tail_family(name, sign, ramp, ramp_stairs, held, held_stairs, volts):
    """X of the source-off run less its held value, against the time since
    the release of the same level's source-on cycle: the charge sharing
    that is still under way while the source ramps X."""
    half = "p" if sign > 0 else "n"
    released = releases(ramp.waves, [cycle for cycle, _ in ramp_stairs], volts)
    since = np.arange(0.0, PERIOD * 0.5, 2e-12)
    time, volts_x = held.waves["time"], held.waves[f"v(x{half})"]
    curves = {}
    for (cycle, level), (quiet, other), release in zip(ramp_stairs, held_stairs, released):
        if level != other:
            raise BlockError(f"{name}: the ramp and held staircases differ")
        u = float(half_inputs(sign, level))
        sharing = np.interp(quiet * PERIOD + (release - cycle * PERIOD) + since, time, volts_x)
        settled = np.interp(quiet * PERIOD + HELD_AT, time, volts_x)
        curves[u] = model.Curve.checked(f"{name} at {u:.3f} V", since, sharing - settled)
    levels = sorted(curves)
    return model.Family.checked(name, levels, [curves[level] for level in levels])


def crossings_by_half(waves, cycles, volts):
    """Output edge of each half after the PH2 edge of its cycle, and dt."""
    released = releases(waves, cycles, volts)
    times = {}
    for half, output in (("p", "v(outp)"), ("n", "v(outn)")):
        edges = measure.cycle_edges(waves["time"], waves[output], volts / 2, np.asarray(cycles) * PERIOD, PERIOD)
        if any(len(rises) == 0 for rises, _ in edges):
            raise BlockError(f"{output} does not rise in every cycle")
        times[half] = np.array([rises[0] for rises, _ in edges]) - released
    return times


# ----------------------------------------------------------------------
# sensing chain against the ramp's state at Vref, read in operation
# ----------------------------------------------------------------------

def chain_curve(name, times, delays):
    """Delay from the model's Vref crossing to the output edge against the
    time from release to that crossing, one point for each staircase level.
    Its slope falls from about 0.9 to under 0.1 across range 1 at typ, so
    straight lines between the levels sat up to 0.1 ps off the curve
    (run model2/reprocess), and it is joined by a cubic spline instead."""
    order = np.argsort(times)
    times, delays = np.asarray(times)[order], np.asarray(delays)[order]
    if np.any(np.diff(times) <= 0):
        raise BlockError(f"{name}: two staircase levels reach Vref at one time")
    return model.Curve.checked(name, times, delays).smooth()


def trim_timing(run, cycles, volts, half, level):
    """Mean time from S falling to the output edge, and the slope of the
    trim node where it passes level, over the staircase of the ramp run."""
    time, output = run.waves["time"], run.waves[f"v(out{half})"]
    sense, node = run.waves[f"v(xbench.xdut.s{half})"], run.waves[f"v(xbench.xdut.t{half})"]
    starts = np.asarray(cycles) * PERIOD
    falls = measure.cycle_edges(time, sense, volts / 2, starts, PERIOD)
    rises = measure.cycle_edges(time, output, volts / 2, starts, PERIOD)
    passes = measure.cycle_edges(time, node, level, starts, PERIOD)
    windows, slopes = [], []
    for (_, fall), (rise, _), (passing, _) in zip(falls, rises, passes):
        if len(fall) == 0 or len(rise) == 0 or len(passing) == 0:
            raise BlockError(f"the {half} trim has no edge in a cycle of the ramp run")
        windows.append(rise[0] - fall[0])
        around = np.interp([passing[0] - 2e-12, passing[0] + 2e-12], time, node)
        slopes.append((around[1] - around[0]) / 4e-12)
    return float(np.mean(windows)), float(np.mean(slopes))


# ----------------------------------------------------------------------
# capacitances and noise at fixed states (.noise, sparse solver)
# ----------------------------------------------------------------------

NOISE_SWEEP = "dec 10 1e5 1e11"
PROBE_FREQUENCY = 1e9
RAMP_HOLD = 0.3                 # X held mid-ramp for the source noise
QUIET = 10                      # ohm, noiseless, holds a node for its current noise


def separator(netlist):
    """Joint of the core's inner names: '.' in the schematic, '_' in the flat extraction."""
    return "." if "bootswitch" in testbench.defined(netlist) else "_"


def inner(netlist, core, block, node):
    """An inner node of the core as the simulated netlist names it (flat when extracted)."""
    return f"{core}.{block}{separator(netlist)}{node}"


def noise_deck(at, range_number, path, library):
    volts = at["vdd"]
    pin = testbench.RANGES[range_number]["pin"] * volts
    lines = ["* lazyslope capacitance and noise blocks", f".include {at['header']}", f".include {at['netlist']}",
             "* KLU breaks .noise, so this deck takes the sparse solver", ".options sparse"]
    lines += [f".include {item}" for item in [*testbench.levels(at["netlist"]), library]]
    lines += [
        "",
        f"vdd     vdd    0  dc {volts}",
        "iibias  vdd    ibias  20u",
        "xbg     vdd 0 ibias vbp vbn vcp vcn vtp vtn biasgen",
        f"vrange  range  0  dc {pin}",
        *[f"vgain{bit}  gain{bit}  0  dc {value * volts:g}"
          for bit, value in zip((2, 1, 0), testbench.bits(GAIN_CODE, 3))],
        "vin     ins    0  dc 0.6",
        "rin     ins    in  50",
        "",
        "* hold state, source off: capacitances of A, X and Y",
        "vhph1   hph1   0  dc 0",
        f"vhph1b  hph1b  0  dc {volts}",
        "vhph2   hph2   0  dc 0",
        f"vhph2b  hph2b  0  dc {volts}",
        "xcap    vdd 0 in hph1 hph1b hph2 hph2b vdd vdd range gain2 gain1 gain0 cs cx cy ca vtc_core_probe",
        "iaa     0  ca  dc 0 ac 0",
        "iax     0  cx  dc 0 ac 0",
        "iay     0  cy  dc 0 ac 0",
        "",
        "* ramp state, source on, X held through a noiseless resistor",
        "vrph1   rph1   0  dc 0",
        f"vrph1b  rph1b  0  dc {volts}",
        f"vrph2   rph2   0  dc {volts}",
        "vrph2b  rph2b  0  dc 0",
        "xramp   vdd 0 in rph1 rph1b rph2 rph2b vbp vcp range gain2 gain1 gain0 rs rx ry ra vtc_core_probe",
        f"vhold   hold   0  dc {RAMP_HOLD} ac 1",
        f"rhold   hold   rx  {QUIET} noisy=0",
        "",
        "* trim at 10000 in its conversion state, and the buffer",
        "vsdrive sdrive 0  dc 0",
        f"xtrim   vdd 0 sdrive tp vtp vdd 0 0 0 0 trim",
        "vtrip   trip   0  dc 0.6 ac 1",
        f"rtrip   trip   tp  {QUIET} noisy=0",
        "xbuf    vdd 0 tp bout outbuf",
        "xloadf  qp qbp bout 0 vdd vdd 0 sg13g2_dfrbp_1",
        "xloadi  yp bout vdd 0 sg13g2_inv_4",
        ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def printed(output, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.M)
    if not found:
        raise BlockError(f"ngspice printed no {name}")
    return float(found.group(1))


def crossing_of(sweep, values, level):
    above = values >= level
    change = np.nonzero(above[:-1] != above[1:])[0]
    if change.size == 0:
        raise BlockError(f"the sweep never crosses {level:.3f} V")
    index = change[0]
    return float(sweep[index] + (level - values[index]) * (sweep[index + 1] - sweep[index])
                 / (values[index + 1] - values[index]))


def run_noise(at, range_number):
    folder, volts = at["folder"], at["vdd"]
    name = f"noise_r{range_number}"
    library = probe_library(at["netlist"], folder / f"{name}_probe.sp")
    simulator = Ngspice(noise_deck(at, range_number, folder / f"{name}.sp", library), folder / f"{name}.log")
    simulator.command("set wr_singlescale")
    simulator.command("set wr_vecnames")
    result = {}

    # capacitance matrix of A, X and Y from one AC point, the noise inputs quiet
    for source in ("vhold", "vtrip"):
        simulator.command(f"alter @{source}[acmag] = 0")
    impedance = np.zeros((3, 3), complex)
    for column, source in enumerate(("iaa", "iax", "iay")):
        for other in ("iaa", "iax", "iay"):
            simulator.command(f"alter @{other}[acmag] = {1 if other == source else 0}")
        simulator.command(f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}")
        for row, node in enumerate(("ca", "cx", "cy")):
            output = simulator.command(f"print real(v({node})) imag(v({node}))")
            impedance[row, column] = printed(output, f"real(v({node}))") + 1j * printed(output, f"imag(v({node}))")
    for other in ("iaa", "iax", "iay"):
        simulator.command(f"alter @{other}[acmag] = 0")
    for source in ("vhold", "vtrip"):
        simulator.command(f"alter @{source}[acmag] = 1")
    result["capacitance"] = np.linalg.inv(impedance).imag / (2 * np.pi * PROBE_FREQUENCY)

    # A noise analysis leaves a spectrum plot and then a totals plot, which
    # is current. The list that setplot prints is newest first.
    def spectrum(output, source, label):
        simulator.command(f"noise v({output}) {source} {NOISE_SWEEP}")
        found = re.search(r"^\s*(?:Current\s+)?(\S+)\s.*\(Noise Spectral Density Curves\)",
                          simulator.command("setplot"), re.M)
        if not found:
            raise BlockError(f"no noise spectrum after the analysis for {label}")
        simulator.command(f"setplot {found.group(1)}")
        simulator.command(f"wrdata {folder / label}.txt onoise_spectrum inoise_spectrum")
        waves = measure.read_waves(folder / f"{label}.txt", ["onoise_spectrum", "inoise_spectrum"])
        return waves["time"], waves["onoise_spectrum"], waves["inoise_spectrum"]

    def sweep(source, low, high, node, label):
        simulator.command(f"dc {source} {low} {high} 0.002")
        simulator.command(f"wrdata {folder / label}.txt v({node})")
        waves = measure.read_waves(folder / f"{label}.txt", [f"v({node})"])
        return waves["time"], waves[f"v({node})"]

    # source current noise, X held mid-ramp
    frequency, onoise, _ = spectrum("rx", "vhold", f"{name}_source")
    result["frequency"] = frequency
    result["source"] = (onoise / QUIET) ** 2

    # sensing inverter at its trip point
    first = inner(at["netlist"], "xramp", "xsen", "sx")
    held, stage = sweep("vhold", 0.3, 0.8, first, f"{name}_sense_dc")
    result["sense_trip"] = crossing_of(held, stage, volts / 2)
    simulator.command(f"alter vhold dc = {result['sense_trip']:.5f}")
    _, onoise, inoise = spectrum(first, "vhold", f"{name}_sense")
    result["sense"] = (onoise, inoise)
    simulator.command(f"alter vhold dc = {RAMP_HOLD}")

    # trim current noise with its trim leg, and the buffer's first stage at its trip point
    level, stage = sweep("vtrip", 0.2, 1.0, "xbuf.n", f"{name}_buffer_dc")
    result["buffer_trip"] = crossing_of(level, stage, volts / 2)
    simulator.command(f"alter vtrip dc = {result['buffer_trip']:.5f}")
    simulator.command("op")
    result["trim_current"] = abs(printed(simulator.command("print i(vtrip)"), "i(vtrip)"))
    _, onoise, _ = spectrum("tp", "vtrip", f"{name}_trim")
    result["trim"] = (onoise / QUIET) ** 2
    _, onoise, inoise = spectrum("xbuf.n", "vtrip", f"{name}_buffer")
    result["buffer"] = (onoise, inoise)
    simulator.close()
    return Run(name, result, *statistics(folder / f"{name}.log"))
