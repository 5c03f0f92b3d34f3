"""Figures of the I/Q testbenches, computed from the raw files that the decks write."""

import math
import sys

import numpy as np

from . import bench, iq
from .bench import (F_IF, F_LO, IF_FLOOR, IF_PERIOD, RF_DBM, TERMINATION, available_dbm, conversion_gain_db,
                    falling_edge, gain_track, load, rising_edge, steps, vector, window_mean)
from .signals import (MeasurementError, compression_point, fitted_tone, frequency, settling_time, steady_value,
                      tone)

F_LO2 = 2 * F_LO                   # the I/Q mode's LO pins
LO2_AVAILABLE_DBM = 0.0            # both sides together
DIVIDER_FREQUENCIES = (3.5e9, 4.0e9, 4.74e9, 6.0e9, 6.5e9)
DIVIDER_FLOOR = 0.1                # V peak to peak, differential
REJECTION_CAP_DB = 100.0           # printed in place of a perfect pair's infinite rejection
GATES = ("gate_ip", "gate_qp", "gate_in", "gate_qn")


def printable(rejection):
    return min(rejection, REJECTION_CAP_DB)


def balance(time, if_i, if_q, start, duration, power_dbm):
    """Gain of each path, their phase and the image rejection over one window of whole IF periods."""
    pair = iq.quadrature(time, if_i, if_q, F_IF, start, duration, IF_FLOOR)
    gain_i = conversion_gain_db(pair["i_peak"], power_dbm)
    gain_q = conversion_gain_db(pair["q_peak"], power_dbm)
    return {"gain_i_db": gain_i, "gain_q_db": gain_q, "gain_db": min(gain_i, gain_q),
            "phase_deg": pair["phase_deg"], "ratio_db": pair["ratio_db"],
            "image_rejection_db": printable(pair["image_rejection_db"])}


def path_frequencies(time, if_i, if_q):
    """IF frequency of each path from a free-frequency fit over the last four IF periods."""
    stop = time[-1]
    figures = {}
    for name, output in (("if_i_mhz", if_i), ("if_q_mhz", if_q)):
        rate = frequency(time, output, stop - 4 * IF_PERIOD, stop, IF_FLOOR)
        if rate is not None:
            figures[name] = rate / 1e6
    return figures


def path_wakeup(time, output, release, final):
    ends, gains = gain_track(time, output, release, time[-1])
    settled = settling_time(ends, gains, final)
    if settled is None:
        raise MeasurementError("a path is not within 1 dB of its final gain by the end of the run")
    return (settled - release) * 1e9


def chain(folder, vdd):
    """Conversion, quadrature and wake-up of both paths after PD release, and the supply power."""
    data = load(folder, "iq_chain.raw")
    time = vector(data, "time")
    if_i, if_q = vector(data, "if_i"), vector(data, "if_q")
    stop = time[-1]

    figures = balance(time, if_i, if_q, stop - 2 * IF_PERIOD, 2 * IF_PERIOD, RF_DBM)
    figures.update(path_frequencies(time, if_i, if_q))
    figures["power_mw"] = vdd * window_mean(time, vector(data, "supply_current"), stop - 2 * IF_PERIOD, stop) * 1e3

    # The final gain is the end of the run, once fits over two IF periods, ending half a period
    # apart, agree. One-period fits wobble by about 0.05 dB at ss_cold over two IF periods.
    release = falling_edge(time, vector(data, "pd_level"), vdd / 2)
    fall = falling_edge(time, vector(data, "fast_level"), vdd / 2, after=release or 0.0)
    if release is None or fall is None:
        raise MeasurementError("PD release or FAST fall not found")
    wakeups = []
    for output in (if_i, if_q):
        gains = [conversion_gain_db(fitted_tone(time, output, F_IF, end - 2 * IF_PERIOD, 2 * IF_PERIOD), RF_DBM)
                 for end in (stop - IF_PERIOD, stop - IF_PERIOD / 2, stop)]
        final = steady_value(gains, 0.05)
        if final is None:
            raise MeasurementError("a path's gain still moves over the last IF periods")
        wakeups.append(path_wakeup(time, output, release, final))
    figures["wakeup_ns"] = max(wakeups)
    figures["fast_fall_ns"] = (fall - release) * 1e9
    return figures


def compress(folder, vdd):
    """P1dB of each path from the RF power steps, and the quadrature at the first, -40 dBm step."""
    data = load(folder, "iq_compress.raw")
    time = vector(data, "time")
    if_i, if_q = vector(data, "if_i"), vector(data, "if_q")
    stretches = steps(time, vector(data, "rf_amplitude"), 1.5 * IF_PERIOD - 1e-10)

    powers = [available_dbm(amplitude) for _, _, amplitude in stretches]
    if abs(powers[0] - RF_DBM) > 0.05:
        raise MeasurementError(f"the sweep starts at {powers[0]:.2f} dBm, not {RF_DBM} dBm")
    first_window = stretches[0][1] - IF_PERIOD
    figures = balance(time, if_i, if_q, first_window, IF_PERIOD, RF_DBM)

    # each ring's IF at its hold capacitor over the peak EMF of one side, at the first step
    for name in ("i", "q"):
        hold = fitted_tone(time, vector(data, f"hold_{name}"), F_IF, first_window, IF_PERIOD)
        figures[f"ring_{name}_db"] = 20 * math.log10(abs(hold) / stretches[0][2])

    # a run cut after the first step is for the quadrature alone
    if len(stretches) == 1:
        return figures
    if len(stretches) < 4:
        raise MeasurementError(f"only {len(stretches)} RF power steps found")
    points = []
    for name, output in (("i", if_i), ("q", if_q)):
        gains = [conversion_gain_db(fitted_tone(time, output, F_IF, stop - IF_PERIOD, IF_PERIOD, drift_order=2), power)
                 for (_, stop, _), power in zip(stretches, powers)]
        point = compression_point(powers, gains, reference_points=1)
        if point is None:
            raise MeasurementError(f"path {name.upper()} does not compress by 1 dB up to {max(powers):.1f} dBm")
        figures[f"ip1db_{name}_dbm"] = point
        points.append(point)
    figures["ip1db_dbm"] = min(points)
    return figures


def lo(folder, vdd):
    """LO lines at the RF terminations, the gate pulses' handovers and the LO phase of the Q ring."""
    data = load(folder, "iq_lo.raw")
    time = vector(data, "time")
    stop = time[-1]
    span = 24 / F_LO
    start = stop - span

    delivered = 0.0
    for side in ("rfp", "rfn"):
        for line in (F_LO, F_LO2):
            amplitude = abs(tone(time, vector(data, side), line, start, span))
            delivered += amplitude ** 2 / (2 * TERMINATION)
    delivered_dbm = 10 * math.log10(delivered / 1e-3)
    figures = {"lo_at_rf_dbm": delivered_dbm, "lo_rf_db": LO2_AVAILABLE_DBM - delivered_dbm}

    gates = [vector(data, name) for name in GATES]
    i_line = tone(time, gates[0] - gates[2], F_LO, start, span)
    q_line = tone(time, gates[1] - gates[3], F_LO, start, span)
    figures["lo_phase_q_deg"] = math.degrees(np.angle(q_line / i_line))
    figures["gate_high_v"] = float(np.max(gates[0][time >= start]))

    # Pulses out of firing order have no handovers to measure. Their two figures are then left
    # out, which fails their row, while the LO lines and the Q ring's LO phase above still stand.
    # The reason goes out as a note, since an error line would void the run's other figures too.
    try:
        handovers = iq.pulse_crossings(time, gates, vector(data, "vb"), start, stop)
    except MeasurementError as error:
        print(f"note: crossing_margin_mv and dead_time_ps not printed: {error}", file=sys.stderr)
        return figures
    figures["crossing_margin_mv"] = handovers["crossing_margin_mv"]
    figures["dead_time_ps"] = handovers["dead_time_ps"]
    return figures


def divider(folder, vdd):
    """Highest and lowest test frequency that each divider copy divides by two, and the idle copy."""
    data = load(folder, "iq_divider.raw")
    time = vector(data, "time")
    stop = time[-1]
    start = stop - 4e-9
    divides = []
    for index, rate in enumerate(DIVIDER_FREQUENCIES):
        result = iq.division_ratio(time, vector(data, f"clock{index}"), vector(data, f"output{index}"),
                                   start, stop, DIVIDER_FLOOR)
        divides.append(result["ratio"] is not None and abs(result["ratio"] - 2) < 0.01)
    lowest, highest = iq.divided_range(list(DIVIDER_FREQUENCIES), divides, F_LO2)
    idle = vector(data, "output_idle")[time >= start]
    return {"lowest_ghz": lowest / 1e9, "highest_ghz": highest / 1e9,
            "idle_swing_mv": float(np.ptp(idle)) * 1e3}


def startup(folder, vdd, band=0.02):
    """Time from EN until the divider divides by two for good and the first stages' bias has settled."""
    data = load(folder, "iq_startup.raw")
    time = vector(data, "time")
    enable = rising_edge(time, vector(data, "enable"), vdd / 2)
    if enable is None:
        raise MeasurementError("EN never rose")
    stop = time[-1]
    clock, output = vector(data, "clock"), vector(data, "output")

    # The divider counts as started from the first 2 ns window after which every window divides
    # by two. A window divides when its ratio is two and its output swings above the floor in each
    # quarter of it, a quarter being longer than one output period, so that an output still silent
    # at the window's start does not pass on the edges of its end. A window that holds too few edges
    # to time does not divide.
    window = 2e-9
    ends = np.arange(enable + window, stop + 1e-15, window / 4)

    def divides(end):
        try:
            result = iq.division_ratio(time, clock, output, end - window, end, DIVIDER_FLOOR)
        except MeasurementError:
            return False
        if result["ratio"] is None or abs(result["ratio"] - 2) >= 0.02:
            return False
        quarters = np.linspace(end - window, end, 5)
        return all(np.ptp(output[(time >= low) & (time <= high)]) >= DIVIDER_FLOOR
                   for low, high in zip(quarters[:-1], quarters[1:]))

    good = [divides(end) for end in ends]
    if not good[-1]:
        raise MeasurementError("the divider does not divide by two at the end of the run")
    bad = [index for index, ok in enumerate(good) if not ok]
    started = ends[bad[-1] + 1] if bad else ends[0]

    period = 1 / F_LO
    points = np.arange(enable + period, stop + 1e-15, period / 4)
    settles = []
    for name in ("bias_ip", "bias_qp"):
        value = vector(data, name)
        averages = np.array([window_mean(time, value, end - period, end, 1e-12) for end in points])
        final = window_mean(time, value, stop - 10 * period, stop, 1e-12)
        settled = settling_time(points, averages, final, band * max(abs(final), 0.1))
        if settled is None:
            raise MeasurementError(f"{name} has not settled by the end of the run")
        settles.append(settled)
    return {"divider_start_ns": (started - enable) * 1e9,
            "settle_ns": (max([started] + settles) - enable) * 1e9}


BENCHES = {"chain": chain, "compress": compress, "lo": lo, "divider": divider, "startup": startup}


def main(argv=None):
    return bench.main(argv, BENCHES, "makring.iq_bench")


if __name__ == "__main__":
    sys.exit(main())
