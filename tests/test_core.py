# ----------------------------------------------------------------------
# test_core.py   conversion count of the core bench
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from lazyslope import measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core_post  # noqa: E402
import waves  # noqa: E402

PERIOD = core_post.PERIOD
VDD = 1.2
TIME = np.arange(0, 4 * PERIOD, 2e-12)


def pulses(edges):
    return waves.pulses(TIME, edges, VDD)


# PH2 high from 0.2 to 1.4 ns of every period
PHASE = pulses([(cycle * PERIOD + 0.2e-9, cycle * PERIOD + 1.4e-9) for cycle in range(4)])


def sense(falls, rises):
    """S high but for (fall, rise) pairs."""
    return VDD - pulses(list(zip(falls, rises)))


def test_one_fall_inside_ph2_converts():
    s = sense([PERIOD + 0.9e-9], [PERIOD + 1.6e-9])
    assert core_post.converted(TIME, s, PHASE, VDD / 2, 1)


def test_fall_after_ph2_is_missed():
    s = sense([PERIOD + 1.45e-9], [PERIOD + 1.8e-9])
    assert not core_post.converted(TIME, s, PHASE, VDD / 2, 1)


def test_no_fall_is_missed():
    assert not core_post.converted(TIME, np.full_like(TIME, VDD), PHASE, VDD / 2, 1)


def test_two_falls_are_missed():
    s = sense([PERIOD + 0.5e-9, PERIOD + 1.0e-9], [PERIOD + 0.7e-9, PERIOD + 1.6e-9])
    assert not core_post.converted(TIME, s, PHASE, VDD / 2, 1)


def test_only_the_named_cycle_counts():
    s = sense([PERIOD + 0.9e-9], [PERIOD + 1.6e-9])
    assert not core_post.converted(TIME, s, PHASE, VDD / 2, 2)


def test_missing_phase_edges_fail():
    with pytest.raises(measure.MeasureError):
        core_post.converted(TIME, np.full_like(TIME, VDD), np.zeros_like(TIME), VDD / 2, 1)
