#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_range_post.py   trim reach and step from trim_range.sp
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from lazyslope import measure

PERIOD = 2.5e-9
FIRST = 12
CODES = 32
UNTRIMMED = 16


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    volts = float(os.environ["SIGNOFF_VDD"])
    end = (FIRST + CODES) * PERIOD
    waves = measure.read_waves(folder / "trim_range.txt", ["v(outp)", "v(outn)"], end=end)
    starts = [(FIRST + code) * PERIOD for code in range(CODES)]
    delays = measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], volts / 2,
                                      starts, PERIOD) * 1e12
    shifts = delays - delays[UNTRIMMED]
    steps = np.diff(delays)
    print(f"low_ps = {shifts.min():.3f}")
    print(f"high_ps = {shifts.max():.3f}")
    print(f"step_max_ps = {np.abs(steps).max():.3f}")
    print(f"step_min_ps = {np.abs(steps).min():.3f}")
    print(f"monotonic = {int(np.all(steps < 0) or np.all(steps > 0))}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim_range: {error}")
