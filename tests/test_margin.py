# ----------------------------------------------------------------------
# test_margin.py   latest-edge margin of the margin bench
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from lazyslope import measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import margin_post  # noqa: E402
import waves  # noqa: E402

PERIOD = margin_post.PERIOD
VDD = 1.2
TIME = np.arange(0, 3 * PERIOD, 2e-12)


def pulses(edges):
    return waves.pulses(TIME, edges, VDD)


# PH2 falls 1.40 ns into every period
PH2 = pulses([(cycle * PERIOD + 0.2e-9, cycle * PERIOD + 1.4e-9) for cycle in range(3)])


def test_margin_of_known_edges():
    outp = pulses([(PERIOD + 0.95e-9, PERIOD + 1.6e-9), (2 * PERIOD + 1.2e-9, 2 * PERIOD + 1.6e-9)])
    found = margin_post.margins(TIME, outp, PH2, VDD / 2, [1, 2])
    assert found * 1e12 == pytest.approx([450, 200], abs=0.5)


def test_edge_after_ph2_gives_negative_margin():
    outp = pulses([(PERIOD + 1.5e-9, PERIOD + 2.0e-9)])
    assert margin_post.margins(TIME, outp, PH2, VDD / 2, [1])[0] * 1e12 == pytest.approx(-100, abs=0.5)


def test_swapped_traces_do_not_pass():
    outp = pulses([(PERIOD + 0.95e-9, PERIOD + 1.6e-9)])
    swapped = margin_post.margins(TIME, PH2, outp, VDD / 2, [1])[0]
    assert swapped * 1e12 != pytest.approx(450, abs=50)


def test_missing_edge_fails():
    with pytest.raises(measure.MeasureError, match="no OUTP edge"):
        margin_post.margins(TIME, np.zeros_like(TIME), PH2, VDD / 2, [1])


def test_crossing_margin_reads_the_fall_of_s():
    sense = VDD - pulses([(PERIOD + 1.1e-9, PERIOD + 1.7e-9), (2 * PERIOD + 1.45e-9, 2 * PERIOD + 1.8e-9)])
    found = measure.phase_margins(TIME, sense, PH2, VDD / 2, [PERIOD, 2 * PERIOD], PERIOD, rising=False, name="S")
    assert found * 1e12 == pytest.approx([300, -50], abs=0.5)


def test_s_that_never_falls_fails():
    with pytest.raises(measure.MissingEdge, match="no S edge"):
        measure.phase_margins(TIME, np.full_like(TIME, VDD), PH2, VDD / 2, [PERIOD], PERIOD, rising=False, name="S")
