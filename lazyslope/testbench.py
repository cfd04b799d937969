# ----------------------------------------------------------------------
# testbench.py   converter testbench decks for the command benches
# ----------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
COMMON_MODE = 0.6
EDGE = 50e-12
RANGES = {1: {"span": 1.0, "target": 320e-12, "pin": 0}, 2: {"span": 0.5, "target": 640e-12, "pin": 1}}

# Levels above the listed cells, each with the subcircuit its file defines.
# A level that signoff's netlist already holds (a drawn vtc_core, extracted)
# is taken from there and never from its schematic.
LEVELS = [("vtc_core", ROOT / "ip" / "vtc_core.sp"), ("lazyslope", ROOT / "ip" / "lazyslope.sp"),
          ("harness", ROOT / "benches" / "harness.sp"), ("sg13g2_inv_4", Path(STDCELLS))]


def corner():
    """The corner that signoff runs the bench at."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set") from None


def defined(path):
    """Names of the subcircuits that a netlist file defines, lower case."""
    text = Path(path).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def levels(netlist):
    """Files to include after the netlist: every level that it does not define."""
    held = defined(netlist)
    return [path for name, path in LEVELS if name not in held]


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


@dataclass
class Stimulus:
    """Differential input: a piecewise-linear part, and a sine of peak
    amplitude sine_amplitude (differential) that starts at sine_start. With
    sine_stop set, the sine ends at its first zero from that time on, and
    levels may follow."""

    period: float
    levels: list = field(default_factory=list)       # (cycle, differential volts)
    sine_amplitude: float = 0.0
    sine_frequency: float = 0.0
    sine_start: float = 0.0
    sides: tuple = (1.0, -1.0)                       # share of the level on INP and INN, times 1/2
    sine_stop: float = 0.0

    def change_time(self, cycle):
        """Inputs change late in the cycle before their own, well before its sampling edge."""
        return cycle * self.period - 0.32 * self.period

    def sine_delay(self):
        """The sine's delay as the deck prints it."""
        return float(f"{self.sine_start + EDGE:.6e}")

    def sine_end(self):
        """Time of the sine's last zero, and the half periods it has run by then."""
        half = 0.5 / float(f"{self.sine_frequency:.8e}")
        count = max(1, math.ceil((self.sine_stop - self.sine_delay()) / half - 1e-9))
        return self.sine_delay() + count * half, count

    def pwl(self, side):
        share = self.sides[side]
        changes = [(self.change_time(cycle), share * volts / 2) for cycle, volts in self.levels]
        if self.sine_amplitude:
            end = self.sine_end()[0] if self.sine_stop else float("inf")
            if any(self.sine_start <= at < end for at, _ in changes):
                raise ValueError("an input level changes while the sine runs")
            changes = sorted(changes + [(self.sine_start, 0.0)], key=lambda change: change[0])
        points, value = [(0.0, 0.0)], 0.0
        for at, level in changes:
            points += [(at, value), (at + EDGE, level)]
            value = level
        return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


def deck(path, volts, stimulus, range_number, gain_code=4, trim_code=16, saves=(),
         supply_ramp=None, header=None, netlist=None, harness="harness", ports=(), library=(), extra=()):
    """Write the converter testbench. Code and range pins are DC sources that alter can change.

    The header (models, temperature) and the netlist of the leaf cells are
    signoff's unless given. saves=None keeps every node. A probe harness
    takes its extra ports, the files that define it (library) and more
    bench lines (extra).
    """
    header = header or corner()["header"]
    netlist = netlist or corner()["netlist"]
    period = stimulus.period
    pins = {"vrange": RANGES[range_number]["pin"] * volts}
    pins |= {f"vgain{2 - index}": bit * volts for index, bit in enumerate(bits(gain_code, 3))}
    pins |= {f"vtrim{4 - index}": bit * volts for index, bit in enumerate(bits(trim_code, 5))}
    supply = f"pwl(0 0 {supply_ramp:.4e} {volts})" if supply_ramp else f"dc {volts}"
    sine, cut = "", {}
    if stimulus.sine_amplitude:
        sine = f"sin(0 {{sign}}{stimulus.sine_amplitude / 2:.6f} {stimulus.sine_frequency:.8e} {stimulus.sine_start + EDGE:.6e})"
    if sine and stimulus.sine_stop:
        # A second sine of opposite sign starts at a zero of the first and
        # cancels it, so the input stays continuous where the sine ends.
        end, count = stimulus.sine_end()
        amplitude = (-1) ** (count + 1) * stimulus.sine_amplitude / 2
        cut = {half: f"sin(0 {sign * amplitude:.6f} {stimulus.sine_frequency:.8e} {end:.15e})"
               for half, sign in (("p", 1), ("n", -1))}
    below = {"p": "cutp", "n": "cutn"} if cut else {"p": "stp", "n": "stn"}
    lines = ["* lazyslope converter testbench", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in [*levels(netlist), *library]]
    lines += [
        "",
        f"vdd    vdd   0  {supply}",
        f"vclk   clks  0  pulse(0 {volts} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
        f"vcmp   cmp   0  {COMMON_MODE}",
        f"vstp   stp   cmp  pwl({stimulus.pwl(0)})",
        f"vsinp  inps  {below['p']}  {sine.format(sign='')}" if sine else "vsinp  inps  stp  0",
        f"vcmn   cmn   0  {COMMON_MODE}",
        f"vstn   stn   cmn  pwl({stimulus.pwl(1)})",
        f"vsinn  inns  {below['n']}  {sine.format(sign='-')}" if sine else "vsinn  inns  stn  0",
    ]
    if cut:
        lines += [f"vcutp  cutp  stp  {cut['p']}", f"vcutn  cutn  stn  {cut['n']}"]
    lines += [f"{name:<7}{name[1:]:<6} 0  dc {value:g}" for name, value in pins.items()]
    lines += [
        "xbench vdd 0 inps inns clks range gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 outp outn "
        + "".join(f"{port} " for port in ports) + harness,
        *extra,
        "", "" if saves is None else f".save v(outp) v(outn) i(vdd) {' '.join(saves)}", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)
