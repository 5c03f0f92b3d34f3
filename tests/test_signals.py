import math

import numpy as np
import pytest

from makring import signals
from makring.bench import (F_IF, F_LO, F_RF, IF_PERIOD, available_rms, conversion_gain_db,
                           worst_case)

FUNCTION_MIN, FUNCTION_MAX = 29.7, 30.3


def uneven_time(stop, step=5e-12, seed=1):
    """Time points with uneven steps, as a circuit simulator gives them."""
    generator = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * generator.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_tone_amplitude_and_phase():
    time = uneven_time(4 * IF_PERIOD)
    value = (0.05 * np.cos(2 * np.pi * F_IF * time + math.radians(30))
             + 0.2 * np.cos(2 * np.pi * F_LO * time) + 0.01)
    result = signals.tone(time, value, F_IF, IF_PERIOD, 2 * IF_PERIOD)
    assert abs(result) == pytest.approx(0.05, rel=2e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(30, abs=0.3)


def test_flipped_polarity_is_seen():
    time = uneven_time(2 * IF_PERIOD)
    value = 0.05 * np.cos(2 * np.pi * F_IF * time + math.radians(30))
    straight = signals.tone(time, value, F_IF, 0, 2 * IF_PERIOD)
    flipped = signals.tone(time, -value, F_IF, 0, 2 * IF_PERIOD)
    difference = math.degrees(np.angle(flipped / straight))
    assert abs(abs(difference) - 180) < 0.5


def test_unequal_tones_in_both_orders():
    time = uneven_time(IF_PERIOD)
    for big, small in ((F_RF, F_LO), (F_LO, F_RF)):
        value = 0.3 * np.sin(2 * np.pi * big * time) + 0.003 * np.sin(2 * np.pi * small * time)
        assert abs(signals.tone(time, value, big, 0, IF_PERIOD)) == pytest.approx(0.3, rel=2e-3)
        assert abs(signals.tone(time, value, small, 0, IF_PERIOD)) == pytest.approx(0.003, rel=0.02)


def test_known_gain_and_factor_of_two():
    power = -40.0
    expected_gain = 10.0
    peak = available_rms(power) * math.sqrt(2) * 10 ** (expected_gain / 20)
    assert available_rms(power) == pytest.approx(3.162e-3, rel=1e-3)
    time = uneven_time(3 * IF_PERIOD)
    value = peak * np.sin(2 * np.pi * F_IF * time)
    measured = conversion_gain_db(signals.tone(time, value, F_IF, 0, 3 * IF_PERIOD), power)
    assert measured == pytest.approx(expected_gain, abs=0.02)
    doubled = conversion_gain_db(signals.tone(time, 2 * value, F_IF, 0, 3 * IF_PERIOD), power)
    assert abs(doubled - expected_gain) > 5.9


def test_window_outside_data_fails():
    time = uneven_time(IF_PERIOD)
    with pytest.raises(signals.MeasurementError):
        signals.tone(time, np.sin(time), F_IF, 0, 2 * IF_PERIOD)


def test_window_of_partial_periods_fails():
    time = uneven_time(2 * IF_PERIOD)
    with pytest.raises(signals.MeasurementError, match="whole number"):
        signals.tone(time, np.sin(time), F_LO, 0, 1.5 / F_LO)


@pytest.mark.parametrize("rate_mhz, inside", [(30.0, True), (29.5, False), (30.5, False)])
def test_if_frequency(rate_mhz, inside):
    time = uneven_time(4 * IF_PERIOD, step=50e-12)
    value = 0.01 * np.sin(2 * np.pi * rate_mhz * 1e6 * time + 0.4) + 0.002 * np.sin(2 * np.pi * F_LO * time)
    measured = signals.frequency(time, value, 0, time[-1], floor=2e-3)
    assert measured / 1e6 == pytest.approx(rate_mhz, abs=0.02)
    assert (FUNCTION_MIN <= measured / 1e6 <= FUNCTION_MAX) == inside


def test_frequency_independent_of_window_coherence():
    # 3.4 periods of 29.5 MHz: a coherent 30 MHz window would call this 30 MHz
    time = uneven_time(3.4 / 29.5e6, step=50e-12)
    value = 0.01 * np.sin(2 * np.pi * 29.5e6 * time)
    assert signals.frequency(time, value, 0, time[-1], floor=2e-3) / 1e6 == pytest.approx(29.5, abs=0.02)


def test_tone_below_floor_gives_no_frequency():
    time = uneven_time(4 * IF_PERIOD, step=50e-12)
    value = 1e-3 * np.sin(2 * np.pi * F_IF * time)
    assert signals.frequency(time, value, 0, time[-1], floor=2e-3) is None


def test_dead_output_gives_no_frequency():
    time = uneven_time(4 * IF_PERIOD, step=50e-12)
    value = 1e-6 * np.random.default_rng(3).standard_normal(len(time))
    assert signals.frequency(time, value, 0, time[-1], floor=2e-3) is None


def test_compression_point_of_a_cubic():
    gain_linear, cubic = 3.0, 20.0
    # a1*v - a3*v^3 drops by 1 dB at v = sqrt(0.145 a1/a3)
    amplitude_1db = math.sqrt(0.145 * gain_linear / cubic)
    power_1db = 10 * math.log10(amplitude_1db ** 2 / 2 / 100 / 1e-3)
    powers = np.arange(-40, -5, 1.0)
    amplitudes = np.sqrt(2 * 100 * 1e-3 * 10 ** (powers / 10))
    output = gain_linear * amplitudes - 0.75 * cubic * amplitudes ** 3
    gains = 20 * np.log10(output / amplitudes)
    for order in (slice(None), slice(None, None, -1)):
        measured = signals.compression_point(powers[order], gains[order])
        assert measured == pytest.approx(power_1db, abs=0.15)


def test_no_compression_in_sweep_gives_none():
    assert signals.compression_point([-40, -30, -20, -10], [10, 10, 9.9, 9.8]) is None


def test_settling_time():
    ends = np.linspace(0, 300e-9, 301)
    gains = 10 - 3 * np.exp(-ends / 50e-9)
    expected = -50e-9 * math.log(1 / 3)
    assert signals.settling_time(ends, gains, 10.0) == pytest.approx(expected, abs=1.5e-9)
    assert signals.settling_time(ends, gains, 13.0) is None


def test_settling_takes_the_last_excursion():
    ends = np.arange(10) * 1e-9
    gains = np.array([0, 9.8, 10, 8.5, 9.9, 10, 10, 10, 10, 10])
    assert signals.settling_time(ends, gains, 10.0) == pytest.approx(4e-9)


def test_sliding_amplitude_envelope():
    time = uneven_time(6 * IF_PERIOD, step=20e-12)
    envelope = 1 - np.exp(-time / 40e-9)
    value = 0.01 * envelope * np.sin(2 * np.pi * F_IF * time)
    ends, amplitudes = signals.sliding_amplitude(time, value, F_IF, 0, time[-1], IF_PERIOD / 4)
    assert np.all(np.diff(amplitudes) > 0)
    assert amplitudes[-1] == pytest.approx(0.01 * (1 - math.exp(-4.5 * IF_PERIOD / 40e-9)), rel=0.02)


def test_fitted_amplitude_ignores_a_settling_offset():
    time = uneven_time(3 * IF_PERIOD, step=20e-12)
    offset = 0.011 * np.exp(-time / 90e-9)
    value = 0.02 * np.sin(2 * np.pi * F_IF * time + 0.7) + offset
    for start in np.linspace(0, 2 * IF_PERIOD, 7):
        assert signals.fitted_amplitude(time, value, F_IF, start, IF_PERIOD) == pytest.approx(0.02, rel=0.01)
    assert signals.fitted_amplitude(time, 2 * value, F_IF, 0, IF_PERIOD) == pytest.approx(0.04, rel=0.01)


def test_steady_value():
    assert signals.steady_value([1.0, 5.0, 5.01, 5.02], 0.05) == pytest.approx(5.02)
    assert signals.steady_value([1.0, 4.0, 5.0, 6.0], 0.05) is None


def test_worst_case_in_both_orders():
    assert worst_case([120.0, 150.0]) == 150.0
    assert worst_case([150.0, 120.0]) == 150.0
    with pytest.raises(signals.MeasurementError):
        worst_case([150.0, None])
