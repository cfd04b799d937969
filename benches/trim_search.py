#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_search.py   coarse gain then delay trim search, both ranges
# ----------------------------------------------------------------------
import argparse
import sys

from lazyslope import measure, search, testbench
from lazyslope.ngspice import SimulationError

PERIOD = 2.5e-9
LEVELS = 2
TRIALS = 6

# One cycle a trial: the offsets of a code measured one and two cycles after
# its change agreed within 0.05 ps at typ.
SPACING = 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=5e-12)
    step = parser.parse_args().step

    # Two levels a gain trial, at -45% and +45% of full scale. A middle level
    # adds nothing, since the least-squares slope of three equally spaced
    # levels is that of its two ends. The nine-level gain is reported by
    # convert_r1 and convert_r2.
    slot_length = 1 + LEVELS
    part_length = search.SLOTS * slot_length + SPACING * TRIALS
    starts = {1: search.LEAD, 2: search.LEAD + part_length + 1}
    slots = {number: [search.staircase(testbench.RANGES[number]["span"], first + slot_length * slot, LEVELS)
                      for slot in range(search.SLOTS)] for number, first in starts.items()}
    levels = []
    for number, first in starts.items():
        levels += [level for slot in slots[number] for level in slot]
        levels.append((first + search.SLOTS * slot_length, 0.0))
    end = (starts[2] + part_length + 1) * PERIOD
    session = search.Session("trim_search", testbench.Stimulus(PERIOD, levels), 1, end, step)

    residuals = {}
    for number, first in starts.items():
        if number == 2:
            session.set_range(2)
        gain, _ = search.run_gain_search(session, slots[number], testbench.RANGES[number]["target"])
        trim, offsets = search.run_trim_search(session, first + search.SLOTS * slot_length, TRIALS, SPACING)
        residuals[number] = offsets[trim] * 1e12
        print(f"gain_code_r{number} = {gain}")
        print(f"trim_code_r{number} = {trim}")
        print(f"residual_r{number}_ps = {residuals[number]:.3f}")
        session.set_code("vtrim", 16, search.TRIM_BITS)
    session.finish(["v(outp)", "v(outn)"])
    print(f"residual_ps = {measure.larger(residuals[1], residuals[2]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"trim_search: {error}")
