#!/usr/bin/env python3
# ----------------------------------------------------------------------
# startup.py   bootstrap capacitors charging from zero
# ----------------------------------------------------------------------
import sys

import numpy as np

from lazyslope import measure, testbench
from lazyslope.ngspice import Ngspice, SimulationError

CYCLES = 24
RAMP = 1e-9
STEP = 10e-12

# Each capacitor is read near the end of its charging phase (its switch open):
# S1 charges while PH1 is low, S2 while PH2 is low.
SWITCHES = {f"{half}_{switch}": (f"xbench.xdut.xc{half}", f"x{switch}", instant)
            for half in ("p", "n") for switch, instant in (("s1", 0.54), ("s2", 0.02))}


def joint(netlist):
    """Separator inside the core: a drawn core is extracted flat, so x1/n is x1_n there."""
    return "." if "bootswitch" in testbench.defined(netlist) else "_"


def plate(separator, core, switch, name):
    """A bootstrap plate's node as the simulated netlist names it."""
    return f"v({core}.{switch}{separator}{name})"


def readings(waves, saved, period, instant):
    times = [(cycle + instant) * period for cycle in range(CYCLES)]
    return {name: np.interp(times, waves["time"], waves[saved[name, "cbt"]] - waves[saved[name, "cbb"]])
            for name, (_, _, when) in SWITCHES.items() if when == instant}


def run(at, name, ramp):
    period = 2.5e-9
    end = (CYCLES + 1) * period
    separator = joint(at["netlist"])
    saved = {(switch_name, side): plate(separator, core, switch, side)
             for switch_name, (core, switch, _) in SWITCHES.items() for side in ("cbt", "cbb")}
    saves = list(saved.values())
    deck = testbench.deck(at["folder"] / f"{name}.sp", at["vdd"], testbench.Stimulus(period), 1,
                          saves=saves, supply_ramp=ramp)
    simulator = Ngspice(deck, at["folder"] / f"{name}.log")
    if ramp:
        simulator.command(f"tran {STEP:.3e} {end:.6e} uic")
    else:
        simulator.run_until(end, STEP, end)
    waves = simulator.waves(at["folder"] / f"{name}.txt", saves, end=end * 0.999)
    simulator.close()
    values = {}
    for instant in (0.54, 0.02):
        values |= readings(waves, saved, period, instant)
    return values


def main():
    at = testbench.corner()
    cold = run(at, "from_zero", RAMP)
    warm = run(at, "from_op", None)
    worst = 0
    for name in SWITCHES:
        reference = warm[name][20:24].mean()
        cycles = measure.settle_cycles(cold[name], reference=reference)
        print(f"settle_{name} = {cycles}")
        print(f"vboot_{name} = {cold[name][20:24].mean():.4f}")
        print(f"vboot_op_{name} = {reference:.4f}")
        worst = max(worst, cycles)
    print(f"settle_cycles = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"startup: {error}")
