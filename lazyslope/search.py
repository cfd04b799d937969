# ----------------------------------------------------------------------
# search.py   coarse gain and delay trim searches
# ----------------------------------------------------------------------
import math
import sys

import numpy as np

from . import measure, testbench
from .ngspice import Ngspice

GAIN_BITS = 3
TRIM_BITS = 5
SLOTS = 4

# The source legs settle in about 4 ns, and two slots at one code agreed
# within 0.12% after a 3-cycle lead-in, so the first trial waits 4 cycles.
LEAD = 4

# A trial pauses late in its last cycle, after the latest output edge (0.87
# of the period at slow_cold with gain code 000) and after the trim node has
# been reset, so that a new trim code never opens a unit while Y is high.
PAUSE = 0.96


def nearest(trial, width, keep, distance):
    """Successive approximation over a monotonic code, then the nearer of
    the last code and the one above it.

    trial(code) returns a figure, keep(figure) says the bit stays set and
    distance(figure) ranks the two candidates. Returns the chosen code and
    every figure measured, by code.
    """
    figures, code = {}, 0

    def measured(candidate):
        if candidate not in figures:
            figures[candidate] = trial(candidate)
        return figures[candidate]

    for bit in reversed(range(width)):
        if keep(measured(code | 1 << bit)):
            code |= 1 << bit
    candidates = [code] + [code + 1] * (code < 2 ** width - 1)
    return min(candidates, key=lambda candidate: distance(measured(candidate))), figures


def gain_code(trial, target):
    """Gain code whose gain is nearest the target. A larger code adds
    source current, so the gain falls as the code rises."""
    return nearest(trial, GAIN_BITS, lambda gain: gain > target, lambda gain: abs(gain - target))


def trim_code(trial):
    """Trim code whose time offset is nearest zero. A larger code delays
    OUTP, so the offset falls as the code rises."""
    return nearest(trial, TRIM_BITS, lambda offset: offset > 0, abs)


# ----------------------------------------------------------------------
# converter runs with codes changed inside one transient
# ----------------------------------------------------------------------

class Session:
    """One transient of the converter, paused at the end of each trial."""

    def __init__(self, name, stimulus, range_number, end, step, saves=(), netlist=None, gain_code=4):
        at = testbench.corner()
        self.volts, self.folder, self.period = at["vdd"], at["folder"], stimulus.period
        self.stimulus, self.end, self.step = stimulus, end, step
        deck = testbench.deck(self.folder / f"{name}.sp", self.volts, stimulus, range_number, gain_code=gain_code,
                              saves=saves, netlist=netlist)
        self.simulator = Ngspice(deck, self.folder / f"{name}.log")

    def set_code(self, prefix, code, width):
        for index, bit in enumerate(testbench.bits(code, width)):
            self.simulator.alter(f"{prefix}{width - 1 - index}", bit * self.volts)

    def set_range(self, range_number):
        self.simulator.alter("vrange", testbench.RANGES[range_number]["pin"] * self.volts)

    def staircase_gain(self, levels, bounded=True):
        """Gain over (cycle, differential volts) levels run in this session."""
        return measure.gain(*self.staircase_delays(levels, bounded))

    def staircase_delays(self, levels, bounded=True):
        """Inputs and dt of (cycle, differential volts) levels run in this session."""
        return [volts for _, volts in levels], self.delays([cycle for cycle, _ in levels], bounded)

    def delays(self, cycles, bounded=True):
        """Run through the given cycles and return dt of each. Unbounded,
        the run takes whatever step the truncation error allows."""
        self.simulator.run_until((cycles[-1] + PAUSE) * self.period, self.step, self.end, bounded)
        waves = self.simulator.waves(self.folder / "trial.txt", ["v(outp)", "v(outn)"])
        return measure.time_differences(waves["time"], waves["v(outp)"], waves["v(outn)"], self.volts / 2,
                                        [cycle * self.period for cycle in cycles], self.period)

    def record(self, names, stop, record="record.txt"):
        """Run to stop at the record step and return the waves so far."""
        self.simulator.run_until(stop, self.step, self.end)
        return self.simulator.waves(self.folder / record, names, end=stop * 0.999)

    def finish(self, names, record="record.txt"):
        waves = self.record(names, self.end, record)
        self.close()
        return waves

    def close(self):
        self.simulator.close()


def staircase(span, first_cycle, levels):
    """Differential levels across 90% of full scale, one a cycle, after one settling cycle."""
    volts = 0.9 * span * (np.arange(levels) / (levels - 1) - 0.5)
    return [(first_cycle + 1 + index, value) for index, value in enumerate(volts)]


def run_gain_search(session, slots, target, bounded=True):
    """Coarse gain search, one staircase slot a trial. Unused slots repeat the chosen code."""
    used = []

    # A code whose ramp cannot reach the sensing threshold before PH2 ends
    # at the lowest level has no edge there. Its gain counts as infinite, so
    # the search goes on to more current.
    def trial(code):
        levels = slots[len(used)]
        session.set_code("vgain", code, GAIN_BITS)
        try:
            gain = session.staircase_gain(levels, bounded)
        except measure.MissingEdge as error:
            gain = math.inf
            print(f"gain code {code}: {error}", file=sys.stderr)
        else:
            print(f"gain code {code}: {gain * 1e12:.2f} ps/V", file=sys.stderr)
        used.append(code)
        return gain

    code, gains = gain_code(trial, target)
    while len(used) < len(slots):
        gains[code] = trial(code)
    session.set_code("vgain", code, GAIN_BITS)
    return code, gains


def run_trim_search(session, first_cycle, trials, spacing):
    """Delay trim search at zero input, spacing cycles a trial, the last one
    measured. Unused trials repeat the chosen code."""
    used = []

    def trial(code):
        cycle = first_cycle + spacing * (len(used) + 1) - 1
        session.set_code("vtrim", code, TRIM_BITS)
        offset = session.delays([cycle])[0]
        used.append(code)
        print(f"trim code {code:05b}: {offset * 1e12:.2f} ps", file=sys.stderr)
        return offset

    code, offsets = trim_code(trial)
    while len(used) < trials:
        offsets[code] = trial(code)
    return code, offsets
