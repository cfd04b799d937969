# ----------------------------------------------------------------------
# test_convert.py   cycle layout and input of the convert bench
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from lazyslope import search, testbench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import convert  # noqa: E402

PERIOD = 2.5e-9
LEVELS = 9


def sources(deck):
    """{name: (value before delay, amplitude, frequency, delay)} of the deck's sin sources."""
    found = {}
    for name, offset, amplitude, frequency, delay in re.findall(
            r"^(v\w+)\s+\S+\s+\S+\s+sin\((\S+) (\S+) (\S+) (\S+)\)", Path(deck).read_text(), re.M):
        found[name] = tuple(float(value) for value in (offset, amplitude, frequency, delay))
    return found


def sine(source, time):
    offset, amplitude, frequency, delay = source
    return offset + np.where(time > delay, amplitude * np.sin(2 * np.pi * frequency * (time - delay)), 0.0)


def written(tmp_path, stimulus):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return testbench.deck(tmp_path / "deck.sp", 1.2, stimulus, 1, header=header, netlist=header)


@pytest.mark.parametrize("range_number", [1, 2])
def test_record_follows_the_gain_slot(range_number):
    _, chosen, record_first, other, _, _ = convert.layout(range_number, PERIOD, LEVELS, True)
    assert record_first == chosen[-1][0] + 2
    assert other[0][0] == record_first + convert.RECORD + 1


@pytest.mark.parametrize("ratio", [True, False])
def test_the_transient_keeps_its_length(ratio):
    *_, end = convert.layout(1, PERIOD, LEVELS, ratio)
    cycles = search.LEAD + search.SLOTS * (1 + convert.SEARCH_LEVELS) + (1 + LEVELS) + 1 + convert.RECORD
    assert end == pytest.approx((cycles + (1 + LEVELS) * ratio) * PERIOD)


def test_sine_ends_between_the_record_and_the_other_range():
    _, _, record_first, other, stimulus, _ = convert.layout(1, PERIOD, LEVELS, True)
    end, _ = stimulus.sine_end()
    assert (record_first + convert.RECORD - 0.5) * PERIOD <= end < stimulus.change_time(other[0][0])


def test_no_sine_stop_without_the_other_range(tmp_path):
    _, _, _, other, stimulus, _ = convert.layout(1, 1 / 500e6, LEVELS, False)
    assert other == [] and stimulus.sine_stop == 0
    assert not any(name.startswith("vcut") for name in sources(written(tmp_path, stimulus)))


def test_cut_sine_leaves_the_record_and_cancels_after_it(tmp_path):
    _, _, record_first, _, stimulus, _ = convert.layout(1, PERIOD, LEVELS, True)
    found = sources(written(tmp_path, stimulus))
    end, _ = stimulus.sine_end()
    record = np.linspace(stimulus.sine_start, (record_first + convert.RECORD - 0.5) * PERIOD, 20001)
    after = np.linspace(end, end + 20 * PERIOD, 20001)
    for half in "pn":
        assert np.all(sine(found[f"vcut{half}"], record) == 0)
        assert np.max(np.abs(sine(found[f"vsin{half}"], after) + sine(found[f"vcut{half}"], after))) < 1e-9
        assert np.max(np.abs(sine(found[f"vsin{half}"], after))) > 0.2


def test_a_level_inside_the_sine_fails():
    stimulus = testbench.Stimulus(PERIOD, [(30, 0.1)], sine_amplitude=1.0, sine_frequency=31 / 64 / PERIOD,
                                  sine_start=20 * PERIOD, sine_stop=40 * PERIOD)
    with pytest.raises(ValueError, match="while the sine runs"):
        stimulus.pwl(0)


def test_levels_after_the_sine_follow_it_in_time():
    stimulus = testbench.Stimulus(PERIOD, [(5, 0.1), (50, 0.2)], sine_amplitude=1.0,
                                  sine_frequency=31 / 64 / PERIOD, sine_start=20 * PERIOD, sine_stop=40 * PERIOD)
    values = [float(word) for word in stimulus.pwl(0).split()]
    times, volts = values[::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    assert volts[-1] == pytest.approx(0.1)
    assert 0.0 in volts[volts.index(0.05):]
