# ----------------------------------------------------------------------
# test_power.py   supply split and event times of the power bench
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from lazyslope import measure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402

PERIOD = 2.5e-9
STARTS = [cycle * PERIOD for cycle in range(3)]


def pulses(rise, fall, volts=1.2, edge=40e-12):
    """A pulse in each cycle from rise to fall (s after the cycle starts)."""
    points = [(0.0, 0.0)]
    for start in STARTS:
        points += [(start + rise, 0.0), (start + rise + edge, volts), (start + fall, volts),
                   (start + fall + edge, 0.0)]
    points.append((STARTS[-1] + PERIOD, 0.0))
    time, values = zip(*points)
    grid = np.linspace(0, STARTS[-1] + PERIOD, 30001)
    return grid, np.interp(grid, time, values)


# split top cell
def test_every_block_gets_its_own_ammeter(tmp_path):
    text = power.split_top(tmp_path / "split.sp").read_text()
    for block in power.BLOCKS:
        assert f"vam_{block}  VDD  vdd_{block}  0" in text
        line = next(line for line in text.splitlines() if line.lower().startswith(block + " "))
        assert line.split()[1] == f"vdd_{block}"
    assert text.lower().count(".subckt lazyslope ") == 1


def test_trim_pin_tied_high_stays_on_vdd(tmp_path):
    text = power.split_top(tmp_path / "split.sp").read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith("xtn "))
    assert line.split()[6] == "VDD"


def test_top_cell_without_a_block_fails(tmp_path, monkeypatch):
    broken = tmp_path / "top.sp"
    broken.write_text(".subckt lazyslope VDD VSS\nXPG VDD VSS a b c d e pulsegen\n.ends lazyslope\n")
    monkeypatch.setattr(power, "TOP", broken)
    with pytest.raises(SystemExit, match="no instance"):
        power.split_top(tmp_path / "split.sp")


# event times
def test_edges_are_read_after_each_cycle_start():
    time, volts = pulses(0.2e-9, 1.4e-9)
    rises = power.edges(time, volts, 0.6, STARTS, PERIOD, True)
    falls = power.edges(time, volts, 0.6, STARTS, PERIOD, False)
    assert rises - STARTS == pytest.approx([0.22e-9] * 3, abs=1e-13)
    assert falls - STARTS == pytest.approx([1.42e-9] * 3, abs=1e-13)


def test_missing_edge_fails():
    time = np.linspace(0, 3 * PERIOD, 1001)
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        power.edges(time, np.zeros_like(time), 0.6, STARTS, PERIOD, True)


def test_gate_fall_time_of_known_ramp():
    # high from the cycle start, a 40 ps fall at 0.1 ns, back up at 1.5 ns
    points = []
    for start in STARTS:
        points += [(start, 1.8), (start + 0.1e-9, 1.8), (start + 0.14e-9, 0.0), (start + 1.5e-9, 0.0),
                   (start + 1.54e-9, 1.8)]
    time, values = zip(*points)
    grid = np.linspace(0, STARTS[-1] + PERIOD, 30001)
    volts = np.interp(grid, time, values)
    falls = power.edges(grid, volts, 0.9, STARTS, PERIOD, False)
    assert power.fall_time(grid, volts, STARTS, PERIOD, falls) == pytest.approx([32e-12] * 3, abs=0.5e-12)


def test_gate_that_never_falls_fails():
    time = np.linspace(0, 3 * PERIOD, 1001)
    volts = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError, match="no gate fall"):
        power.fall_time(time, volts, STARTS, PERIOD, np.array(STARTS) + 0.1e-9)
