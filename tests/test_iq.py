import math

import numpy as np
import pytest

from makring import iq, signals
from makring.bench import F_IF, F_LO, IF_PERIOD
from test_signals import uneven_time

FLOOR = 1e-3
VB = 0.6
EDGE = 30e-12
LO_PERIOD = 1 / F_LO
CLOCK = 2 * F_LO


def formula_db(ratio, phase_error_deg):
    cosine = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def iq_pair(ratio, phase_error_deg, amplitude=0.02):
    time = uneven_time(2 * IF_PERIOD, step=10e-12)
    angle = 2 * np.pi * F_IF * time + math.radians(25)
    i_out = amplitude * np.cos(angle) + 0.003 * np.cos(2 * np.pi * F_LO * time)
    q_out = ratio * amplitude * np.cos(angle + math.radians(90 + phase_error_deg)) + 0.01
    return time, i_out, q_out


def measure(time, i_out, q_out, start=0.0):
    return iq.quadrature(time, i_out, q_out, F_IF, start, 2 * IF_PERIOD, FLOOR)


def test_image_rejection_hand_values():
    # 20 log10(cot 1 deg)
    assert iq.image_rejection_db(1.0, 2.0) == pytest.approx(35.16, abs=0.01)
    assert iq.image_rejection_db(1.0, 0.0) == math.inf
    assert iq.image_rejection_db(1.0, 180.0) == -math.inf
    assert iq.image_rejection_db(1.02, 1.5) == pytest.approx(formula_db(1.02, 1.5), abs=1e-9)


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf])
def test_image_rejection_needs_a_positive_ratio(ratio):
    with pytest.raises(signals.MeasurementError):
        iq.image_rejection_db(ratio, 1.0)


def test_phase_convention_matches_tone():
    time = uneven_time(IF_PERIOD, step=50e-12)
    angle = 2 * np.pi * F_IF * time
    leading = np.cos(angle + math.radians(90))
    assert math.degrees(np.angle(signals.tone(time, leading, F_IF, 0, IF_PERIOD))) == pytest.approx(90, abs=0.1)
    figures = iq.quadrature(time, np.cos(angle), leading, F_IF, 0, IF_PERIOD, FLOOR)
    assert figures["phase_deg"] == pytest.approx(90, abs=0.1)
    figures = iq.quadrature(time, np.cos(angle), np.sin(angle), F_IF, 0, IF_PERIOD, FLOOR)
    assert figures["phase_deg"] == pytest.approx(-90, abs=0.1)


def test_known_pair():
    figures = measure(*iq_pair(1.02, 1.5))
    assert figures["i_peak"] == pytest.approx(0.02, rel=1e-3)
    assert figures["q_peak"] == pytest.approx(0.0204, rel=1e-3)
    assert figures["ratio"] == pytest.approx(1.02, rel=1e-3)
    assert figures["ratio_db"] == pytest.approx(20 * math.log10(1.02), abs=0.01)
    assert figures["phase_deg"] == pytest.approx(91.5, abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.005)
    assert figures["image_rejection_db"] == pytest.approx(formula_db(1.02, 1.5), abs=0.02)


def test_swapped_and_inverted_q_are_caught():
    time, i_out, q_out = iq_pair(1.02, 1.5)
    for figures in (measure(time, q_out, i_out), measure(time, i_out, -q_out)):
        assert abs(figures["phase_deg"] + 90) < 2
        assert figures["image_rejection_db"] < -30


def test_unequal_paths_in_both_orders():
    larger = measure(*iq_pair(1.02, 1.5))
    smaller = measure(*iq_pair(1 / 1.02, 1.5))
    lagging = measure(*iq_pair(1.02, -1.5))
    assert larger["ratio"] == pytest.approx(1.02, rel=1e-3)
    assert smaller["ratio"] == pytest.approx(1 / 1.02, rel=1e-3)
    assert smaller["image_rejection_db"] == pytest.approx(larger["image_rejection_db"], abs=0.02)
    assert lagging["phase_error_deg"] == pytest.approx(-1.5, abs=0.005)
    assert lagging["image_rejection_db"] == pytest.approx(larger["image_rejection_db"], abs=0.02)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="iq.quadrature's quadratic drift does not follow an exponential settling offset whose time "
                          "constant is shorter than the window: 20 times the tone with 30 ns over two IF periods "
                          "reads as 1.2 dB of ratio error and 10 degrees of phase error")
def test_settling_offset_is_not_imbalance():
    time, i_out, q_out = iq_pair(1.02, 1.5)
    settling = 20 * 0.02 * np.exp(-time / 30e-9)
    figures = measure(time, i_out + settling, q_out + settling)
    assert figures["ratio_db"] == pytest.approx(20 * math.log10(1.02), abs=0.02)
    assert figures["phase_deg"] == pytest.approx(91.5, abs=0.2)


@pytest.mark.parametrize("fault", ["nan", "outside", "length", "dead"])
def test_garbled_pair_fails(fault):
    time, i_out, q_out = iq_pair(1.02, 1.5)
    start = 0.0
    if fault == "nan":
        q_out[len(q_out) // 2] = math.nan
    elif fault == "outside":
        start = IF_PERIOD
    elif fault == "length":
        q_out = q_out[:-1]
    else:
        q_out = 0.01 + 0.5e-3 * np.cos(2 * np.pi * F_IF * time)
    with pytest.raises(signals.MeasurementError):
        measure(time, i_out, q_out, start)


def lo_pulses(time, spacing, order=(0, 1, 2, 3)):
    """Trapezoid pulses a quarter period apart, pulse k starting to fall `spacing` before pulse k + 1 starts to rise."""
    width = LO_PERIOD / 4 - spacing
    corners = [0, EDGE, width, width + EDGE, LO_PERIOD]
    levels = [VB - 0.25, VB + 0.75, VB + 0.75, VB - 0.25, VB - 0.25]
    return [np.interp((time - k * LO_PERIOD / 4) % LO_PERIOD, corners, levels) for k in order]


@pytest.mark.parametrize("spacing, margin_mv, dead_ps", [(21e-12, 100.0, 6.0), (27e-12, 200.0, 12.0),
                                                         (0.0, -250.0, -15.0)])
def test_pulse_handovers(spacing, margin_mv, dead_ps):
    time = uneven_time(3 * LO_PERIOD, step=1e-12)
    figures = iq.pulse_crossings(time, lo_pulses(time, spacing), VB, 0, time[-1])
    assert figures["crossing_margin_mv"] == pytest.approx(margin_mv, abs=3)
    assert figures["dead_time_ps"] == pytest.approx(dead_ps, abs=0.5)
    assert figures["handovers"] == 11


def test_reference_waveform():
    # a VB 10 mV higher puts the crossing 10 mV further below it, and each edge passes it 0.3 ps nearer the top
    time = uneven_time(3 * LO_PERIOD, step=1e-12)
    reference = np.full_like(time, VB + 0.01)
    figures = iq.pulse_crossings(time, lo_pulses(time, 21e-12), reference, 0, time[-1])
    assert figures["crossing_margin_mv"] == pytest.approx(110.0, abs=3)
    assert figures["dead_time_ps"] == pytest.approx(6.6, abs=0.5)


@pytest.mark.parametrize("order", [(0, 2, 1, 3), (3, 2, 1, 0)])
def test_pulses_out_of_order_fail(order):
    time = uneven_time(6 * LO_PERIOD, step=1e-12)
    with pytest.raises(signals.MeasurementError, match="firing order"):
        iq.pulse_crossings(time, lo_pulses(time, 21e-12, order), VB, 0, time[-1])


def test_garbled_pulses_fail():
    time = uneven_time(3 * LO_PERIOD, step=1e-12)
    pulses = lo_pulses(time, 21e-12)
    with pytest.raises(signals.MeasurementError):
        iq.pulse_crossings(time, pulses[:3], VB, 0, time[-1])
    pulses[2][len(time) // 2] = math.nan
    with pytest.raises(signals.MeasurementError):
        iq.pulse_crossings(time, pulses, VB, 0, time[-1])
    with pytest.raises(signals.MeasurementError):
        iq.pulse_crossings(time, lo_pulses(time, 21e-12), math.nan, 0, time[-1])


def divider(output_hz, stop=5e-9):
    time = uneven_time(stop, step=5e-12)
    clock = 0.9 + 0.3 * np.sin(2 * np.pi * CLOCK * time)
    output = 0.6 + 0.5 * np.tanh(4 * np.sin(2 * np.pi * output_hz * time + 0.4))
    return time, clock, output


@pytest.mark.parametrize("output_hz, ratio", [(CLOCK / 2, 2.0), (CLOCK, 1.0), (CLOCK / 3, 3.0),
                                              (2.2e9, 2.1545)])
def test_division_ratio(output_hz, ratio):
    time, clock, output = divider(output_hz)
    figures = iq.division_ratio(time, clock, output, 0.1e-9, 4.9e-9, 0.05)
    assert figures["ratio"] == pytest.approx(ratio, abs=0.01)
    assert figures["output_hz"] == pytest.approx(output_hz, rel=1e-3)
    assert figures["output_swing_v"] == pytest.approx(1.0, abs=0.01)


def test_stalled_divider_gives_no_ratio():
    time, clock, _ = divider(CLOCK / 2)
    output = 0.6 + 1e-4 * np.random.default_rng(2).standard_normal(len(time))
    figures = iq.division_ratio(time, clock, output, 0.1e-9, 4.9e-9, 0.05)
    assert figures["ratio"] is None
    assert figures["output_hz"] is None


@pytest.mark.parametrize("fault", ["nan", "length", "outside", "one edge", "dead clock"])
def test_garbled_divider_fails(fault):
    time, clock, output = divider(CLOCK / 2)
    stop = 4.9e-9
    if fault == "nan":
        clock[100] = math.nan
    elif fault == "length":
        output = output[:-1]
    elif fault == "outside":
        stop = 6e-9
    elif fault == "one edge":
        output = 0.6 + 0.5 * np.tanh((time - 2e-9) / 50e-12)
    else:
        clock = np.full_like(time, 0.9)
    with pytest.raises(signals.MeasurementError):
        iq.division_ratio(time, clock, output, 0.1e-9, stop, 0.05)


FREQUENCIES = [4.0e9, 4.2e9, 4.4e9, 4.6e9, 4.74e9, 4.9e9, 5.1e9, 5.3e9]


def test_divided_range_in_both_orders():
    divides = [False, True, True, True, True, True, False, True]
    assert iq.divided_range(FREQUENCIES, divides, 4.74e9) == (4.2e9, 4.9e9)
    assert iq.divided_range(FREQUENCIES[::-1], divides[::-1], 4.74e9) == (4.2e9, 4.9e9)


def test_gap_below_nominal_ends_the_range():
    divides = [True, True, False, True, True, True, True, True]
    assert iq.divided_range(FREQUENCIES, divides, 4.74e9) == (4.6e9, 5.3e9)


@pytest.mark.parametrize("divides, nominal", [([True] * 4 + [False] + [True] * 3, 4.74e9),
                                              ([True] * 8, 4.8e9),
                                              ([True] * 7, 4.74e9),
                                              ([True] * 7 + [None], 4.74e9)])
def test_divided_range_fails(divides, nominal):
    with pytest.raises(signals.MeasurementError):
        iq.divided_range(FREQUENCIES, divides, nominal)
