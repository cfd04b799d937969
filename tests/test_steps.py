# ----------------------------------------------------------------------
# test_steps.py   read cycles of the deck benches keep their step
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

from lazyslope.ngspice import Ngspice, SimulationError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset_post  # noqa: E402
import trim_range_post  # noqa: E402

UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(text):
    number, unit = re.fullmatch(r"([0-9.e+-]+?)([pnu]?)", text).groups()
    return float(number) * UNITS.get(unit, 1.0)


def bounded_spans(deck):
    """(start, stop) times in which a deck's transient keeps its tstep as
    the largest step, from the stop, set and resume lines of its .control."""
    control = Path(deck).read_text().split(".control")[1].split(".endc")[0]
    spans, free, now, stop, end = [], False, 0.0, None, None
    for line in control.splitlines():
        words = line.split()
        if words[:2] == ["set", "nostepsizelimit"]:
            free = True
        elif words[:2] == ["unset", "nostepsizelimit"]:
            free = False
        elif words[:3] == ["stop", "when", "time"]:
            stop = seconds(words[4])
        elif words and words[0] in ("tran", "resume"):
            if words[0] == "tran":
                end = seconds(words[2])
            target = stop if stop is not None else end
            if not free:
                spans.append((now, target))
            now, stop = target, None
    assert now == pytest.approx(end), "the transient stops before its end"
    return spans


def inside(spans, start, stop):
    return any(low <= start + 1e-15 and stop <= high + 1e-15 for low, high in spans)


def test_offset_reads_bounded_cycles():
    spans = bounded_spans(ROOT / "benches" / "offset.sp")
    for cycle in offset_post.CYCLES.values():
        assert inside(spans, (cycle - 0.5) * offset_post.PERIOD, (cycle + 1) * offset_post.PERIOD)


def test_trim_range_reads_bounded_cycles():
    spans = bounded_spans(ROOT / "benches" / "trim_range.sp")
    first, last = trim_range_post.FIRST, trim_range_post.FIRST + trim_range_post.CODES
    assert inside(spans, (first - 0.5) * trim_range_post.PERIOD, last * trim_range_post.PERIOD)


def test_a_deck_without_stops_is_bounded(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.control\ntran 5p 20n\n.endc\n.end\n")
    assert bounded_spans(deck) == [(0.0, pytest.approx(20e-9))]


class Scripted(Ngspice):
    """An Ngspice whose commands are recorded, and whose transient always
    pauses at the time given."""

    def __init__(self, pauses_at):
        self.started, self.sent, self.pauses_at = False, [], pauses_at

    def command(self, text):
        self.sent.append(text)
        return f"lazyslope_last = {self.pauses_at(self.sent):.10e}\n" if text.startswith("print") else ""


def test_a_paused_transient_switches_its_largest_step():
    stops = iter([10e-9, 15e-9])
    simulator = Scripted(lambda sent: next(stops))
    simulator.run_until(10e-9, 2.5e-12, 20e-9, bounded=False)
    simulator.run_until(15e-9, 2.5e-12, 20e-9)
    steps = [text for text in simulator.sent if not text.startswith(("let", "print"))]
    assert steps == ["set nostepsizelimit", "stop when time = 1.000000e-08", "tran 2.5000e-12 2.000000e-08",
                     "unset nostepsizelimit", "stop when time = 1.500000e-08", "resume"]


def test_a_transient_that_ran_past_its_stop_fails():
    simulator = Scripted(lambda sent: 20e-9)
    with pytest.raises(SimulationError, match="not at its stop"):
        simulator.run_until(10e-9, 2.5e-12, 20e-9)


def test_a_pause_without_a_printed_time_fails():
    simulator = Scripted(lambda sent: 10e-9)
    simulator.command = lambda text: "Error: no such vector\n" if text.startswith("print") else ""
    with pytest.raises(SimulationError, match="no time"):
        simulator.run_until(10e-9, 2.5e-12, 20e-9)


def test_ngspice_pauses_at_its_stop(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 in 0 pulse(0 1 0 10p 10p 1n 2n)\nr1 in out 1k\nc1 out 0 100f\n.end\n")
    simulator = Ngspice(deck, tmp_path / "rc.log")
    try:
        simulator.run_until(3.3e-9, 10e-12, 10e-9)
        assert simulator.last_time() == pytest.approx(3.3e-9, abs=1e-15)
        simulator.run_until(10e-9, 10e-12, 10e-9)
        assert simulator.last_time() == pytest.approx(10e-9, abs=1e-15)
    finally:
        simulator.close()
