#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stress.py   largest MOS terminal voltages at fast_hot
# ----------------------------------------------------------------------
"""Runs a start-up and a sine record in each range at fast_hot, and checks
that no MOS sees more than 1.6 V on |Vgs|, |Vgd| or |Vds|. Gate-to-bulk is
not part of the check: it is the listed exception of the bootstrapped
switches, whose gate rises above VDD over a grounded bulk."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lazyslope import netlist, testbench
from lazyslope.ngspice import Ngspice, SimulationError

LIMIT = 1.6
PERIOD = 2.5e-9
CYCLES = 10
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNER = {"process": "ff", "cap": "bcs", "vdd": 1.32, "temp": 85}


def setup(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if not KIT.is_dir():
        sys.exit(f"stress: no kit models under {KIT}")
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {KIT}/models/cornerMOSlv.lib mos_{CORNER['process']}",
        f".lib {KIT}/models/cornerCAP.lib cap_{CORNER['cap']}",
        ".option reltol=1e-4 method=gear rshunt=1e12",
        f".temp {CORNER['temp']}", f".param vdd={CORNER['vdd']}", ""]))
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {testbench.ROOT}/ip/{cell}.sp\n" for cell in testbench.LEAF_CELLS))
    return header, cells


def devices():
    files = [testbench.ROOT / "ip" / f"{cell}.sp" for cell in testbench.LEAF_CELLS]
    files += [testbench.ROOT / "ip" / "vtc_core.sp", testbench.ROOT / "ip" / "lazyslope.sp",
              testbench.ROOT / "benches" / "harness.sp"]
    library = netlist.subcircuits(files)
    top = "vdd 0 inps inns clks range gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 outp outn".split()
    return netlist.flatten("harness", top, library, "xbench.")


def record(folder, header, cells, name, range_number, ramp):
    span = testbench.RANGES[range_number]["span"]
    stimulus = testbench.Stimulus(PERIOD, sine_amplitude=span / 2, sine_frequency=31 / 64 / PERIOD, sine_start=0)
    end = CYCLES * PERIOD
    deck = testbench.deck(folder / f"{name}.sp", CORNER["vdd"], stimulus, range_number, saves=None,
                          supply_ramp=ramp, header=header, netlist=cells)
    simulator = Ngspice(deck, folder / f"{name}.log")
    simulator.command(f"tran 10p {end:.4e}" + " uic" * bool(ramp))
    return simulator


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/stress")
    folder = Path(parser.parse_args().folder).resolve()
    header, cells = setup(folder)
    found = devices()
    nodes = sorted({node for _, _, terminals in found for node in terminals.values()} - {"0"})
    worst = {}
    for name, range_number, ramp in (("startup", 1, 1e-9), ("record_r1", 1, None), ("record_r2", 2, None)):
        simulator = record(folder, header, cells, name, range_number, ramp)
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
    print(f"stress: {len(found)} MOS at fast_hot, limit {LIMIT} V on |Vgs|, |Vgd|, |Vds|")
    for peak, path, label, run in top:
        print(f"  {peak:.3f} V  {label}  {path}  ({run})")
    if over:
        print(f"STRESS FAIL: {len(over)} terminal pairs over {LIMIT} V")
        return 1
    print("STRESS PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        sys.exit(f"stress: {error}")
