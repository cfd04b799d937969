#!/usr/bin/env python3
# ----------------------------------------------------------------------
# margin_post.py   latest-edge margin from margin.sp
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

from lazyslope import measure

PERIOD = 2.5e-9

# Two cycles of each range, after the legs and the range switch settle
CYCLES = {"r1": range(4, 6), "r2": range(8, 10)}


def margins(time, outp, ph2, level, cycles):
    """Time from the first OUTP rise to the fall of PH2, in each cycle."""
    return measure.phase_margins(time, outp, ph2, level, [cycle * PERIOD for cycle in cycles], PERIOD,
                                 rising=True, name="OUTP")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    volts = float(os.environ["SIGNOFF_VDD"])
    waves = measure.read_waves(folder / "margin.txt", ["v(outp)", "v(xbench.xdut.ph2)"],
                               end=CYCLES["r2"].stop * PERIOD)
    late = {name: margins(waves["time"], waves["v(outp)"], waves["v(xbench.xdut.ph2)"], volts / 2,
                          cycles).min() * 1e12 for name, cycles in CYCLES.items()}
    print(f"margin_r1_ps = {late['r1']:.3f}")
    print(f"margin_r2_ps = {late['r2']:.3f}")
    print(f"margin_ps = {min(late.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"margin: {error}")
