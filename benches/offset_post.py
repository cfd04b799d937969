#!/usr/bin/env python3
# ----------------------------------------------------------------------
# offset_post.py   untrimmed offset of both ranges from offset.sp
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

from lazyslope import measure

PERIOD = 2.5e-9
CYCLES = {"r1": 4, "r2": 7}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    volts = float(os.environ["SIGNOFF_VDD"])
    waves = measure.read_waves(folder / "offset.txt", ["v(outp)", "v(outn)"], end=20e-9)
    offsets = {}
    for name, cycle in CYCLES.items():
        delays = measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], volts / 2,
                                          [cycle * PERIOD], PERIOD)
        offsets[name] = delays[0] * 1e12
        print(f"offset_{name}_ps = {offsets[name]:.3f}")
    print(f"offset_ps = {measure.larger(offsets['r1'], offsets['r2']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"offset: {error}")
