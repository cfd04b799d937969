#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd_codes.py   64-sample THD at every coarse gain code
# ----------------------------------------------------------------------
import argparse
import sys

from lazyslope import measure, search, testbench
from lazyslope.ngspice import SimulationError

RECORD = 64
SIGNAL_BIN = 31
CODES = range(2 ** search.GAIN_BITS)

# The code is changed at the end of a record, and the next record starts
# after this many cycles at the new code.
SETTLE = 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", type=int, choices=(1, 2), required=True)
    parser.add_argument("--step", type=float, default=5e-12)
    arguments = parser.parse_args()

    period = 2.5e-9
    span = testbench.RANGES[arguments.range]["span"]

    # one sine for all codes
    # Bin 31 of 64 repeats every 64 samples, so each record is coherent
    # wherever it starts.
    length = SETTLE + RECORD
    firsts = [search.LEAD + SETTLE + length * index for index in CODES]
    stimulus = testbench.Stimulus(period, sine_amplitude=span / 2,
                                  sine_frequency=SIGNAL_BIN / RECORD / period,
                                  sine_start=(search.LEAD - 1.32) * period)
    end = (firsts[-1] + RECORD) * period
    session = search.Session("thd_codes", stimulus, arguments.range, end, arguments.step)

    figures = {}
    for code, first in zip(CODES, firsts):
        session.set_code("vgain", code, search.GAIN_BITS)
        delays = session.delays(list(range(first, first + RECORD)))
        figures[code] = measure.thd_db(delays, SIGNAL_BIN)
        print(f"gain code {code:03b}: {figures[code]:.2f} dB", file=sys.stderr)
    session.simulator.close()

    for code, thd in figures.items():
        print(f"thd_code{code}_r{arguments.range}_db = {thd:.3f}")
    print(f"thd_worst_r{arguments.range}_db = {max(figures.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"thd_codes: {error}")
