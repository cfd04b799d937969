#!/usr/bin/env python3
# ----------------------------------------------------------------------
# convert.py   coarse gain search, then a 64-sample THD record
# ----------------------------------------------------------------------
import argparse
import sys

import numpy as np

from lazyslope import measure, search, testbench
from lazyslope.ngspice import SimulationError

RECORD = 64
SIGNAL_BIN = 31


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", type=int, choices=(1, 2), required=True)
    parser.add_argument("--rate", type=float, default=400e6)
    parser.add_argument("--levels", type=int, default=9)
    parser.add_argument("--step", type=float, default=5e-12)
    arguments = parser.parse_args()

    period = 1 / arguments.rate
    span = testbench.RANGES[arguments.range]["span"]
    target = testbench.RANGES[arguments.range]["target"]

    # search slots, one slot in the other range at the chosen code, then the sine record
    slot_length = 1 + arguments.levels
    slots = [search.staircase(span, search.LEAD + slot_length * slot, arguments.levels)
             for slot in range(search.SLOTS)]
    other = 3 - arguments.range
    crossed = search.staircase(testbench.RANGES[other]["span"], search.LEAD + slot_length * search.SLOTS,
                               arguments.levels)
    record_first = search.LEAD + slot_length * (search.SLOTS + 1) + 1
    stimulus = testbench.Stimulus(period, [level for slot in slots + [crossed] for level in slot],
                                  sine_amplitude=span / 2, sine_frequency=SIGNAL_BIN / RECORD / period,
                                  sine_start=(record_first - 1.32) * period)
    end = (record_first + RECORD) * period
    session = search.Session("convert", stimulus, arguments.range, end, arguments.step)
    volts = session.volts

    code, gains = search.run_gain_search(session, slots, target)

    # range ratio at the chosen code
    session.set_range(other)
    other_gain = measure.gain([level for _, level in crossed], session.delays([cycle for cycle, _ in crossed]))
    session.set_range(arguments.range)
    ratio = other_gain / gains[code] if other == 2 else gains[code] / other_gain

    waves = session.finish(["v(outp)", "v(outn)", "i(vdd)"])

    time, outp, outn = waves["time"], waves["v(outp)"], waves["v(outn)"]
    starts = [(record_first + index) * period for index in range(RECORD)]
    delays = measure.time_differences(time, outp, outn, volts / 2, starts, period)
    inside = time >= starts[0]
    print(f"gain_code = {code}")
    print(f"gain_ps_per_v = {gains[code] * 1e12:.3f}")
    print(f"range_ratio = {ratio:.4f}")
    print(f"conversions = {measure.conversions(time, outp, outn, volts / 2, starts, period)}")
    print(f"thd_db = {measure.thd_db(delays, SIGNAL_BIN):.3f}")
    print(f"dt_span_ps = {np.ptp(delays) * 1e12:.3f}")
    print(f"power_mw = {measure.power_mw(time[inside], waves['i(vdd)'][inside], volts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"convert: {error}")
