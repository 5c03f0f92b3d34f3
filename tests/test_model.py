import math

import numpy as np
import pytest

from makring import circuit, model, model_bench
from makring.signals import MeasurementError, tone

F_IF = model.F_IF
PERIOD = model.IF_PERIOD


def describing_function(a1, a2, a3, amplitudes):
    """Fundamental and second harmonic of a polynomial driven by sines, taken by the tone fit."""
    time = np.arange(0, 2 * PERIOD + 1e-11, 1e-11)
    fundamentals, seconds = [], []
    for amplitude in amplitudes:
        x = amplitude * np.sin(2 * np.pi * F_IF * time)
        y = a1 * x + a2 * x ** 2 + a3 * x ** 3
        fundamentals.append(abs(tone(time, y, F_IF, PERIOD, PERIOD)))
        seconds.append(abs(tone(time, y, 2 * F_IF, PERIOD, PERIOD)))
    return fundamentals, seconds


AMPLITUDES = [0.005, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14]


# POLYNOMIAL

def test_known_coefficients_are_recovered():
    fundamentals, seconds = describing_function(3.0, 0.4, -10.0, AMPLITUDES)
    fit = model.fit_polynomial(AMPLITUDES, fundamentals, seconds)
    assert fit.a1 == pytest.approx(3.0, rel=1e-4)
    assert fit.a2 == pytest.approx(0.4, rel=1e-3)
    assert fit.a3 == pytest.approx(-10.0, rel=1e-3)
    assert fit.iip3_amplitude() == pytest.approx(math.sqrt(4 / 3 * 0.3), rel=1e-3)


def test_p1db_lies_9_6_db_below_iip3_for_a_cubic():
    fit = model.Polynomial(a1=3.0, a2=0.0, a3=-10.0)
    assert 20 * math.log10(fit.iip3_amplitude() / fit.p1db_amplitude()) == pytest.approx(9.64, abs=0.01)
    # the fundamental at the 1 dB point is 1 dB below the linear gain
    x = fit.p1db_amplitude()
    assert 20 * math.log10(fit.fundamental(x) / (fit.a1 * x)) == pytest.approx(-1.0, abs=1e-9)


def test_factor_of_two_in_the_cubic_term_is_caught():
    fundamentals, seconds = describing_function(3.0, 0.0, -20.0, AMPLITUDES)
    fit = model.fit_polynomial(AMPLITUDES, fundamentals, seconds)
    reference = model.Polynomial(a1=3.0, a2=0.0, a3=-10.0)
    shift = 20 * math.log10(reference.iip3_amplitude() / fit.iip3_amplitude())
    assert shift == pytest.approx(10 * math.log10(2), abs=0.01)


def test_flipped_sign_of_the_cubic_term_is_caught():
    fundamentals, seconds = describing_function(3.0, 0.0, 10.0, AMPLITUDES)
    fit = model.fit_polynomial(AMPLITUDES, fundamentals, seconds)
    assert fit.a3 > 0
    with pytest.raises(MeasurementError):
        fit.p1db_amplitude()


@pytest.mark.parametrize("broken", [
    lambda a, f, s: (a, f[:-1], s),                       # unequal lengths
    lambda a, f, s: (a[:3], f[:3], s[:3]),                # too few steps
    lambda a, f, s: (a, [math.nan] + f[1:], s),           # garbled value
    lambda a, f, s: ([0.0] + a[1:], f, s),                # zero input
    lambda a, f, s: (a, f, None),                         # missing harmonic
])
def test_missing_or_garbled_steps_fail(broken):
    fundamentals, seconds = describing_function(3.0, 0.4, -10.0, AMPLITUDES)
    with pytest.raises(MeasurementError):
        model.fit_polynomial(*broken(list(AMPLITUDES), fundamentals, seconds))


# CONVERSION GAIN

def gain(amplifier=3.0 - 0.3j, ring=1.4 + 0.1j):
    return model.Gain(ring_factor=ring, source_impedance=336 - 67j, rest_admittance=1e-5 + 6e-6j,
                      amplifier_gain=amplifier, hold_admittance=5.67e-4j)


def test_gain_is_the_product_of_its_parts():
    expected = 20 * math.log10(abs((1.4 + 0.1j) / (1 + (336 - 67j) * (1e-5 + 6e-6j)) * (3.0 - 0.3j)))
    assert gain().gain_db == pytest.approx(expected, abs=1e-12)


def test_factor_of_two_in_the_amplifier_breaks_the_limit():
    error = abs(gain(amplifier=6.0 - 0.6j).gain_db - gain().gain_db)
    assert error == pytest.approx(6.02, abs=0.01)
    assert error > 0.5


def test_flipped_sign_keeps_the_magnitude_but_not_the_phasor():
    flipped = gain(amplifier=-3.0 + 0.3j)
    assert flipped.gain_db == pytest.approx(gain().gain_db, abs=1e-12)
    assert abs(flipped.front_factor * flipped.amplifier_gain + gain().front_factor * gain().amplifier_gain) < 1e-12


def test_thevenin_recovers_the_source_impedance():
    source = 350 - 60j
    open_voltage = 0.01 + 0.002j
    loaded = open_voltage * 1e3 / (1e3 + source)
    assert model.thevenin(open_voltage, loaded, 1e3) == pytest.approx(source)


def test_hold_pole_from_the_ring_impedance():
    ring, capacitance = 350.0, 3e-12
    admittance = 2j * math.pi * F_IF * capacitance
    item = model.Gain(ring_factor=1.0, source_impedance=1 / (1 / ring + admittance), rest_admittance=0,
                      amplifier_gain=1.0, hold_admittance=admittance)
    assert item.ring_resistance == pytest.approx(ring)
    assert item.hold_pole_hz == pytest.approx(1 / (2 * math.pi * ring * capacitance))


def test_garbled_gain_input_fails():
    with pytest.raises(MeasurementError):
        gain(amplifier=complex(math.nan, 0))


# LO FEEDTHROUGH

def test_feedthrough_power_adds_in_power():
    one = model.Imbalance("a", (1e-3, 1e-3), 2e-3)
    two = model.Imbalance("b", (2e-3j, -2e-3j), 1e-3)
    expected = 2 * (1e-3 * 2e-3) ** 2 / 100 + 2 * (2e-3 * 1e-3) ** 2 / 100
    assert model.feedthrough_power([one, two]) == pytest.approx(expected)
    samples = model.feedthrough_samples([one, two], count=200000)
    assert np.mean(samples) == pytest.approx(expected, rel=0.02)


def test_factor_of_two_in_sigma_is_six_db():
    base = model.feedthrough_power([model.Imbalance("a", (1e-3, 0), 1e-3)])
    doubled = model.feedthrough_power([model.Imbalance("a", (1e-3, 0), 2e-3)])
    assert model.below_lo_db(base) - model.below_lo_db(doubled) == pytest.approx(6.02, abs=0.01)


def test_missing_feedthrough_sigma_fails():
    with pytest.raises(MeasurementError):
        model.feedthrough_power([model.Imbalance("a", (1e-3, 0), math.nan)])


def test_pelgrom_sigma():
    assert model.pelgrom_sigma(3.9e-3, 10e-6, 0.13e-6) == pytest.approx(3.9e-3 / math.sqrt(1.3))


# WAKE-UP

def test_settling_fit_recovers_a_known_time_constant():
    time = np.linspace(0, 100e-9, 5001)
    value = 0.9 - 0.08 * np.exp(-time / 7e-9)
    tau, final, step = model.settling_fit(time, value, 0, 100e-9)
    assert tau == pytest.approx(7e-9, rel=0.02)
    assert final == pytest.approx(0.9, abs=1e-6)
    assert step == pytest.approx(0.08, rel=0.02)


def test_settling_fit_fails_on_a_flat_node():
    time = np.linspace(0, 100e-9, 500)
    with pytest.raises(MeasurementError):
        model.settling_fit(time, np.full_like(time, 0.5), 0, 100e-9)


def test_wakeup_time_is_the_window_fill_for_an_instant_recovery():
    ratio = 0.36
    fill = (model.ONE_DB - ratio) / (1 - ratio) * PERIOD
    assert model.wakeup_time(93e-9, ratio, 1e-15, step=1e-12) == pytest.approx(93e-9 + fill, abs=2e-12)
    assert model.wakeup_time(93e-9, ratio, 10e-9) > model.wakeup_time(93e-9, ratio, 1e-9)


def test_weighted_time_constant_ignores_a_node_that_does_not_move():
    assert model.weighted_time_constant([(5e-9, 0.1), (60e-9, 0.0)]) == pytest.approx(5e-9)


# INPUTS

def test_missing_run_output_fails(tmp_path):
    with pytest.raises(Exception) as caught:
        model_bench.ring_run(tmp_path)
    assert "ring.raw" in str(caught.value)


def test_kit_parameter_parsed_and_garbled_one_fails(tmp_path):
    library = tmp_path / "kit.lib"
    library.write_text(".param good = 0.0039\n.param quoted='agauss(1, 0.01, 1)'\n")
    assert model_bench.kit_parameter(library, "good") == "0.0039"
    assert model_bench.kit_parameter(library, "quoted").startswith("agauss(1, 0.01")
    with pytest.raises(MeasurementError):
        model_bench.kit_parameter(library, "missing")


def test_device_size_from_the_circuit_file():
    assert circuit.device_size("quad.spice", "XMPP") == pytest.approx((10e-6, 0.13e-6))
    with pytest.raises(MeasurementError):
        circuit.device_size("quad.spice", "XNONE")
