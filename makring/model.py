"""Behavioural model of the Makring chain, with parameters taken from block runs at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from .bench import F_IF, F_LO, IF_PERIOD, TERMINATION, available_rms
from .signals import MeasurementError

SOURCE = 2 * TERMINATION          # differential RF source resistance
ONE_DB = 10 ** (-1 / 20)


def finite(name, value):
    """Fails on a parameter that is missing, nan or infinite, so a garbled input never reaches a figure."""
    if value is None or not np.all(np.isfinite(value)):
        raise MeasurementError(f"model parameter {name} is missing or not finite ({value})")
    return value


def dbm_to_available_peak(power_dbm):
    """Peak differential available source voltage for an available RF power."""
    return available_rms(power_dbm) * math.sqrt(2)


def available_peak_to_dbm(peak):
    return 10 * math.log10((peak / math.sqrt(2)) ** 2 / SOURCE / 1e-3)


# CONVERSION GAIN

@dataclass
class Gain:
    """G = k_ring / (1 + Z_x Y_rest) * A_if, all at the IF.

    k_ring is the IF voltage across XP-XN over the peak available source voltage with the hold
    capacitor C_h as the ring's load, Z_x the source impedance of the ring and C_h seen from the IF
    amplifier, Y_rest the admittance that the IF amplifier adds beside C_h (C_if into the pair's
    gates and R_if), and A_if the amplifier's gain from XP-XN into its load.
    """
    ring_factor: complex
    source_impedance: complex
    rest_admittance: complex
    amplifier_gain: complex
    hold_admittance: complex

    def __post_init__(self):
        for name, value in vars(self).items():
            finite(name, value)

    @property
    def coupling(self):
        return 1 / (1 + self.source_impedance * self.rest_admittance)

    @property
    def front_factor(self):
        """XP-XN over available source voltage with the whole amplifier as the load."""
        return self.ring_factor * self.coupling

    @property
    def ring_resistance(self):
        """The ring's own source resistance once C_h is taken off its output impedance."""
        return (1 / (1 / self.source_impedance - self.hold_admittance)).real

    @property
    def hold_capacitance(self):
        return self.hold_admittance.imag / (2 * math.pi * F_IF)

    @property
    def hold_pole_hz(self):
        return 1 / (2 * math.pi * self.ring_resistance * self.hold_capacitance)

    @property
    def hold_loss_db(self):
        return 20 * math.log10(abs(1 + 1j * F_IF / self.hold_pole_hz))

    @property
    def open_ring_db(self):
        """Conversion factor of the ring alone, C_h's pole taken out."""
        return 20 * math.log10(abs(self.ring_factor)) + self.hold_loss_db

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.front_factor * self.amplifier_gain))


def thevenin(open_voltage, loaded_voltage, test_resistance):
    """Source impedance from the voltages across an open and a resistively loaded output."""
    if abs(loaded_voltage) == 0:
        raise MeasurementError("the loaded ring output is zero")
    return test_resistance * (open_voltage / loaded_voltage - 1)


# COMPRESSION AND INTERMODULATION

@dataclass
class Polynomial:
    """y = a1 x + a2 x^2 + a3 x^3 from XP-XN to the IF output, memoryless."""
    a1: float
    a2: float
    a3: float

    def fundamental(self, amplitude):
        """Output amplitude at the input tone for a sine of the given peak amplitude."""
        return self.a1 * amplitude + 0.75 * self.a3 * amplitude ** 3

    def iip3_amplitude(self):
        """Peak input amplitude per tone where the third-order products meet the fundamentals."""
        if self.a3 == 0 or self.a1 == 0:
            raise MeasurementError("no third-order term: the intercept is at infinity")
        return math.sqrt(4 / 3 * abs(self.a1 / self.a3))

    def p1db_amplitude(self):
        """Peak input amplitude of 1 dB compression, which needs a compressive a3."""
        if self.a3 * self.a1 >= 0:
            raise MeasurementError("the fitted a3 does not compress")
        return math.sqrt(4 / 3 * (1 - ONE_DB) * abs(self.a1 / self.a3))

    def im3_amplitude(self, amplitude):
        """Each third-order product of two equal tones of the given peak amplitude."""
        return 0.75 * abs(self.a3) * amplitude ** 3


def fit_polynomial(amplitudes, fundamentals, second_harmonics, largest_drop_db=1.5):
    """Fits a1 and a3 to the fundamental's describing function, a1 + 0.75 a3 X^2 being linear in X^2,
    and a2 to the second harmonic (a2 X^2 / 2), over the steps up to a gain drop of largest_drop_db.
    """
    amplitudes = np.asarray(finite("amplitudes", amplitudes), dtype=float)
    fundamentals = np.asarray(finite("fundamentals", fundamentals), dtype=float)
    second = np.asarray(finite("second harmonics", second_harmonics), dtype=float)
    if not (len(amplitudes) == len(fundamentals) == len(second)) or len(amplitudes) < 4:
        raise MeasurementError(f"need at least four equal-length steps, got {len(amplitudes)}")
    if np.any(amplitudes <= 0):
        raise MeasurementError("input amplitudes must be positive")
    ratio = fundamentals / amplitudes
    drop = 20 * np.log10(np.abs(ratio / ratio[0]))
    use = drop > -largest_drop_db
    if use.sum() < 3:
        raise MeasurementError("fewer than three steps before the gain drops too far")
    slope, intercept = np.polyfit(amplitudes[use] ** 2, ratio[use], 1)
    a2 = float(np.mean(2 * second[use] / amplitudes[use] ** 2))
    return Polynomial(a1=float(intercept), a2=a2, a3=float(slope / 0.75))


# LO FEEDTHROUGH FROM MISMATCH

@dataclass
class Imbalance:
    """One source of LO imbalance: the LO phasor it puts on each RF node per unit of imbalance
    (from a block run with a known imbalance), and the imbalance's sigma between the two sides."""
    name: str
    per_unit: tuple               # complex volts at RFP and RFN per unit
    sigma: float                  # of the P-side less the N-side


def feedthrough_power(imbalances, systematic=(0, 0)):
    """Expected LO power delivered into both RF terminations. The random sources are independent and
    of zero mean, so they add in power to the systematic phasors, and each node delivers |V|^2 / (2 R)."""
    total = sum(abs(finite("systematic", phasor)) ** 2 for phasor in systematic) / (2 * TERMINATION)
    for item in imbalances:
        finite(item.name, item.sigma)
        for phasor in item.per_unit:
            total += abs(finite(item.name, phasor)) ** 2 * item.sigma ** 2 / (2 * TERMINATION)
    return total


def feedthrough_samples(imbalances, systematic=(0, 0), count=20000, seed=1):
    """LO power into the terminations for random draws of every imbalance, fixed seed."""
    rng = np.random.default_rng(seed)
    draws = {item.name: rng.standard_normal(count) * item.sigma for item in imbalances}
    power = np.zeros(count)
    for node in range(2):
        phasor = systematic[node] + sum(item.per_unit[node] * draws[item.name] for item in imbalances)
        power += np.abs(phasor) ** 2 / (2 * TERMINATION)
    return power


def below_lo_db(power_watts, lo_dbm=0.0):
    return lo_dbm - 10 * math.log10(power_watts / 1e-3)


def expected_worst_of(samples, count, seed=2, trials=2000):
    """Mean of the largest of count draws, over many trials, fixed seed."""
    rng = np.random.default_rng(seed)
    picks = rng.choice(samples, size=(trials, count))
    return float(np.mean(picks.max(axis=1)))


def pelgrom_sigma(coefficient, width, length, units=1):
    """Threshold sigma of one device from the kit's coefficient (V um), over units repeated."""
    area = width * length * 1e12
    return coefficient / math.sqrt(area * units)


def trip_sigma(sigma_n, sigma_p):
    """Trip-point sigma of an inverter whose devices have equal transconductance at the trip point."""
    return math.hypot(sigma_n, sigma_p) / 2


# WAKE-UP

def settling_fit(time, value, start, stop):
    """Time constant, final value and step of an exponential settling over [start, stop].

    The final value is the mean of the last fifth of the window; the time constant comes from a
    straight line through the log of the deviation where it is above 2 % of its largest value.
    """
    time = np.asarray(time)
    value = np.asarray(value)
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 10:
        raise MeasurementError("too few points for a settling fit")
    t, v = time[mask], value[mask]
    final = float(np.mean(v[t >= stop - (stop - start) / 5]))
    deviation = np.abs(v - final)
    largest = deviation.max()
    if largest == 0:
        raise MeasurementError("the node does not move")
    keep = (deviation > 0.02 * largest) & (t <= stop - (stop - start) / 5)
    if keep.sum() < 5:
        raise MeasurementError("the node settles within the first points; no time constant")
    slope, intercept = np.polyfit(t[keep] - start, np.log(deviation[keep]), 1)
    if slope >= 0:
        raise MeasurementError("the node's deviation grows; no settling")
    return -1 / slope, final, math.exp(intercept)


def weighted_time_constant(nodes):
    """Mean of the bias nodes' time constants, each weighted by its step when FAST falls, so that a
    node that hardly moves does not set the recovery however slowly it settles."""
    pairs = [(finite("time constant", tau), abs(finite("step", step))) for tau, step in nodes]
    total = sum(step for _, step in pairs)
    if total == 0:
        raise MeasurementError("no bias node moves when FAST falls")
    return sum(tau * step for tau, step in pairs) / total


def wakeup_time(fast_fall, fast_ratio, time_constant, window=IF_PERIOD, step=1e-11):
    """Time from release until a sliding one-IF-period window reads the gain within 1 dB of final.

    The IF amplitude is fast_ratio of final while FAST is high, and recovers from there with the
    bias nodes' time constant once FAST falls at fast_fall (after release).
    """
    for name, value in (("fast_fall", fast_fall), ("fast_ratio", fast_ratio), ("time_constant", time_constant)):
        finite(name, value)
    if not 0 <= fast_ratio < ONE_DB:
        raise MeasurementError(f"the IF amplitude with FAST high is {fast_ratio:.3f} of final")
    ends = np.arange(0, 4 * window, step)          # window ends, from FAST's fall
    starts = ends - window
    during_fast = np.clip(-starts, 0, window)
    first = np.clip(starts, 0, None)
    recovered = (ends - first) - (1 - fast_ratio) * time_constant * (
        np.exp(-first / time_constant) - np.exp(-ends / time_constant))
    mean = (fast_ratio * during_fast + recovered) / window
    reached = np.nonzero(mean >= ONE_DB)[0]
    if len(reached) == 0:
        raise MeasurementError("the window never reaches 1 dB of final")
    return float(fast_fall + ends[reached[0]])
