#!/usr/bin/env python3
# ----------------------------------------------------------------------
# compare.py   gain of the real and an ideal charging path
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from lazyslope import blocks, measure, search, testbench
from lazyslope.netlist import MOS
from lazyslope.ngspice import SimulationError

PERIOD = 2.5e-9
RANGE = 1
LEVELS = 9
HALVES = {"xcp": "vbp", "xcn": "vbn"}
PHASE = "v(xbench.xdut.ph1)"

AMMETER = "vdumpsense"
SINK = "dumpsense"
SOURCE = "bideal"
ENABLE_WIDTH = 30e-3         # 10 to 90% of the ideal source's enable step
TRACK_MARGIN = 100e-12       # kept clear of each PH1 edge


class NetlistError(Exception):
    """A netlist that lacks the cells or nets that a copy needs."""


# ----------------------------------------------------------------------
# netlist copies
# ----------------------------------------------------------------------

def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def subckt_span(lines, name):
    """Indices of the .subckt and .ends lines of one subcircuit."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{name}(\s|$)", line, re.I)), None)
    if start is None:
        raise NetlistError(f"the netlist defines no {name}")
    for index in range(start + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[index], re.I):
            return start, index
    raise NetlistError(f"{name} has no .ends")


def element_nodes(words):
    plain = [word for word in words[1:] if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return plain[:-1]
    if kind == "m":
        return plain[:4]
    if kind in "bcdilrv":
        return plain[:2]
    raise NetlistError(f"no rule for the nodes of {words[0]}")


def elements(lines):
    """(index, words) of every element line, comments and controls left out."""
    for index, line in enumerate(lines):
        words = re.sub(r"\s\$\s.*$|;.*$", "", line).split()
        if words and words[0][0] not in "*.$;":
            yield index, words


def subckt_nets(lines, name):
    start, stop = subckt_span(lines, name)
    return {node.lower() for _, words in elements(lines[start + 1:stop]) for node in element_nodes(words)}


def with_ammeter(text, flat):
    """Netlist in which the dump switch XMSD returns to VSS through a 0 V
    source. The switch is found by its gate on the dump net and one
    terminal on the shared source cs, so that a renumbered extraction
    works too."""
    cell = "vtc_core" if flat else "csource"
    dump, shared, drain = ("xsrc_dump", "xsrc_cs", "xsrc_drain") if flat else ("dump", "cs", "drain")
    lines = joined_lines(text)
    if drain not in subckt_nets(lines, cell):
        raise NetlistError(f"{cell} has no common drain {drain}")
    start, stop = subckt_span(lines, cell)
    found = 0
    for index, words in elements(lines[start + 1:stop]):
        plain = [word for word in words if "=" not in word]
        if words[0][0].lower() != "x" or len(plain) != 6 or plain[-1].lower() not in MOS:
            continue
        drain, gate, source = (node.lower() for node in plain[1:4])
        if gate != dump or shared not in (drain, source):
            continue
        position = 3 if drain == shared else 1
        if words[position].lower() != "vss":
            raise NetlistError(f"{words[0]} in {cell} steers the dump to {words[position]}, not VSS")
        words[position] = SINK
        lines[start + 1 + index] = " ".join(words)
        found += 1
    if not found:
        raise NetlistError(f"{cell} has no switch with its gate on {dump} and a terminal on {shared}")
    lines.insert(stop, f"{AMMETER} {SINK} VSS 0")
    return "\n".join(lines) + "\n", found


def with_ideal_source(text, flat, current, volts):
    """Netlist in which both cores take an ideal current from VDD into X in
    place of the charging path. It follows enb through a tanh step centred
    at VDD/2."""
    lines = joined_lines(text)
    start, stop = subckt_span(lines, "vtc_core")
    dropped, removed_nets = set(), set()
    for index, words in elements(lines[start + 1:stop]):
        nodes = [node.lower() for node in element_nodes(words)]
        if flat:
            gone = any(node.startswith("xsrc_") for node in nodes)
        else:
            gone = words[0].lower() == "xsrc"
            if gone and words[-1].lower() != "csource":
                raise NetlistError(f"xsrc in vtc_core is a {words[-1]}, not a csource")
        if gone:
            dropped.add(start + 1 + index)
            removed_nets.update(nodes)
    if flat and not {"xsrc_drain", "xsrc_cs"} <= removed_nets:
        raise NetlistError("the flat vtc_core has no nets xsrc_drain and xsrc_cs")
    if not dropped:
        raise NetlistError("vtc_core has no charging path to remove")

    kept = [line for index, line in enumerate(lines) if index not in dropped]
    start, stop = subckt_span(kept, "vtc_core")
    if missing := {"x", "enb"} - subckt_nets(kept, "vtc_core"):
        raise NetlistError(f"vtc_core without its charging path has no net {', '.join(sorted(missing))}")
    ports = [port.lower() for port in kept[start].split()[2:]]
    if "vdd" not in ports:
        raise NetlistError("vtc_core has no port VDD")

    width = ENABLE_WIDTH / (2 * math.atanh(0.8))
    kept.insert(stop, f"{SOURCE} VDD x I={current:.6e} * 0.5 * (1 - tanh((v(enb) - {volts / 2:.6f}) / {width:.6e}))")
    return "\n".join(kept) + "\n", len(dropped)


def ammeter(half, flat):
    return f"v.xbench.xdut.{half}.{'' if flat else 'xsrc.'}{AMMETER}#branch"


# ----------------------------------------------------------------------
# measurements
# ----------------------------------------------------------------------

def checked(time, *traces):
    time = np.asarray(time, float)
    traces = [np.asarray(trace, float) for trace in traces]
    if time.ndim != 1 or time.size < 3 or any(trace.shape != time.shape for trace in traces):
        raise measure.MeasureError("a trace needs three or more points, as many as its time points")
    if not all(np.all(np.isfinite(values)) for values in (time, *traces)):
        raise measure.MeasureError("a trace holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    return time, traces


def integral(time, values, low, high):
    inside = (time > low) & (time < high)
    points = np.concatenate([[low], time[inside], [high]])
    return np.trapezoid(np.interp(points, time, values), points)


def track_mean(time, values, phase, level, start, stop, margin=TRACK_MARGIN):
    """Mean of values over every whole interval in [start, stop] in which
    phase is high, each trimmed by margin at both ends."""
    time, (values, phase) = checked(time, values, phase)
    rises = measure.crossings(time, phase, level, rising=True)
    falls = measure.crossings(time, phase, level, rising=False)
    total, length = 0.0, 0.0
    for rise in rises[rises >= start]:
        after = falls[falls > rise]
        if after.size == 0 or after[0] > stop:
            continue
        low, high = rise + margin, after[0] - margin
        if high <= low:
            raise measure.MeasureError(f"the phase at {rise * 1e9:.3f} ns is shorter than its margins")
        total += integral(time, values, low, high)
        length += high - low
    if length == 0:
        raise measure.MeasureError(f"no whole high phase between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return total / length


def largest_swing(time, volts, starts, period):
    """Largest peak-to-peak of a node within one cycle of the given starts."""
    time, (volts,) = checked(time, volts)
    tolerance = period * 1e-3
    swings = []
    for start in starts:
        if time[0] > start + tolerance or time[-1] < start + period - tolerance:
            raise measure.MeasureError(f"the record does not cover the cycle at {start * 1e9:.3f} ns")
        inside = (time >= start) & (time <= start + period)
        swings.append(np.ptp(volts[inside]))
    if not swings:
        raise measure.MeasureError("a swing needs one or more cycles")
    return max(swings)


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def staircase_run(name, netlist, code, step, saves):
    """Gain of the range-1 staircase, and the saved traces of the run."""
    levels = search.staircase(testbench.RANGES[RANGE]["span"], search.LEAD, LEVELS)
    stimulus = testbench.Stimulus(PERIOD, levels)
    end = (levels[-1][0] + 1) * PERIOD
    session = search.Session(name, stimulus, RANGE, end, step, saves=saves, netlist=netlist, gain_code=code)

    # lead-in at free steps, as in the gain runs
    session.simulator.run_until((search.LEAD - 0.2) * PERIOD, step, end, bounded=False)
    gain = session.staircase_gain(levels)
    waves = session.finish(["v(outp)", "v(outn)", *saves], record=f"{name}_record.txt")
    return gain, waves, [cycle * PERIOD for cycle, _ in levels]


def gain_code(text):
    if not re.fullmatch(r"[01]{3}", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a 3-bit binary gain code")
    return int(text, 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain-code", type=gain_code, default="011")
    parser.add_argument("--step", type=float, default=2.5e-12)
    arguments = parser.parse_args()

    at = testbench.corner()
    folder, volts, code = at["folder"], at["vdd"], arguments.gain_code
    flat = blocks.separator(at["netlist"]) == "_"
    text = Path(at["netlist"]).read_text()
    print(f"gain code {code:03b}, {'flat extracted' if flat else 'schematic'} core", file=sys.stderr)

    # real charging path, dump current through an ammeter
    real, switches = with_ammeter(text, flat)
    real_netlist = folder / "netlist_real.sp"
    real_netlist.write_text(real)
    print(f"ammeter on {switches} dump switch instances a core", file=sys.stderr)
    drains = {half: f"v({blocks.inner(at['netlist'], f'xbench.xdut.{half}', 'xsrc', 'drain')})" for half in HALVES}
    biases = {half: f"v(xbench.xdut.{bias})" for half, bias in HALVES.items()}
    currents = {half: ammeter(half, flat) for half in HALVES}
    saves = [PHASE, *drains.values(), *biases.values(), *currents.values()]
    gain_real, waves, starts = staircase_run("real", real_netlist, code, arguments.step, saves)

    # current of the code, read in the track phase when XMSD carries all of it
    # An ammeter at the drain of XMSX read 63 uA during the ramp against
    # 72 uA here (typ, code 011), because the displacement current of its
    # own drain capacitance, which is part of Cp, flows back through it.
    time = waves["time"]
    stop = starts[-1] + PERIOD
    means = {}
    for half, name in currents.items():
        means[half] = track_mean(time, waves[name], waves[PHASE], volts / 2, starts[0], stop)
        if means[half] <= 0:
            raise measure.MeasureError(f"the dump switch of {half} carries {means[half] * 1e6:.3f} uA into VSS")
        print(f"{half} dump current {means[half] * 1e6:.4f} uA", file=sys.stderr)
    current = float(np.mean(list(means.values())))

    # steering swings over one conversion
    drain_swing = max(largest_swing(time, waves[name], starts, PERIOD) for name in drains.values())
    bias_swing = max(largest_swing(time, waves[name], starts, PERIOD) for name in biases.values())

    # ideal source of that current
    ideal, removed = with_ideal_source(text, flat, current, volts)
    ideal_netlist = folder / "netlist_ideal.sp"
    ideal_netlist.write_text(ideal)
    print(f"{removed} charging path elements a core replaced by {SOURCE}", file=sys.stderr)
    gain_ideal, _, _ = staircase_run("ideal", ideal_netlist, code, arguments.step, [])

    print(f"gain_code = {code}")
    print(f"gain_real_ps_per_v = {gain_real * 1e12:.3f}")
    print(f"current_ua = {current * 1e6:.4f}")
    print(f"gain_ideal_ps_per_v = {gain_ideal * 1e12:.3f}")
    print(f"gain_ratio = {gain_real / gain_ideal:.5f}")
    print(f"gi_fc = {gain_real * current * 1e15:.4f}")
    print(f"drain_swing_mv = {drain_swing * 1e3:.3f}")
    print(f"vb_swing_mv = {bias_swing * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, NetlistError) as error:
        sys.exit(f"compare: {error}")
