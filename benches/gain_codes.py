#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gain_codes.py   staircase gain at every coarse gain code
# ----------------------------------------------------------------------
import argparse
import sys

from lazyslope import measure, search, testbench
from lazyslope.ngspice import SimulationError

CODES = range(2 ** search.GAIN_BITS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", type=int, choices=(1, 2), required=True)
    parser.add_argument("--levels", type=int, default=9)
    parser.add_argument("--step", type=float, default=2.5e-12)
    arguments = parser.parse_args()

    period = 2.5e-9
    span = testbench.RANGES[arguments.range]["span"]

    # one staircase a code, each after one settling cycle, as in convert
    length = 1 + arguments.levels
    staircases = [search.staircase(span, search.LEAD + length * index, arguments.levels) for index in CODES]
    stimulus = testbench.Stimulus(period, [level for staircase in staircases for level in staircase])
    end = (staircases[-1][-1][0] + 1) * period
    session = search.Session("gain_codes", stimulus, arguments.range, end, arguments.step)

    # The lead-in only settles the bias legs, so it takes whatever step the
    # truncation error allows. It stops in the track phase, where convert
    # changes its codes too. Every staircase keeps the given step, which is
    # the step of the gain that convert prints.
    session.simulator.run_until((search.LEAD - 0.2) * period, arguments.step, end, bounded=False)

    # A code whose latest edge misses its cycle loses conversions, which is
    # recorded for that code, and the run goes on to the next one.
    gains, deltas, converts = {}, {}, {}
    for code, staircase in zip(CODES, staircases):
        session.set_code("vgain", code, search.GAIN_BITS)
        try:
            inputs, delays = session.staircase_delays(staircase)
        except measure.MissingEdge as error:
            converts[code] = 0
            print(f"gain code {code:03b}: {error}", file=sys.stderr)
            continue
        converts[code] = 1
        gains[code] = measure.gain(inputs, delays)
        deltas[code] = measure.half_gain_delta_pct(inputs, delays)
        print(f"gain code {code:03b}: {gains[code] * 1e12:.2f} ps/V", file=sys.stderr)
    session.simulator.close()

    for code in CODES:
        print(f"converts_code{code}_r{arguments.range} = {converts[code]}")
    for code in gains:
        print(f"gain_code{code}_r{arguments.range}_ps_per_v = {gains[code] * 1e12:.3f}")
    for code in deltas:
        print(f"half_delta_code{code}_r{arguments.range}_pct = {deltas[code]:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"gain_codes: {error}")
