# ----------------------------------------------------------------------
# measure.py   edge times, gain, THD, offset and settling
# ----------------------------------------------------------------------
import numpy as np


class MeasureError(Exception):
    """A waveform or figure that cannot be measured."""


class MissingEdge(MeasureError):
    """A cycle in which an output never rose."""


# ----------------------------------------------------------------------
# waveform files
# ----------------------------------------------------------------------

def read_waves(path, names, end=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns {"time": t, name: v, ...}. A missing file, an unknown column,
    a garbled row or a record that stops before `end` raises MeasureError.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [word.lower() for word in lines[0].split()]
    wanted = [name.lower() for name in names]
    if missing := [name for name in wanted if name not in header]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if end is not None and time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path}: record ends at {time[-1]:.4g} s, before {end:.4g} s")
    waves = {"time": time}
    for name in wanted:
        waves[name] = data[:, header.index(name)]
    return waves


# ----------------------------------------------------------------------
# edges and conversions
# ----------------------------------------------------------------------

def crossings(time, volts, level, rising=True):
    """Times at which the trace crosses level, linearly interpolated."""
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycle_edges(time, volts, level, starts, period):
    """Rising and falling crossings of each cycle [start, start + period)."""
    rises = crossings(time, volts, level, rising=True)
    falls = crossings(time, volts, level, rising=False)
    found = []
    for start in starts:
        inside = lambda edges: edges[(edges >= start) & (edges < start + period)]
        found.append((inside(rises), inside(falls)))
    return found


def conversions(time, outp, outn, level, starts, period):
    """Cycles in which each output rises exactly once and falls again
    before the next period starts."""
    count = 0
    for (rp, fp), (rn, fn) in zip(cycle_edges(time, outp, level, starts, period),
                                  cycle_edges(time, outn, level, starts, period)):
        good = True
        for rises, falls in ((rp, fp), (rn, fn)):
            good &= len(rises) == 1 and len(falls) == 1 and falls[0] > rises[0]
        count += good
    return count


def phase_margins(time, signal, phase, level, starts, period, rising, name):
    """Time from the first edge of signal (rising or falling) to the fall of
    PH2 in each cycle, positive when the edge comes first. A cycle in which
    either never happens raises MeasureError."""
    found = []
    for start, signal_edges, (_, phase_falls) in zip(starts, cycle_edges(time, signal, level, starts, period),
                                                     cycle_edges(time, phase, level, starts, period)):
        edges = signal_edges[0 if rising else 1]
        if len(phase_falls) == 0:
            raise MeasureError(f"PH2 does not fall in the cycle at {start * 1e9:.3f} ns")
        if len(edges) == 0:
            raise MissingEdge(f"no {name} edge in the cycle at {start * 1e9:.3f} ns")
        found.append(phase_falls[0] - edges[0])
    return np.array(found)


def time_differences(time, outp, outn, level, starts, period):
    """dt = t(OUTN) - t(OUTP) of the first rising edges in each cycle.

    A cycle without a rising edge on either output raises MeasureError.
    """
    result = []
    for start, (rp, _), (rn, _) in zip(starts, cycle_edges(time, outp, level, starts, period),
                                       cycle_edges(time, outn, level, starts, period)):
        if len(rp) == 0 or len(rn) == 0:
            raise MissingEdge(f"no output edge in the cycle at {start * 1e9:.3f} ns")
        result.append(rn[0] - rp[0])
    return np.array(result)


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

def gain(inputs, delays):
    """Least-squares slope of delay against differential input."""
    inputs, delays = np.asarray(inputs, float), np.asarray(delays, float)
    if len(inputs) != len(delays) or len(inputs) < 2 or np.ptp(inputs) == 0:
        raise MeasureError("a gain needs two or more distinct inputs, one delay each")
    slope, _ = np.polyfit(inputs, delays, 1)
    return slope


def half_gains(inputs, delays):
    """Gains of the lower and the upper half of a staircase, by input.

    The halves share the middle level, so 9 levels give levels 1 to 5 and
    5 to 9. An odd count of three or more distinct levels is needed.
    """
    inputs, delays = np.asarray(inputs, float), np.asarray(delays, float)
    count = len(inputs)
    if count != len(delays) or count < 3 or count % 2 == 0:
        raise MeasureError(f"half gains need an odd count of levels, one delay each ({count} inputs, "
                           f"{len(delays)} delays)")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(delays))):
        raise MeasureError("the staircase holds nan or inf")
    order = np.argsort(inputs)
    inputs, delays = inputs[order], delays[order]
    if np.any(np.diff(inputs) == 0):
        raise MeasureError("the staircase repeats a level")
    middle = count // 2
    return gain(inputs[:middle + 1], delays[:middle + 1]), gain(inputs[middle:], delays[middle:])


def half_gain_delta_pct(inputs, delays):
    """Upper-half gain less lower-half gain, in percent of their mean.

    Positive when the upper half has the larger gain in magnitude, for
    either polarity. An odd-order bend is symmetric about the middle level
    and leaves the halves equal, so this sees even order only.
    """
    lower, upper = half_gains(inputs, delays)
    mean = (lower + upper) / 2
    if mean == 0:
        raise MeasureError("the staircase has no gain")
    return 100 * (upper - lower) / mean


HARMONICS = range(2, 10)


def harmonic_bins(signal_bin, length):
    """Bins of harmonics 2 to 9, folded into the first Nyquist zone."""
    bins = []
    for order in HARMONICS:
        folded = (order * signal_bin) % length
        bins.append(min(folded, length - folded))
    return bins


def signal_spectrum(samples, signal_bin):
    """Power spectrum of a coherent record with its signal in signal_bin."""
    samples = np.asarray(samples, float)
    length = len(samples)
    if length < 8 or not 0 < signal_bin < length / 2:
        raise MeasureError(f"a record of {length} samples has no bin {signal_bin}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds nan or inf")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if power[signal_bin] == 0:
        raise MeasureError("the record has no signal in its bin")
    return power


def thd_db(samples, signal_bin):
    """THD of a coherent record, harmonics 2 to 9 folded, in dB."""
    power = signal_spectrum(samples, signal_bin)
    harmonics = sum(power[bin] for bin in harmonic_bins(signal_bin, len(samples)))
    return 10 * np.log10(harmonics / power[signal_bin])


def bins_dbc(samples, signal_bin, bins):
    """Power in the given bins of a coherent record against the signal's, in dB.
    A drift of the mean across the record shows in the lowest bins."""
    power = signal_spectrum(samples, signal_bin)
    if not all(0 < bin <= len(samples) // 2 for bin in bins):
        raise MeasureError(f"a record of {len(samples)} samples has no bins {list(bins)}")
    return 10 * np.log10(max(sum(power[bin] for bin in bins), 1e-300) / power[signal_bin])


def larger(first, second):
    """The value of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def settle_cycles(values, reference=None, band=0.01, match=0.03, window=(21, 24)):
    """First cycle (1-based) after which a bootstrap capacitor stays within
    band of its mean over the window cycles.

    Returns len(window end) + 1 (25) when it never settles, and also when its
    settled mean is more than match away from the reference voltage, which
    the same capacitor reaches in a run started from its operating point.
    """
    values = np.asarray(values, float)
    first, last = window
    if len(values) < last or not np.all(np.isfinite(values)):
        raise MeasureError(f"settling needs {last} finite cycles, got {len(values)}")
    never = last + 1
    final = values[first - 1:last].mean()
    if final == 0:
        return never
    if reference is not None and abs(final - reference) > match * abs(reference):
        return never
    inside = np.abs(values[:last] - final) <= band * abs(final)
    for cycle in range(1, last + 1):
        if inside[cycle - 1:].all():
            return cycle
    return never


def power_mw(time, supply_current, volts):
    """Mean supply power over the record, in mW."""
    if len(time) < 2:
        raise MeasureError("a power needs a record")
    mean = np.trapezoid(supply_current, time) / (time[-1] - time[0])
    return abs(mean) * volts * 1e3
