# ----------------------------------------------------------------------
# test_coupling.py   drift cancellation of the coupling sweep
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import coupling  # noqa: E402

LEVELS = coupling.LEVELS
RAMP = np.linspace(-1.0, 1.0, LEVELS)
ORDER = np.concatenate([RAMP, RAMP[::-1]])
CYCLES = np.arange(2 * LEVELS)


def test_linear_drift_cancels():
    assert np.ptp(coupling.visits(0.056e-12 * CYCLES)) == pytest.approx(0, abs=1e-18)


def test_coupling_survives_drift():
    held = 0.3e-12 * ORDER ** 3 + 0.056e-12 * CYCLES + 1e-9
    assert np.ptp(coupling.visits(held)) == pytest.approx(0.6e-12, rel=1e-9)


def test_visits_pair_the_same_level():
    assert coupling.visits(ORDER) == pytest.approx(RAMP)
