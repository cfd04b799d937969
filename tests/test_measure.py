# ----------------------------------------------------------------------
# test_measure.py   measurement code against known answers
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lazyslope import measure, search

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2.5e-9
STARTS = [cycle * PERIOD for cycle in range(4)]


def outputs(name, end=None):
    return measure.read_waves(CASES / name, ["v(outp)", "v(outn)"], end=end)


# THD
def test_thd_of_known_tone():
    samples = np.loadtxt(CASES / "tone_h3.txt")
    assert measure.thd_db(samples, 31) == pytest.approx(-50.0, abs=0.1)


def test_thd_folds_harmonics_into_first_zone():
    assert measure.harmonic_bins(31, 64) == [2, 29, 4, 27, 6, 25, 8, 23]


def test_thd_of_pure_tone_is_far_down():
    samples = np.sin(2 * np.pi * 31 * np.arange(64) / 64)
    assert measure.thd_db(samples, 31) < -200


def test_thd_refuses_empty_bin():
    with pytest.raises(measure.MeasureError):
        measure.thd_db(np.zeros(64), 31)


def test_low_bins_of_known_tones():
    index = np.arange(64)
    samples = np.sin(2 * np.pi * 31 * index / 64) + 0.01 * np.cos(2 * np.pi * index / 64)
    assert measure.bins_dbc(samples, 31, [1]) == pytest.approx(-40.0, abs=1e-6)
    samples += 0.01 * np.sin(2 * np.pi * 3 * index / 64)
    assert measure.bins_dbc(samples, 31, [1, 2, 3]) == pytest.approx(-40.0 + 10 * np.log10(2), abs=1e-6)


def test_low_bins_see_a_drift_that_thd_folds_in():
    index = np.arange(64)
    tone = 100e-12 * np.sin(2 * np.pi * 31 * index / 64)
    drift = -5e-12 * np.exp(-index / 20)
    assert measure.bins_dbc(tone, 31, [1, 2, 3]) < -200
    assert measure.bins_dbc(tone + drift, 31, [1, 2, 3]) > -40
    assert measure.thd_db(tone + drift, 31) > measure.thd_db(tone, 31) + 100


def test_low_bins_refuse_bins_past_nyquist():
    with pytest.raises(measure.MeasureError):
        measure.bins_dbc(np.sin(2 * np.pi * 31 * np.arange(64) / 64), 31, [33])


# edge times and gain
def test_time_differences_of_known_edges():
    waves = outputs("outputs_good.txt", end=4 * PERIOD)
    delays = measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], 0.6, STARTS, PERIOD)
    assert delays * 1e12 == pytest.approx([10, 20, 30, 40], abs=0.01)


def test_swapped_outputs_swap_the_sign():
    waves = outputs("outputs_good.txt")
    delays = measure.time_differences(waves["time"], waves["v(outn)"], waves["v(outp)"], 0.6, STARTS, PERIOD)
    assert delays * 1e12 == pytest.approx([-10, -20, -30, -40], abs=0.01)


def test_gain_of_swapped_polarity_changes_sign():
    inputs = np.linspace(-0.45, 0.45, 9)
    delays = 320e-12 * inputs + 3e-12
    assert measure.gain(inputs, delays) == pytest.approx(320e-12, rel=1e-9)
    assert measure.gain(-inputs, delays) == pytest.approx(-320e-12, rel=1e-9)


def test_doubled_gain_doubles():
    inputs = np.linspace(-0.45, 0.45, 9)
    delays = 320e-12 * inputs + 1e-15 * inputs ** 3
    assert measure.gain(inputs, 2 * delays) == pytest.approx(2 * measure.gain(inputs, delays), rel=1e-9)


def test_gain_needs_two_inputs():
    with pytest.raises(measure.MeasureError):
        measure.gain([0.1, 0.1], [1e-12, 2e-12])


# half-staircase gains
# A range-2 staircase whose gain bends from 640 to 800 ps/V at the middle
# level gives 22.22% between its halves.
HALF_INPUTS = np.linspace(-0.225, 0.225, 9)


def bent(lower, upper):
    return np.where(HALF_INPUTS < 0, lower * HALF_INPUTS, upper * HALF_INPUTS) + 5e-12


def test_half_gains_of_known_bend():
    lower, upper = measure.half_gains(HALF_INPUTS, bent(640e-12, 800e-12))
    assert lower == pytest.approx(640e-12, rel=1e-9)
    assert upper == pytest.approx(800e-12, rel=1e-9)
    assert measure.half_gain_delta_pct(HALF_INPUTS, bent(640e-12, 800e-12)) == pytest.approx(22.222, abs=0.001)


def test_half_gain_delta_changes_sign_with_the_halves():
    assert measure.half_gain_delta_pct(HALF_INPUTS, bent(800e-12, 640e-12)) == pytest.approx(-22.222, abs=0.001)


def test_half_gain_delta_with_swapped_polarity():
    # The 800 ps/V half now lies at the lower inputs, with a negative gain.
    delays = bent(640e-12, 800e-12)
    assert measure.half_gains(-HALF_INPUTS, delays) == pytest.approx((-800e-12, -640e-12), rel=1e-9)
    assert measure.half_gain_delta_pct(-HALF_INPUTS, delays) == pytest.approx(-22.222, abs=0.001)


def test_half_gains_follow_input_not_run_order():
    delays = bent(640e-12, 800e-12)
    forward = measure.half_gains(HALF_INPUTS, delays)
    assert measure.half_gains(HALF_INPUTS[::-1], delays[::-1]) == pytest.approx(forward, rel=1e-12)


def test_doubled_gain_leaves_half_gain_delta():
    delays = bent(640e-12, 800e-12)
    lower, upper = measure.half_gains(HALF_INPUTS, 2 * delays)
    assert (lower, upper) == pytest.approx((1280e-12, 1600e-12), rel=1e-9)
    assert measure.half_gain_delta_pct(HALF_INPUTS, 2 * delays) == pytest.approx(22.222, abs=0.001)


def test_odd_order_bend_leaves_halves_equal():
    delays = 640e-12 * HALF_INPUTS + 2e-9 * HALF_INPUTS ** 3
    assert measure.half_gain_delta_pct(HALF_INPUTS, delays) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("inputs, delays", [
    (HALF_INPUTS, bent(640e-12, 800e-12)[:-1]),
    (HALF_INPUTS[:-1], bent(640e-12, 800e-12)[:-1]),
    (HALF_INPUTS[:1], bent(640e-12, 800e-12)[:1]),
    (np.r_[HALF_INPUTS[:-1], HALF_INPUTS[0]], bent(640e-12, 800e-12)),
    (HALF_INPUTS, np.r_[bent(640e-12, 800e-12)[:-1], np.nan]),
    (HALF_INPUTS, np.zeros(9)),
])
def test_broken_staircase_fails(inputs, delays):
    with pytest.raises(measure.MeasureError):
        measure.half_gain_delta_pct(inputs, delays)


def test_conversions_counts_clean_cycles():
    waves = outputs("outputs_good.txt")
    assert measure.conversions(waves["time"], waves["v(outp)"], waves["v(outn)"], 0.6, STARTS, PERIOD) == 4


def test_conversions_misses_a_cycle_without_edges():
    waves = outputs("outputs_good.txt")
    outp = np.where(waves["time"] < PERIOD, 0.0, waves["v(outp)"])
    assert measure.conversions(waves["time"], outp, waves["v(outn)"], 0.6, STARTS, PERIOD) == 3
    with pytest.raises(measure.MeasureError):
        measure.time_differences(waves["time"], outp, waves["v(outn)"], 0.6, STARTS, PERIOD)


# broken inputs
def test_missing_waveform_fails():
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        outputs("absent.txt")


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        outputs("outputs_garbled.txt")


def test_truncated_waveform_fails():
    with pytest.raises(measure.MeasureError, match="record ends"):
        outputs("outputs_truncated.txt", end=4 * PERIOD)


def test_unknown_column_fails():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_waves(CASES / "outputs_good.txt", ["v(outx)"])


# worst of two and settling
@pytest.mark.parametrize("first, second, expected", [
    (-6.0, 1.0, -6.0), (1.0, -6.0, -6.0), (2.0, 5.0, 5.0), (5.0, 2.0, 5.0), (-3.0, -7.0, -7.0), (-7.0, -3.0, -7.0)])
def test_larger_keeps_sign_of_larger_magnitude(first, second, expected):
    assert measure.larger(first, second) == expected


def test_settling_cycle_of_known_trace():
    assert measure.settle_cycles(np.loadtxt(CASES / "boot_settles.txt")) == 6


def test_trace_that_never_settles_prints_25():
    assert measure.settle_cycles(np.loadtxt(CASES / "boot_never.txt")) == 25


def test_settled_at_wrong_voltage_prints_25():
    values = np.loadtxt(CASES / "boot_settles.txt")
    assert measure.settle_cycles(values, reference=1.19) == 6
    assert measure.settle_cycles(values * 0.5, reference=1.19) == 25


def test_settling_needs_24_cycles():
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles(np.ones(10))


def test_power_of_known_current():
    time = np.linspace(0, 10e-9, 101)
    assert measure.power_mw(time, -1e-3 * np.ones_like(time), 1.2) == pytest.approx(1.2)


# searches
@pytest.mark.parametrize("gain_at_zero", [400e-12, 330e-12, 300e-12])
def test_gain_search_picks_nearest_code(gain_at_zero):
    gains = {code: gain_at_zero * (1 - 0.06 * code) for code in range(8)}
    code, _ = search.gain_code(gains.__getitem__, 320e-12)
    assert code == min(gains, key=lambda key: abs(gains[key] - 320e-12))


class EdgelessSession:
    """Gains by code, with no output edge at the codes in missing."""

    def __init__(self, gains, missing):
        self.gains, self.missing, self.code = gains, missing, 0

    def set_code(self, prefix, code, width):
        self.code = code

    def staircase_gain(self, levels, bounded=True):
        if self.code in self.missing:
            raise measure.MissingEdge(f"no output edge at code {self.code}")
        return self.gains[self.code]


# The ramp slows as the code falls, so the codes without an edge are the lowest.
@pytest.mark.parametrize("missing", [{0, 1}, {0, 1, 2, 3, 4}, {0, 1, 2, 3, 4, 5}])
def test_gain_search_takes_a_missing_edge_as_too_slow(missing):
    gains = {code: 420e-12 * (1 - 0.07 * code) for code in range(8)}
    slots = [[(index, 0.0)] for index in range(4)]
    code, _ = search.run_gain_search(EdgelessSession(gains, missing), slots, 320e-12)
    found = {key: value for key, value in gains.items() if key not in missing}
    assert code == min(found, key=lambda key: abs(found[key] - 320e-12))


def test_a_garbled_trial_still_stops_the_search():
    class Garbled(EdgelessSession):
        def staircase_gain(self, levels, bounded=True):
            raise measure.MeasureError("garbled waves")

    with pytest.raises(measure.MeasureError):
        search.run_gain_search(Garbled({}, set()), [[(0, 0.0)]] * 4, 320e-12)


@pytest.mark.parametrize("offset", [-50e-12, -7e-12, 0.4e-12, 12e-12, 44e-12])
def test_trim_search_picks_smallest_residual(offset):
    residuals = {code: offset - 3.7e-12 * (code - 16) for code in range(32)}
    code, _ = search.trim_code(residuals.__getitem__)
    assert code == min(residuals, key=lambda key: abs(residuals[key]))
