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
SEARCH_LEVELS = 2
LOW_BINS = (1, 2, 3)
SENSE = ["v(xbench.xdut.sp)", "v(xbench.xdut.sn)"]
PHASE = "v(xbench.xdut.ph2)"


def layout(range_number, period, levels, ratio):
    """Search slots, the gain slot, the sine record and the other range's
    staircase at the same code, as (slots, chosen, record_first, other, stimulus, end)."""
    span = testbench.RANGES[range_number]["span"]

    # Two levels a trial choose the code, as in the trim search, and the
    # printed gain comes from the full staircase at the chosen code.
    trial_length = 1 + SEARCH_LEVELS
    slots = [search.staircase(span, search.LEAD + trial_length * slot, SEARCH_LEVELS)
             for slot in range(search.SLOTS)]
    chosen = search.staircase(span, search.LEAD + trial_length * search.SLOTS, levels)
    record_first = chosen[-1][0] + 2
    record_last = record_first + RECORD - 1

    # The other range runs after the record, so the record starts two cycles
    # after a staircase at its own range and code. Started two cycles after
    # the range was switched back, it read bins 1 to 3 of its spectrum 1.2 dB
    # higher at typ. The sine ends at a zero after the last sample.
    other, stop = [], 0.0
    if ratio:
        other = search.staircase(testbench.RANGES[3 - range_number]["span"], record_last + 1, levels)
        stop = (record_last + 0.5) * period
    stimulus = testbench.Stimulus(period, [level for staircase in [*slots, chosen, other] for level in staircase],
                                  sine_amplitude=span / 2, sine_frequency=SIGNAL_BIN / RECORD / period,
                                  sine_start=(record_first - 1.32) * period, sine_stop=stop)
    end = ((other[-1][0] + 1) if other else record_last + 1) * period
    return slots, chosen, record_first, other, stimulus, end


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", type=int, choices=(1, 2), required=True)
    parser.add_argument("--rate", type=float, default=400e6)
    parser.add_argument("--levels", type=int, default=9)
    parser.add_argument("--step", type=float, default=5e-12)
    parser.add_argument("--ratio", action=argparse.BooleanOptionalAction, default=True)
    arguments = parser.parse_args()

    period = 1 / arguments.rate
    target = testbench.RANGES[arguments.range]["target"]
    other_range = 3 - arguments.range
    slots, chosen, record_first, other, stimulus, end = layout(arguments.range, period, arguments.levels,
                                                               arguments.ratio)
    record_end = (record_first + RECORD) * period
    session = search.Session("convert", stimulus, arguments.range, end, arguments.step, saves=[*SENSE, PHASE])
    volts = session.volts

    # The lead-in and the search slots only choose the code, so they run at
    # whatever step the truncation error allows. The gain slot and all that
    # follows keep the record step, and at typ the printed figures moved by
    # under 0.002 ps/V and 0.002 dB.
    code, _ = search.run_gain_search(session, slots, target, bounded=False)
    inputs, chosen_delays = session.staircase_delays(chosen)
    gain = measure.gain(inputs, chosen_delays)
    half_delta = measure.half_gain_delta_pct(inputs, chosen_delays)
    waves = session.record(["v(outp)", "v(outn)", "i(vdd)", *SENSE, PHASE], record_end)
    if arguments.ratio:
        session.set_range(other_range)
        other_gain = session.staircase_gain(other)
        ratio = other_gain / gain if other_range == 2 else gain / other_gain
    session.close()

    time, outp, outn = waves["time"], waves["v(outp)"], waves["v(outn)"]
    starts = [(record_first + index) * period for index in range(RECORD)]
    delays = measure.time_differences(time, outp, outn, volts / 2, starts, period)
    inside = time >= starts[0]
    print(f"gain_code = {code}")
    print(f"gain_ps_per_v = {gain * 1e12:.3f}")
    print(f"half_gain_delta_pct = {half_delta:.4f}")
    if arguments.ratio:
        print(f"range_ratio = {ratio:.4f}")
    print(f"conversions = {measure.conversions(time, outp, outn, volts / 2, starts, period)}")
    print(f"thd_db = {measure.thd_db(delays, SIGNAL_BIN):.3f}")
    print(f"low_bins_dbc = {measure.bins_dbc(delays, SIGNAL_BIN, LOW_BINS):.3f}")
    print(f"dt_span_ps = {np.ptp(delays) * 1e12:.3f}")
    print(f"power_mw = {measure.power_mw(time[inside], waves['i(vdd)'][inside], volts):.4f}")

    # latest fall of S in either half against the fall of PH2
    margins = [measure.phase_margins(time, waves[sense], waves[PHASE], volts / 2, starts, period,
                                     rising=False, name=f"S ({sense})") for sense in SENSE]
    print(f"crossing_margin_ps = {np.min(margins) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"convert: {error}")
