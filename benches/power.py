#!/usr/bin/env python3
# ----------------------------------------------------------------------
# power.py   supply current of each block, and phase timing
# ----------------------------------------------------------------------
import argparse
import re
import sys

import numpy as np

from lazyslope import measure, search, testbench
from lazyslope.ngspice import Ngspice, SimulationError

RECORD = 64
SIGNAL_BIN = 31
TOP = testbench.ROOT / "ip" / "lazyslope.sp"

# block instances of the top cell, each fed through its own ammeter
BLOCKS = {"xpg": "pulsegen", "xbg": "biasgen", "xcp": "core_p", "xcn": "core_n",
          "xtp": "trim_p", "xtn": "trim_n", "xop": "outbuf_p", "xon": "outbuf_n"}


def split_top(path):
    """Copy of the top cell in which every block takes VDD through its own
    0 V source, so that each block's supply current can be read. The copy
    keeps the name and ports of lazyslope, so the harness is unchanged."""
    text = re.sub(r"\n\+", " ", TOP.read_text())
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in BLOCKS:
            if words[1].upper() != "VDD":
                raise SystemExit(f"power: {words[0]} in {TOP.name} does not take VDD as its first node")
            words[1] = f"vdd_{name}"
            line = "  ".join(words)
            found.add(name)
        elif name.startswith(".ends"):
            lines.append("* one ammeter a block")
            lines += [f"vam_{block}  VDD  vdd_{block}  0" for block in BLOCKS]
        lines.append(line)
    if missing := set(BLOCKS) - found:
        raise SystemExit(f"power: no instance {', '.join(sorted(missing))} in {TOP.name}")
    path.write_text("\n".join(lines) + "\n")
    return path


def ammeter(block):
    return f"v.xbench.xdut.vam_{block}#branch"


def gate_node(netlist):
    """The S1 gate of the P half, as the simulated netlist names it."""
    joint = "." if "bootswitch" in testbench.defined(netlist) else "_"
    return f"v(xbench.xdut.xcp.xs1{joint}gate)"


def edges(time, volts, level, starts, period, rising):
    """The first crossing in each cycle, after the start of that cycle."""
    found = measure.crossings(time, volts, level, rising)
    result = []
    for start in starts:
        inside = found[(found >= start) & (found < start + period)]
        if len(inside) == 0:
            raise measure.MeasureError(f"no {'rising' if rising else 'falling'} edge in the cycle at {start * 1e9:.3f} ns")
        result.append(inside[0])
    return np.array(result)


def fall_time(time, volts, starts, period, after):
    """10 to 90% fall of a gate, each cycle against its own high level."""
    spans = []
    for start, edge in zip(starts, after):
        window = (time >= start) & (time < start + period)
        high = np.interp(edge - 20e-12, time, volts)
        low = volts[window].min()
        upper = low + 0.9 * (high - low)
        lower = low + 0.1 * (high - low)
        top = measure.crossings(time[window], volts[window], upper, rising=False)
        bottom = measure.crossings(time[window], volts[window], lower, rising=False)
        top, bottom = top[top >= edge - 100e-12], bottom[bottom >= edge - 100e-12]
        if len(top) == 0 or len(bottom) == 0:
            raise measure.MeasureError(f"no gate fall in the cycle at {start * 1e9:.3f} ns")
        spans.append(bottom[0] - top[0])
    return np.array(spans)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", type=int, choices=(1, 2), default=1)
    parser.add_argument("--gain-code", type=int, default=0)
    parser.add_argument("--step", type=float, default=2.5e-12)
    arguments = parser.parse_args()

    at = testbench.corner()
    volts, folder, period = at["vdd"], at["folder"], 2.5e-9
    span = testbench.RANGES[arguments.range]["span"]

    # deck with the split top cell
    first = search.LEAD + 2
    end = (first + RECORD) * period
    stimulus = testbench.Stimulus(period, sine_amplitude=span / 2, sine_frequency=SIGNAL_BIN / RECORD / period,
                                  sine_start=(search.LEAD - 1.32) * period)
    phases = ["v(xbench.clk)", "v(xbench.xdut.ph1)", "v(xbench.xdut.ph2)", gate_node(at["netlist"])]
    currents = [ammeter(block) for block in BLOCKS]
    deck = testbench.deck(folder / "power.sp", volts, stimulus, arguments.range, gain_code=arguments.gain_code,
                          saves=phases + currents)
    split = split_top(folder / "lazyslope_split.sp")
    text = deck.read_text()
    if f".include {TOP}\n" not in text:
        raise SystemExit("power: the testbench does not include the top cell from ip/")
    deck.write_text(text.replace(f".include {TOP}\n", f".include {split}\n"))

    # lead-in at free steps, then the record
    simulator = Ngspice(deck, folder / "power.log")
    simulator.run_until((first - 0.5) * period, arguments.step, end, bounded=False)
    simulator.run_until(end, arguments.step, end)
    names = ["v(outp)", "v(outn)", "i(vdd)"] + phases + currents
    waves = simulator.waves(folder / "record.txt", names, end=end * 0.999)
    simulator.close()

    # mean currents over the record
    time = waves["time"]
    inside = time >= first * period
    total = measure.power_mw(time[inside], waves["i(vdd)"][inside], volts)
    blocks = {}
    for block, label in BLOCKS.items():
        # An ammeter carries a block's current from VDD into the block, so a
        # negative mean means that the branch was read the wrong way round.
        current = waves[ammeter(block)][inside]
        if np.trapezoid(current, time[inside]) <= 0:
            raise measure.MeasureError(f"{label} draws no current from VDD through its ammeter")
        blocks[label] = measure.power_mw(time[inside], current, volts)
    for label, value in blocks.items():
        print(f"power_{label}_mw = {value:.4f}")
    print(f"power_blocks_mw = {sum(blocks.values()):.4f}")
    print(f"power_bench_mw = {total - sum(blocks.values()):.4f}")
    print(f"power_mw = {total:.4f}")

    # event times after the rising clock
    starts = [(first + index) * period for index in range(RECORD)]
    half = volts / 2
    clock = edges(time, waves["v(xbench.clk)"], half, starts, period, True)
    ph1_fall = edges(time, waves["v(xbench.xdut.ph1)"], half, starts, period, False)
    ph2_rise = edges(time, waves["v(xbench.xdut.ph2)"], half, starts, period, True)
    ph2_fall = edges(time, waves["v(xbench.xdut.ph2)"], half, starts, period, False)
    ph1_rise = edges(time, waves["v(xbench.xdut.ph1)"], half, starts, period, True)
    rises = {side: edges(time, waves[f"v({side})"], half, starts, period, True) for side in ("outp", "outn")}
    falls = {side: edges(time, waves[f"v({side})"], half, starts, period, False) for side in ("outp", "outn")}
    gate = fall_time(time, waves[gate_node(at["netlist"])], starts, period, ph1_fall)
    latest = np.maximum(rises["outp"], rises["outn"])
    widths = np.minimum(falls["outp"] - rises["outp"], falls["outn"] - rises["outn"])
    picoseconds = lambda values: values * 1e12
    print(f"ph1_fall_ps = {picoseconds(ph1_fall - clock).mean():.1f}")
    print(f"s1_gate_fall_ps = {picoseconds(gate).max():.1f}")
    print(f"ph2_rise_ps = {picoseconds(ph2_rise - clock).mean():.1f}")
    print(f"gap_ph1_ph2_ps = {picoseconds(ph2_rise - ph1_fall).min():.1f}")
    print(f"edge_first_ps = {picoseconds(np.minimum(rises['outp'], rises['outn']) - clock).min():.1f}")
    print(f"edge_last_ps = {picoseconds(latest - clock).max():.1f}")
    print(f"ph2_fall_ps = {picoseconds(ph2_fall - clock).mean():.1f}")
    print(f"edge_margin_ps = {picoseconds(ph2_fall - latest).min():.1f}")
    print(f"ph1_rise_ps = {picoseconds(ph1_rise - clock).mean():.1f}")
    print(f"gap_ph2_ph1_ps = {picoseconds(ph1_rise - ph2_fall).min():.1f}")
    print(f"pulse_min_ps = {picoseconds(widths).min():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"power: {error}")
