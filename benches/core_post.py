#!/usr/bin/env python3
# ----------------------------------------------------------------------
# core_post.py   conversions of the core bench
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

from lazyslope import measure

PERIOD = 2.5e-9
LEAD = 3
LEVELS = 9
FIRST = {"r1": LEAD, "r2": LEAD + LEVELS + 1}


def converted(time, sense, phase, level, cycle):
    """S falls exactly once inside PH2 and rises exactly once before the next PH2."""
    start = cycle * PERIOD
    opens = measure.crossings(time, phase, level, rising=True)
    closes = measure.crossings(time, phase, level, rising=False)
    opens = opens[opens >= start]
    if len(opens) < 2:
        raise measure.MeasureError(f"PH2 does not rise twice after {start * 1e9:.2f} ns")
    begin, following = opens[0], opens[1]
    end = closes[(closes > begin)][0]
    falls = measure.crossings(time, sense, level, rising=False)
    rises = measure.crossings(time, sense, level, rising=True)
    falls = falls[(falls >= begin) & (falls < following)]
    rises = rises[(rises >= begin) & (rises < following)]
    return len(falls) == 1 and falls[0] < end and len(rises) == 1 and rises[0] > falls[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    volts = float(os.environ["SIGNOFF_VDD"])
    last = FIRST["r2"] + LEVELS
    waves = measure.read_waves(folder / "core.txt", ["v(s)", "v(ph2)"], end=(last + 0.6) * PERIOD)
    counts = {}
    for name, first in FIRST.items():
        counts[name] = sum(converted(waves["time"], waves["v(s)"], waves["v(ph2)"], volts / 2, cycle)
                           for cycle in range(first, first + LEVELS))
        print(f"conversions_{name} = {counts[name]}")
    print(f"conversions = {counts['r1'] + counts['r2']}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"core: {error}")
