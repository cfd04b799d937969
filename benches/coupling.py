#!/usr/bin/env python3
# ----------------------------------------------------------------------
# coupling.py   one half's edge against the other half's input
# ----------------------------------------------------------------------
"""One input is swept across the 1.0 Vpp range while the other is held at
the common mode, so dt passes through zero. The held half's edge, taken
from the rising PH2 edge that both halves share, should not move: its spread
over the sweep is the coupling between the halves. A shift of the shared
phase moves both edges and leaves dt alone, so it is printed apart."""
import argparse
import sys

import numpy as np

from lazyslope import measure, search, testbench
from lazyslope.ngspice import SimulationError

PERIOD = 2.5e-9
LEVELS = 11
PHASE = "v(xbench.xdut.ph2)"


def sweep(name, sides, held, step):
    # Up and back down: both visits of a level average to the same cycle, so
    # a linear drift of the bias legs cancels from the level means.
    ramp = np.linspace(-0.25, 0.25, LEVELS)
    order = np.concatenate([ramp, ramp[::-1]])
    levels = [(search.LEAD + 1 + index, volts) for index, volts in enumerate(order)]
    stimulus = testbench.Stimulus(PERIOD, levels, sides=sides)
    end = (search.LEAD + len(levels) + 2) * PERIOD
    session = search.Session(name, stimulus, 1, end, step, saves=[PHASE])
    waves = session.finish(["v(outp)", "v(outn)", PHASE])
    volts = session.volts
    cycles = np.array([cycle for cycle, _ in levels])
    starts = cycles * PERIOD
    edges = measure.cycle_edges(waves["time"], waves[f"v({held})"], volts / 2, starts, PERIOD)
    if any(len(rises) != 1 for rises, _ in edges):
        raise measure.MeasureError(f"{held} does not rise once in every cycle of the sweep")
    phases = measure.cycle_edges(waves["time"], waves[PHASE], volts / 2, starts, PERIOD)
    if any(len(rises) != 1 for rises, _ in phases):
        raise measure.MeasureError("PH2 does not rise once in every cycle of the sweep")
    released = np.array([rises[0] for rises, _ in phases])
    times = np.array([rises[0] for rises, _ in edges]) - released
    shared = released - starts
    delays = measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], volts / 2, starts, PERIOD)
    return np.ptp(visits(times)) * 1e12, np.ptp(visits(shared)) * 1e12, delays * 1e12


def visits(values):
    """Mean of the two visits of each level, the way up and the way down."""
    values = np.asarray(values)
    return (values[:LEVELS] + values[LEVELS:][::-1]) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=5e-12)
    step = parser.parse_args().step
    spread_n, phase_n, delays_p = sweep("sweep_inp", (2.0, 0.0), "outn", step)
    spread_p, phase_p, delays_n = sweep("sweep_inn", (0.0, -2.0), "outp", step)
    print(f"dt over the INP sweep: {delays_p.min():.2f} ps to {delays_p.max():.2f} ps", file=sys.stderr)
    print(f"dt over the INN sweep: {delays_n.min():.2f} ps to {delays_n.max():.2f} ps", file=sys.stderr)
    print(f"phase_shift_ps = {max(phase_n, phase_p):.4f}")
    print(f"coupling_outn_ps = {spread_n:.4f}")
    print(f"coupling_outp_ps = {spread_p:.4f}")
    print(f"coupling_ps = {max(spread_n, spread_p):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"coupling: {error}")
