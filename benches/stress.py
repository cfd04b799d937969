#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stress.py   largest MOS terminal voltages, run at fast_hot
# ----------------------------------------------------------------------
"""Gate-to-bulk is left out: it is the listed exception of the bootstrapped
switches, whose gate rises above VDD over a grounded bulk."""
import sys

import numpy as np

from lazyslope import netlist, testbench
from lazyslope.ngspice import Ngspice, SimulationError

LIMIT = 1.6
PERIOD = 2.5e-9
CYCLES = 10


def devices(cells):
    library = netlist.subcircuits([cells, *testbench.levels(cells)])
    top = "vdd 0 inps inns clks range gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 outp outn".split()
    return netlist.flatten("harness", top, library, "xbench.")


def record(at, name, range_number, ramp):
    span = testbench.RANGES[range_number]["span"]
    stimulus = testbench.Stimulus(PERIOD, sine_amplitude=span / 2, sine_frequency=31 / 64 / PERIOD, sine_start=0)
    end = CYCLES * PERIOD
    folder = at["folder"]
    deck = testbench.deck(folder / f"{name}.sp", at["vdd"], stimulus, range_number, saves=None, supply_ramp=ramp)
    simulator = Ngspice(deck, folder / f"{name}.log")
    simulator.command(f"tran 10p {end:.4e}" + " uic" * bool(ramp))
    return simulator


def main():
    at = testbench.corner()
    folder = at["folder"]
    found = devices(at["netlist"])
    nodes = sorted({node for _, _, terminals in found for node in terminals.values()} - {"0"})
    worst = {}
    for name, range_number, ramp in (("startup", 1, 1e-9), ("record_r1", 1, None), ("record_r2", 2, None)):
        simulator = record(at, name, range_number, ramp)
        waves = simulator.waves(folder / f"{name}.txt", [f"v({node})" for node in nodes])
        simulator.close()
        volts = {node: waves[f"v({node})"] for node in nodes} | {"0": 0.0}
        for path, _, terminal in found:
            d, g, s = (volts[terminal[key]] for key in "dgs")
            for label, value in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
                peak = float(np.max(np.abs(value)))
                if peak > worst.get((path, label), (0, ""))[0]:
                    worst[(path, label)] = (peak, name)
    over = sorted(((peak, path, label, run) for (path, label), (peak, run) in worst.items() if peak > LIMIT), reverse=True)
    top = sorted(((peak, path, label, run) for (path, label), (peak, run) in worst.items()), reverse=True)[:8]
    print(f"{len(found)} MOS at {at['name']}, limit {LIMIT} V on |Vgs|, |Vgd|, |Vds|", file=sys.stderr)
    for peak, path, label, run in top:
        print(f"  {peak:.3f} V  {label}  {path}  ({run})", file=sys.stderr)
    print(f"devices = {len(found)}")
    print(f"stress_v = {top[0][0]:.4f}")
    if over:
        print(f"STRESS FAIL: {len(over)} terminal pairs over {LIMIT} V", file=sys.stderr)
        return 1
    print("STRESS PASS", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        sys.exit(f"stress: {error}")
