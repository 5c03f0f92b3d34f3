"""I/Q balance, LO pulse handovers and divider figures of the mixer's I/Q mode."""

import math

import numpy as np

from .signals import MeasurementError, fitted_tone


def _waveforms(time, *values):
    """The time axis and waveforms as float arrays, once they are known to be whole and of one length."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("the time axis holds fewer than two points")
    arrays = [np.asarray(value, dtype=float) for value in values]
    for array in [time] + arrays:
        if array.shape != time.shape:
            raise MeasurementError(f"a waveform holds {array.size} points against {time.size} time points")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("a waveform holds NaN or infinite points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis runs backwards")
    return time, arrays


def _window(time, start, stop):
    """Slice of the samples in [start, stop], a window that must lie inside the data."""
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasurementError(f"window {start} to {stop} s is not a time span")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the data "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return slice(np.searchsorted(time, start, "left"), np.searchsorted(time, stop, "right"))


def _floor(floor):
    if not (math.isfinite(floor) and floor > 0):
        raise MeasurementError(f"floor {floor} is not a positive voltage")


def _crossings(time, value, rising):
    """Interpolated times where a waveform passes through zero in one direction."""
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _nearest(times, target):
    if len(times) == 0:
        return None
    return times[np.argmin(np.abs(times - target))]


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection of an I/Q pair from its amplitude ratio Q/I and its phase error from 90 degrees, in dB.

    A perfect pair gives math.inf and a perfectly inverted one -math.inf, so a caller that
    prints the figure caps it there.
    """
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"amplitude ratio {ratio} is not a positive number")
    if not math.isfinite(phase_error_deg):
        raise MeasurementError(f"phase error {phase_error_deg} is not a number")

    # 1 +- 2g cos(phi) + g^2 written with sin^2(phi/2), so that a near-perfect pair keeps its digits
    spread = 4 * ratio * math.sin(math.radians(phase_error_deg) / 2) ** 2
    wanted = (1 + ratio) ** 2 - spread
    image = (1 - ratio) ** 2 + spread
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 10 * math.log10(wanted / image)


def quadrature(time, i_out, q_out, frequency, start, duration, floor):
    """Amplitude and phase balance of an I/Q pair at one frequency, and the image rejection they give.

    The phase is that of Q relative to I, wrapped to (-180, 180] degrees and positive when Q
    leads, so I = cos(wt) with Q = cos(wt + 90 deg) gives +90. Each tone is fitted beside a
    quadratic drift, so an output still settling after wake-up does not read as imbalance.
    Either output below the floor fails.
    """
    time, (i_out, q_out) = _waveforms(time, i_out, q_out)
    _floor(floor)
    _window(time, start, start + duration)

    i_peak = fitted_tone(time, i_out, frequency, start, duration, drift_order=2)
    q_peak = fitted_tone(time, q_out, frequency, start, duration, drift_order=2)
    for name, peak in (("I", i_peak), ("Q", q_peak)):
        if abs(peak) < floor:
            raise MeasurementError(f"the {name} output carries {abs(peak) * 1e3:.3g} mV peak, "
                                   f"below the {floor * 1e3:.3g} mV floor")

    ratio = abs(q_peak) / abs(i_peak)
    phase = math.degrees(np.angle(q_peak * np.conj(i_peak)))
    if phase <= -180:
        phase += 360
    return {"i_peak": float(abs(i_peak)),
            "q_peak": float(abs(q_peak)),
            "ratio": float(ratio),
            "ratio_db": 20 * math.log10(ratio),
            "phase_deg": phase,
            "phase_error_deg": phase - 90,
            "image_rejection_db": image_rejection_db(ratio, phase - 90)}


def pulse_crossings(time, pulses, reference, start, stop, least=4):
    """Crossing margin below VB and dead time at the handovers of four LO pulses given in firing order.

    A handover is a fall of pulse k through the midpoint of its own swing with a rise of pulse
    k + 1 (the first after the fourth) through its own midpoint within an eighth of a period of
    it, the period being the median spacing of the falls. All four handovers must be found, which
    fails pulses out of firing order, since theirs meet a quarter or half a period apart. Handovers
    within an eighth of a period of the window's ends are left out.
    """
    if len(pulses) != 4:
        raise MeasurementError(f"{len(pulses)} pulse waveforms given, not four")
    if np.ndim(reference) == 0:
        reference = np.full(np.shape(time), float(reference))
    time, waves = _waveforms(time, *pulses, reference)
    window = _window(time, start, stop)
    time = time[window]
    reference = waves[4][window]
    pulses = [wave[window] for wave in waves[:4]]

    # levels and pulse edges
    swings = [np.ptp(pulse) for pulse in pulses]
    for k, swing in enumerate(swings):
        # a stuck pulse fails here, since its midpoint would sit in the noise and cross at random
        if swing < 0.5 * max(swings):
            raise MeasurementError(f"pulse {k + 1} swings {swing * 1e3:.3g} mV against "
                                   f"{max(swings) * 1e3:.3g} mV for the largest")
    middles = [(pulse.max() + pulse.min()) / 2 for pulse in pulses]
    falls = [_crossings(time, pulse - middle, rising=False) for pulse, middle in zip(pulses, middles)]
    rises = [_crossings(time, pulse - middle, rising=True) for pulse, middle in zip(pulses, middles)]
    spacings = np.concatenate([np.diff(fall) for fall in falls])
    if len(spacings) == 0:
        raise MeasurementError("no pulse falls twice inside the window")
    reach = np.median(spacings) / 8

    # handovers
    margins, dead_times, found = [], [], [0] * 4
    for k in range(4):
        following = (k + 1) % 4
        for fall in falls[k]:
            rise = _nearest(rises[following], fall)
            if rise is None or abs(rise - fall) > reach:
                continue
            centre = (fall + rise) / 2
            if centre - reach < time[0] or centre + reach > time[-1]:
                continue
            span = slice(np.searchsorted(time, centre - reach), np.searchsorted(time, centre + reach, "right"))
            near = time[span]
            crossing = _nearest(_crossings(near, pulses[k][span] - pulses[following][span], rising=False), centre)
            off = _nearest(_crossings(near, pulses[k][span] - reference[span], rising=False), centre)
            on = _nearest(_crossings(near, pulses[following][span] - reference[span], rising=True), centre)
            if crossing is None or off is None or on is None:
                raise MeasurementError(f"pulses {k + 1} and {following + 1} do not both pass VB and each "
                                       f"other at the handover near {centre * 1e12:.1f} ps")
            voltage = np.interp(crossing, time, pulses[k])
            margins.append(np.interp(crossing, time, reference) - voltage)
            dead_times.append(on - off)
            found[k] += 1

    missing = [f"{k + 1} to {(k + 1) % 4 + 1}" for k in range(4) if found[k] == 0]
    if missing:
        raise MeasurementError(f"no handover from pulse {', '.join(missing)}, so the pulses are out "
                               f"of firing order or do not fire in the window")
    if sum(found) < least:
        raise MeasurementError(f"{sum(found)} handovers found, fewer than {least}")
    return {"crossing_margin_mv": float(min(margins)) * 1e3,
            "handovers": sum(found),
            "dead_time_ps": float(min(dead_times)) * 1e12}


def _rate(time, value, name):
    """Frequency from the rising crossings of a waveform's mean, between its first and last crossing."""
    crossings = _crossings(time, value - np.mean(value), rising=True)
    if len(crossings) < 3:
        raise MeasurementError(f"the {name} rises through its mean {len(crossings)} times in the window, "
                               f"fewer than three")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def division_ratio(time, clock, output, start, stop, floor):
    """Clock cycles per output cycle over a window, with the output's frequency and peak-to-peak swing.

    Both waveforms are timed by rising crossings of their own mean. An output that swings less
    than the floor gives None for the ratio and the frequency, so that a stalled divider gives
    no ratio, while a clock below the floor fails.
    """
    time, (clock, output) = _waveforms(time, clock, output)
    _floor(floor)
    window = _window(time, start, stop)
    time, clock, output = time[window], clock[window], output[window]

    clock_swing = np.ptp(clock)
    if clock_swing < floor:
        raise MeasurementError(f"the clock swings {clock_swing * 1e3:.3g} mV, below the {floor * 1e3:.3g} mV floor")
    swing = float(np.ptp(output))
    if swing < floor:
        return {"ratio": None, "output_hz": None, "output_swing_v": swing}

    clock_hz = _rate(time, clock, "clock")
    output_hz = _rate(time, output, "output")
    return {"ratio": float(clock_hz / output_hz), "output_hz": float(output_hz), "output_swing_v": swing}


def divided_range(frequencies, divides, nominal):
    """Lowest and highest frequency of the unbroken run of dividing frequencies that holds the nominal one."""
    if len(frequencies) != len(divides):
        raise MeasurementError(f"{len(frequencies)} frequencies against {len(divides)} divide results")
    if any(not isinstance(divide, (bool, np.bool_)) for divide in divides):
        raise MeasurementError("a frequency has no divide result")
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)) or not math.isfinite(nominal):
        raise MeasurementError("a frequency is not a number")

    order = np.argsort(frequencies)
    frequencies = frequencies[order]
    passing = np.asarray(divides, dtype=bool)[order]
    if np.any(np.diff(frequencies) == 0):
        raise MeasurementError("a frequency is listed twice")
    matches = np.nonzero(np.isclose(frequencies, nominal, rtol=1e-9, atol=0))[0]
    if len(matches) == 0:
        raise MeasurementError(f"the nominal {nominal / 1e9:.6g} GHz is not among the frequencies")
    if not passing[matches[0]]:
        raise MeasurementError(f"the divider fails at the nominal {nominal / 1e9:.6g} GHz")

    low = high = matches[0]
    while low > 0 and passing[low - 1]:
        low -= 1
    while high < len(passing) - 1 and passing[high + 1]:
        high += 1
    return float(frequencies[low]), float(frequencies[high])
