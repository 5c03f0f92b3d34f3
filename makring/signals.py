"""Tone extraction, IF frequency, compression and wake-up measurements."""

import numpy as np
from scipy.optimize import least_squares


class MeasurementError(ValueError):
    pass


def uniform(time, value, start, stop, step):
    """Resample a waveform with uneven time steps onto a uniform grid over [start, stop)."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the data "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def whole_periods(frequency, duration):
    """Fails unless a window of this duration holds a whole number (one or more) of periods."""
    cycles = duration * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasurementError(f"a {duration * 1e9:.4g} ns window holds {cycles:.4f} periods "
                               f"of {frequency / 1e6:.6g} MHz, not a whole number")


def tone(time, value, frequency, start, duration, step=1e-12):
    """Complex peak amplitude of one tone over a window that holds whole periods of it.

    The phase is that of a cosine at the given frequency with zero phase at t = 0.
    """
    whole_periods(frequency, duration)
    stop = start + duration
    grid, samples = uniform(time, value, start, stop, step)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.mean(samples * phasor)


def _spectral_peak(grid, samples, step, highest):
    """Frequency of the largest spectral line below highest, from a zero-padded FFT."""
    centred = (samples - np.polyval(np.polyfit(grid - grid[0], samples, 1), grid - grid[0]))
    centred = centred * np.hanning(len(samples))
    size = 16 * (1 << int(np.ceil(np.log2(len(samples)))))
    spectrum = np.abs(np.fft.rfft(centred, size))
    rates = np.fft.rfftfreq(size, step)
    usable = np.nonzero((rates > 0) & (rates < highest))[0]
    index = usable[np.argmax(spectrum[usable])]
    if 0 < index < len(spectrum) - 1:
        left, middle, right = np.log(spectrum[index - 1:index + 2] + 1e-300)
        shift = 0.5 * (left - right) / (left - 2 * middle + right)
    else:
        shift = 0.0
    return (index + shift) * (rates[1] - rates[0])


def frequency(time, value, start, stop, floor, step=20e-12, highest=500e6):
    """Frequency of the dominant tone below highest by a sine fit with free frequency.

    Returns None when the fitted amplitude is below the floor, so that a dead
    output gives no frequency at all. The window must hold at least three periods.
    """
    grid, samples = uniform(time, value, start, stop, step)
    guess = _spectral_peak(grid, samples, step, highest)
    if (stop - start) * guess < 3:
        raise MeasurementError("the window holds fewer than three periods of the tone")

    # a slow drift of the output's offset is fitted along with the tone
    elapsed = grid - start

    def residual(parameters):
        rate, cosine, sine, offset, slope = parameters
        phase = 2 * np.pi * rate * 1e6 * elapsed
        return cosine * np.cos(phase) + sine * np.sin(phase) + offset + slope * elapsed * 1e6 - samples

    scale = np.std(samples) * np.sqrt(2)
    fit = least_squares(residual, [guess / 1e6, scale, 0.0, np.mean(samples), 0.0], method="lm")
    if not fit.success:
        raise MeasurementError(f"sine fit failed: {fit.message}")
    rate, cosine, sine, _, _ = fit.x
    if np.hypot(cosine, sine) < floor:
        return None
    return rate * 1e6


def compression_point(input_dbm, gain_db, drop_db=1.0, reference_points=2):
    """Input power at which the gain falls drop_db below its small-signal value.

    The small-signal gain is the mean of the lowest-power points. Returns None when
    the sweep ends before the gain has dropped that far.
    """
    order = np.argsort(input_dbm)
    power = np.asarray(input_dbm, dtype=float)[order]
    gain = np.asarray(gain_db, dtype=float)[order]
    if len(power) < reference_points + 2:
        raise MeasurementError("too few sweep points")
    small_signal = np.mean(gain[:reference_points])
    target = small_signal - drop_db
    below = np.nonzero(gain < target)[0]
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        raise MeasurementError("the sweep starts in compression")
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return power[index - 1] + fraction * (power[index] - power[index - 1])


def fitted_tone(time, value, frequency, start, duration, drift_order=1, step=1e-12):
    """Complex peak amplitude of a tone fitted by least squares beside a polynomial drift.

    The phase follows tone(). A settling offset at the output is then not read as
    part of the tone; drift_order 2 also takes the curvature of an exponential
    settling over the window.
    """
    whole_periods(frequency, duration)
    grid, samples = uniform(time, value, start, start + duration, step)
    elapsed = (grid - start) / duration - 0.5
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase)] + [elapsed ** power for power in range(drift_order + 1)])
    solution = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return complex(solution[0], -solution[1])


def fitted_amplitude(time, value, frequency, start, duration, step=1e-12):
    """Peak amplitude of a tone fitted with an offset and a linear drift."""
    return abs(fitted_tone(time, value, frequency, start, duration, step=step))


def sliding_amplitude(time, value, frequency, start, stop, hop, periods=1):
    """Fitted tone amplitude over a window of whole periods sliding by hop, reported at each window's end."""
    window = periods / frequency
    ends = np.arange(start + window, stop + 1e-15, hop)
    amplitudes = np.array([fitted_amplitude(time, value, frequency, end - window, window) for end in ends])
    return ends, amplitudes


def settling_time(ends, gain_db, final_db, tolerance_db=1.0):
    """First window end after which every later gain stays within tolerance of the final gain.

    Returns None when the last window is still outside the tolerance.
    """
    outside = np.nonzero(np.abs(np.asarray(gain_db) - final_db) > tolerance_db)[0]
    if len(outside) == 0:
        return ends[0]
    if outside[-1] == len(ends) - 1:
        return None
    return ends[outside[-1] + 1]


def steady_value(values, tolerance):
    """Last value of a sequence once consecutive values agree within tolerance, else None."""
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        return None
    if np.all(np.abs(np.diff(values[-3:])) <= tolerance):
        return float(values[-1])
    return None
