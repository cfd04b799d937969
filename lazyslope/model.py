# ----------------------------------------------------------------------
# model.py   converter model of errors and noise
# ----------------------------------------------------------------------
"""Each half holds V0 = held(u) at X after charge sharing, where u is its
input at S1's sampling instant, and then ramps with dV/dt = I(V, t) / Ceq(V)
to the reference level Vref, where the sensing chain adds a delay that
follows the state of the ramp there:

    t(u) = T(u) + chain(T(u)),  Q(T) = integral from V0 + tail(T) to Vref of Ceq(V) dV

Q(T) is the charge that the source has delivered by the time T since
release, and tail(T) is what is left of charge sharing on X at that time
(about 2 mV at typ when a mid-scale input reaches Vref).

The chain's delay is taken against the time T at Vref rather than the slope
I / Ceq there. Both fall with the input, but the slope stops changing at the
largest inputs while the delay does not, so a curve against the slope is
too steep there to be read.

The P half takes u = 0.6 V + vin / 2 and the N half 0.6 V - vin / 2, and
dt = t(OUTN) - t(OUTP)."""
from dataclasses import dataclass, field, replace

import numpy as np

from . import measure

COMMON_MODE = 0.6
BOLTZMANN = 1.380649e-23
POINTS = 257
RECORD = 64
SIGNAL_BIN = 31
NOISE_RECORD = 4096
NOISE_BIN = 1985
SEED = 1
SECANT = 10e-3
TAIL_PASSES = 6


class ModelError(Exception):
    """A block curve that is missing or cannot be used, so the model has no figure."""


# ----------------------------------------------------------------------
# block curves
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Curve:
    """y against increasing x, linear between points and beyond the ends."""

    name: str
    x: np.ndarray
    y: np.ndarray

    @classmethod
    def checked(cls, name, x, y, positive=False):
        try:
            x, y = np.asarray(x, float), np.asarray(y, float)
        except (TypeError, ValueError):
            raise ModelError(f"{name}: not a numeric curve") from None
        if x.ndim != 1 or x.shape != y.shape:
            raise ModelError(f"{name}: {x.size} abscissae against {y.size} values")
        if x.size < 2:
            raise ModelError(f"{name}: a curve needs two or more points, got {x.size}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"{name}: holds nan or inf")
        if np.any(np.diff(x) <= 0):
            raise ModelError(f"{name}: abscissae do not increase")
        if positive and np.any(y <= 0):
            raise ModelError(f"{name}: values must be positive")
        return cls(name, x, y)

    def __call__(self, at):
        at = np.asarray(at, float)
        inside = np.interp(at, self.x, self.y)
        low = self.y[0] + (at - self.x[0]) * (self.y[1] - self.y[0]) / (self.x[1] - self.x[0])
        high = self.y[-1] + (at - self.x[-1]) * (self.y[-1] - self.y[-2]) / (self.x[-1] - self.x[-2])
        return np.where(at < self.x[0], low, np.where(at > self.x[-1], high, inside))

    def line(self):
        """Least-squares straight line through the curve."""
        slope, offset = np.polyfit(self.x, self.y, 1)
        return Curve(self.name, self.x, slope * self.x + offset)

    def flat(self, value=None):
        return Curve(self.name, self.x, np.full_like(self.y, np.mean(self.y) if value is None else value))

    def smooth(self):
        return Spline.through(self)


@dataclass(frozen=True)
class Spline(Curve):
    """Natural cubic spline through the points of a curve, straight beyond its ends."""

    bend: np.ndarray = None

    @classmethod
    def through(cls, curve):
        x, y = curve.x, curve.y
        if x.size < 3:
            return cls(curve.name, x, y, np.zeros_like(y))
        width = np.diff(x)
        slopes = np.diff(y) / width
        matrix = np.zeros((x.size, x.size))
        right = np.zeros(x.size)
        matrix[0, 0] = matrix[-1, -1] = 1.0
        for index in range(1, x.size - 1):
            matrix[index, index - 1:index + 2] = [width[index - 1], 2 * (width[index - 1] + width[index]), width[index]]
            right[index] = 6 * (slopes[index] - slopes[index - 1])
        return cls(curve.name, x, y, np.linalg.solve(matrix, right))

    def __call__(self, at):
        at = np.asarray(at, float)
        x, y, bend = self.x, self.y, self.bend
        index = np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2)
        width = x[index + 1] - x[index]
        offset = np.clip(at, x[0], x[-1]) - x[index]
        slope = (y[index + 1] - y[index]) / width - width * (2 * bend[index] + bend[index + 1]) / 6
        inside = (y[index] + slope * offset + bend[index] / 2 * offset ** 2
                  + (bend[index + 1] - bend[index]) / (6 * width) * offset ** 3)
        first = (y[1] - y[0]) / (x[1] - x[0]) - (x[1] - x[0]) * (2 * bend[0] + bend[1]) / 6
        last = (y[-1] - y[-2]) / (x[-1] - x[-2]) + (x[-1] - x[-2]) * (bend[-2] + 2 * bend[-1]) / 6
        return np.where(at < x[0], y[0] + first * (at - x[0]),
                        np.where(at > x[-1], y[-1] + last * (at - x[-1]), inside))


@dataclass(frozen=True)
class Family:
    """Curves, one for each input level u. Between levels the curves are
    mixed linearly, and beyond the first and last level the nearest curve
    holds. Within a curve the value is held flat beyond its ends."""

    name: str
    levels: np.ndarray
    curves: tuple

    @classmethod
    def checked(cls, name, levels, curves):
        levels = np.asarray(levels, float)
        if len(curves) == 0 or len(curves) != levels.size:
            raise ModelError(f"{name}: {levels.size} input levels against {len(curves)} curves")
        if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
            raise ModelError(f"{name}: input levels must be finite and increasing")
        for curve in curves:
            if not isinstance(curve, Curve):
                raise ModelError(f"{name}: member {curve!r} is not a curve")
        return cls(name, levels, tuple(curves))

    def mix(self, values, level):
        """Mix values (one row for each curve, then samples, then points) by each sample's level."""
        level = np.atleast_1d(np.asarray(level, float))
        place = np.interp(level, self.levels, np.arange(self.levels.size))
        lower = np.floor(place).astype(int)
        upper = np.minimum(lower + 1, self.levels.size - 1)
        weight = place - lower
        rows = np.arange(level.size)
        if values.ndim == 3:
            weight = weight[:, None]
        return (1 - weight) * values[lower, rows] + weight * values[upper, rows]

    def __call__(self, at, level):
        """Values at the points at (one row for each sample) for each sample's level."""
        at = np.atleast_2d(at)
        return self.mix(np.stack([np.interp(at, curve.x, curve.y) for curve in self.curves]), level)

    def integral(self, low, high, level):
        """Integral of each sample's mixed curve from low to high."""
        low, high = np.broadcast_arrays(np.atleast_1d(np.asarray(low, float)), np.atleast_1d(np.asarray(high, float)))
        return self.mix(np.stack([area(curve, high) - area(curve, low) for curve in self.curves]), level)

    def inverse(self, values, level):
        """Abscissa at which each sample's mixed curve reaches its value."""
        values = np.atleast_1d(np.asarray(values, float))
        for curve in self.curves:
            if np.any(np.diff(curve.y) <= 0):
                raise ModelError(f"{self.name}: curve {curve.name} does not increase, so it has no inverse")
        return self.mix(np.stack([np.interp(values, curve.y, curve.x) for curve in self.curves]), level)

    def flat(self, value):
        return Family(self.name, self.levels, tuple(curve.flat(value) for curve in self.curves))

    def mean_over(self, low, high):
        points = np.linspace(low, high, POINTS)
        return float(np.mean([np.mean(np.interp(points, curve.x, curve.y)) for curve in self.curves]))


def area(curve, at):
    """Integral of a curve held flat beyond its ends, from its first point to at."""
    x, y = curve.x, curve.y
    steps = np.concatenate([[0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(x))])
    index = np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2)
    offset = np.clip(at, x[0], x[-1]) - x[index]
    inside = steps[index] + y[index] * offset + (y[index + 1] - y[index]) / (2 * (x[index + 1] - x[index])) * offset ** 2
    return inside + y[0] * np.minimum(at - x[0], 0.0) + y[-1] * np.maximum(at - x[-1], 0.0)


# ----------------------------------------------------------------------
# one half
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Half:
    """One half-channel.

    held     V0 against the input u, DC, with the source off
    ceq      Ceq against V at X, one curve for each input level
    charge   charge that the source has delivered into X against the time
             since release, one curve for each input level
    chain    delay from Vref at X to the output edge, against the time from
             release to Vref, which sets both the slope at Vref and how far
             the source has run
    delay    (tau1, tau2) of S1's input-dependent sampling instant,
             tau = tau1 (u - 0.6 V) + tau2 (u - 0.6 V)^2
    tail     X less its held value with the source off, against the time
             since release, one curve for each input level

    The ramp is solved in charge, because the source starts at release
    while charge sharing is still settling, and the two add on X. The
    crossing comes when the source has delivered the integral of Ceq(V)
    from where charge sharing has taken X by then, V0 + tail(T), to Vref.
    T is found by a fixed number of passes, starting from no tail. With
    I(V, t) the derivative of the charge, and no tail, that is the
    integral of Ceq / I over V along the ramp."""

    name: str
    held: Curve
    ceq: Family
    charge: Family
    chain: Curve
    vref: float
    delay: tuple = (0.0, 0.0)
    tail: Family = None

    def needed(self, inputs, starts, level=None):
        """Charge from V0 to level (Vref unless given) through Ceq(V)."""
        level = self.vref if level is None else level
        if np.any(starts >= self.vref):
            raise ModelError(f"{self.name}: a held value of {starts.max():.3f} V is at or above Vref {self.vref:.3f} V")
        return self.ceq.integral(starts, level, inputs)

    def ramp_time(self, inputs, starts, level=None):
        times = self.charge.inverse(self.needed(inputs, starts, level), inputs)
        if self.tail is None:
            return times
        for _ in range(TAIL_PASSES):
            sharing = starts + self.tail(times[:, None], inputs)[:, 0]
            times = self.charge.inverse(self.needed(inputs, sharing, level), inputs)
        return times

    def slope(self, inputs, starts):
        """Slope at Vref, as a secant over SECANT on either side."""
        later = self.ramp_time(inputs, starts, self.vref + SECANT)
        earlier = self.ramp_time(inputs, starts, self.vref - SECANT)
        if np.any(later <= earlier):
            raise ModelError(f"{self.name}: the ramp does not rise through Vref")
        return 2 * SECANT / (later - earlier)

    def crossing(self, inputs, starts=None):
        """Time from release to the output edge, for inputs u at the
        sampling instant and their held values (static ones if not given)."""
        inputs = np.atleast_1d(np.asarray(inputs, float))
        starts = self.held(inputs) if starts is None else np.atleast_1d(np.asarray(starts, float))
        times = self.ramp_time(inputs, starts)
        return times + self.chain(times)

    def sampled(self, sine, times):
        """Inputs at the sampling instants, moved by the input-dependent
        part of S1's instant (fixed-point on the instant, three passes)."""
        tau1, tau2 = self.delay
        inputs = sine(times)
        for _ in range(3):
            offset = inputs - COMMON_MODE
            inputs = sine(times + tau1 * offset + tau2 * offset ** 2)
        return inputs


# ----------------------------------------------------------------------
# converter
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    """Time noise of dt, each term in s rms and uncorrelated with the
    others. Every term but the sampled kT/C ones is an estimate from .noise."""

    terms: dict = field(default_factory=dict)

    def dt_rms(self):
        return float(np.sqrt(sum(value ** 2 for value in self.terms.values())))


@dataclass(frozen=True)
class Converter:
    positive: Half
    negative: Half
    noise: Noise = field(default_factory=Noise)

    def static_dt(self, vin):
        vin = np.atleast_1d(np.asarray(vin, float))
        return self.negative.crossing(COMMON_MODE - vin / 2) - self.positive.crossing(COMMON_MODE + vin / 2)

    def sine_dt(self, amplitude, frequency, times, seed=None):
        """dt of a sine of differential peak amplitude sampled at times
        (S1's instant taken as zero), with the noise added when seeded."""
        omega = 2 * np.pi * frequency
        positive = self.positive.sampled(lambda at: COMMON_MODE + amplitude / 2 * np.sin(omega * at), times)
        negative = self.negative.sampled(lambda at: COMMON_MODE - amplitude / 2 * np.sin(omega * at), times)
        dt = self.negative.crossing(negative) - self.positive.crossing(positive)
        if seed is not None:
            dt = dt + np.random.default_rng(seed).normal(0.0, self.noise.dt_rms(), dt.size)
        return dt

    def record_dt(self, inputs_p, held_p, inputs_n, held_n):
        """dt of a record whose held values were measured, sample by sample."""
        return self.negative.crossing(inputs_n, held_n) - self.positive.crossing(inputs_p, held_p)


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

def thd_db(samples):
    return measure.thd_db(samples, SIGNAL_BIN)


def sndr_db(samples, signal_bin):
    """Signal against every other bin but DC, coherent record."""
    samples = np.asarray(samples, float)
    if not np.all(np.isfinite(samples)):
        raise ModelError("the record holds nan or inf")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0:
        raise ModelError("the record has nothing but its signal")
    return 10 * np.log10(power[signal_bin] / rest)


def sndr(converter, amplitude, rate, signal_bin=NOISE_BIN, length=NOISE_RECORD, seed=SEED):
    times = np.arange(length) / rate
    dt = converter.sine_dt(amplitude, signal_bin / length * rate, times, seed=seed)
    return sndr_db(dt, signal_bin)


def linearity(converter, span, levels=1024):
    """INL and DNL in LSB of a staircase across the range, end points as reference."""
    vin = np.linspace(-span / 2, span / 2, levels)
    dt = converter.static_dt(vin)
    lsb = (dt[-1] - dt[0]) / (levels - 1)
    if lsb == 0:
        raise ModelError("the staircase has no span")
    inl = (dt - dt[0]) / lsb - np.arange(levels)
    dnl = np.concatenate([[0.0], np.diff(dt) / lsb - 1])
    return vin, dt, inl, dnl


# ----------------------------------------------------------------------
# S1 as an input-dependent sampling instant
# ----------------------------------------------------------------------

def fit_instant(held, measured, sign, amplitude, omega, times, iterations=40):
    """(tau0, tau1, tau2) such that held(u(t + tau)) matches the measured
    held values, u(t) = 0.6 V + sign amplitude / 2 sin(omega t). Gauss-Newton
    with a numerical Jacobian, a fixed number of passes."""
    measured = np.asarray(measured, float)

    def predicted(parameters):
        tau0, tau1, tau2 = parameters
        offset = sign * amplitude / 2 * np.sin(omega * (times + tau0))
        return held(COMMON_MODE + sign * amplitude / 2 * np.sin(omega * (times + tau0 + tau1 * offset + tau2 * offset ** 2)))

    parameters = np.zeros(3)
    scale = np.array([1e-12, 1e-12, 1e-12])
    for _ in range(iterations):
        residual = measured - predicted(parameters)
        jacobian = np.stack([(predicted(parameters + scale * np.eye(3)[index]) - predicted(parameters)) / scale[index]
                             for index in range(3)], axis=1)
        move, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        parameters = parameters + move
        if np.all(np.abs(move) < 1e-17):
            break
    return parameters, float(np.sqrt(np.mean((measured - predicted(parameters)) ** 2)))


# ----------------------------------------------------------------------
# terms made ideal
# ----------------------------------------------------------------------

TERMS = ("s1", "alpha", "ceq", "current", "chain")


def ideal(half, term, low, dynamic=None):
    """The half with one term made ideal, and its dynamic held residuals.
    low is the lowest held value, where the ramp curves are averaged from."""
    if term == "s1":
        return replace(half, delay=(0.0, 0.0)), None if dynamic is None else np.zeros_like(dynamic)
    if term == "alpha":
        return replace(half, held=half.held.line()), dynamic
    if term == "ceq":
        return replace(half, ceq=half.ceq.flat(half.ceq.mean_over(low, half.vref))), dynamic
    if term == "current":
        return replace(half, charge=steady(half.charge)), dynamic
    if term == "chain":
        middle = np.array([COMMON_MODE])
        time = half.ramp_time(middle, half.held(middle))
        return replace(half, chain=half.chain.flat(float(half.chain(time)[0]))), dynamic
    raise ModelError(f"no term {term}")


def steady(charge):
    """The charge family of one constant current, the mean over every curve."""
    current = np.mean([(curve.y[-1] - curve.y[0]) / (curve.x[-1] - curve.x[0]) for curve in charge.curves])
    return Family(charge.name, charge.levels, tuple(Curve(curve.name, 2 * curve.x, 2 * current * curve.x)
                                                    for curve in charge.curves))
