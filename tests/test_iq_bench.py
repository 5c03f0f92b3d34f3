import math

import numpy as np
import pytest

from makring import iq, iq_bench, rawfile
from makring.bench import F_IF, F_LO, IF_PERIOD, RF_DBM, TERMINATION, available_rms
from makring.signals import MeasurementError
from rawwriter import write_raw
from test_iq import LO_PERIOD, VB, lo_pulses
from test_signals import uneven_time

VDD = 1.2

# deck timing
CHAIN_STOP = 230e-9
PD_RELEASE = 1.55e-9
FAST_FALL = 64.05e-9
FIRST_STEP = 100e-9
COMPRESS_POWERS = (RF_DBM, -14.0, -9.0, -4.0)
LO_STOP = 40e-9
DIVIDER_STOP = 12e-9
STARTUP_STOP = 60e-9
ENABLE = 10.05e-9

# startup() windows
DIVIDER_WINDOW = 2e-9
DIVIDER_HOP = DIVIDER_WINDOW / 4


def if_peak(gain_db, power_dbm):
    return available_rms(power_dbm) * math.sqrt(2) * 10 ** (gain_db / 20)


def if_pair(time, peak_i, peak_q, q_phase_deg):
    angle = 2 * np.pi * F_IF * time + 0.3
    return peak_i * np.cos(angle), peak_q * np.cos(angle + math.radians(q_phase_deg))


def edge(time, at, before, after):
    return np.interp(time, [at - 50e-12, at + 50e-12], [before, after])


def wake_crossing(onset, tau):
    """Time where 1 - exp(-(t - onset) / tau) comes within 1 dB of one."""
    return onset + tau * math.log(1 / (1 - 10 ** (-1 / 20)))


# BALANCE

def test_balance_of_known_pairs():
    time = uneven_time(2 * IF_PERIOD, step=20e-12)
    if_i, if_q = if_pair(time, if_peak(12.0, RF_DBM), if_peak(12.0, RF_DBM), 90.0)
    figures = iq_bench.balance(time, if_i, if_q, 0.0, 2 * IF_PERIOD, RF_DBM)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["image_rejection_db"] == iq_bench.REJECTION_CAP_DB

    if_i, if_q = if_pair(time, if_peak(12.0, RF_DBM), if_peak(11.0, RF_DBM), 88.0)
    figures = iq_bench.balance(time, if_i, if_q, 0.0, 2 * IF_PERIOD, RF_DBM)
    assert figures["gain_i_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(11.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(11.0, abs=0.01)
    assert figures["ratio_db"] == pytest.approx(-1.0, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(88.0, abs=0.05)
    assert figures["image_rejection_db"] == pytest.approx(iq.image_rejection_db(10 ** (-1 / 20), -2.0), abs=0.05)


# CHAIN

def chain_vectors(gain_i_db=12.0, gain_q_db=12.0, q_phase_deg=90.0, onsets=(20e-9, 20e-9), tau=8e-9):
    """IF outputs waking up as 1 - exp(-(t - onset) / tau) after the PD release."""
    time = uneven_time(CHAIN_STOP, step=20e-12)
    envelopes = [1 - np.exp(-np.clip(time - onset, 0, None) / tau) for onset in onsets]
    if_i, if_q = if_pair(time, if_peak(gain_i_db, RF_DBM), if_peak(gain_q_db, RF_DBM), q_phase_deg)
    return {"time": time, "if_i": envelopes[0] * if_i, "if_q": envelopes[1] * if_q,
            "supply_current": np.full_like(time, 2.5e-3),
            "pd_level": edge(time, PD_RELEASE, VDD, 0.0), "fast_level": edge(time, FAST_FALL, VDD, 0.0)}


@pytest.mark.parametrize("q_phase_deg", [90.0, -90.0])
def test_chain_gain_and_phase(tmp_path, q_phase_deg):
    write_raw(tmp_path / "iq_chain.raw", chain_vectors(q_phase_deg=q_phase_deg))
    figures = iq_bench.chain(tmp_path, VDD)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["phase_deg"] == pytest.approx(q_phase_deg, abs=0.2)
    assert figures["if_i_mhz"] == pytest.approx(30.0, abs=0.01)
    assert figures["if_q_mhz"] == pytest.approx(30.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(3.0, rel=1e-6)
    assert figures["fast_fall_ns"] == pytest.approx((FAST_FALL - PD_RELEASE) * 1e9, abs=0.01)


def test_chain_with_swapped_outputs_is_caught(tmp_path):
    vectors = chain_vectors()
    vectors["if_i"], vectors["if_q"] = vectors["if_q"], vectors["if_i"]
    write_raw(tmp_path / "iq_chain.raw", vectors)
    figures = iq_bench.chain(tmp_path, VDD)
    assert figures["phase_deg"] == pytest.approx(-90.0, abs=0.2)
    assert figures["image_rejection_db"] < -30


@pytest.mark.parametrize("gain_i_db, gain_q_db", [(12.0, 10.5), (10.5, 12.0)])
def test_chain_gain_is_the_lower_path(tmp_path, gain_i_db, gain_q_db):
    write_raw(tmp_path / "iq_chain.raw", chain_vectors(gain_i_db, gain_q_db))
    figures = iq_bench.chain(tmp_path, VDD)
    assert figures["gain_i_db"] == pytest.approx(gain_i_db, abs=0.02)
    assert figures["gain_q_db"] == pytest.approx(gain_q_db, abs=0.02)
    assert figures["gain_db"] == pytest.approx(10.5, abs=0.02)
    assert figures["ratio_db"] == pytest.approx(gain_q_db - gain_i_db, abs=0.02)


@pytest.mark.parametrize("onsets", [(60e-9, 20e-9), (20e-9, 60e-9)])
def test_chain_wakeup_is_the_later_path(tmp_path, onsets):
    tau = 8e-9
    write_raw(tmp_path / "iq_chain.raw", chain_vectors(onsets=onsets, tau=tau))
    figures = iq_bench.chain(tmp_path, VDD)
    # The one-period sliding fit reads a rising tone late by a part of its window that depends on
    # the tone's phase, so the bound is the window rather than its hop.
    crossing = wake_crossing(max(onsets), tau) - PD_RELEASE
    assert crossing * 1e9 <= figures["wakeup_ns"] <= (crossing + IF_PERIOD) * 1e9


def test_chain_gain_still_rising_fails(tmp_path):
    write_raw(tmp_path / "iq_chain.raw", chain_vectors(tau=150e-9))
    with pytest.raises(MeasurementError, match="still moves"):
        iq_bench.chain(tmp_path, VDD)


# COMPRESS

RING_FACTOR_I = 10 ** (4.5 / 20)
RING_FACTOR_Q = 10 ** (4.2 / 20)

def compress_vectors(p1db_i_dbm, p1db_q_dbm, steps=len(COMPRESS_POWERS), gain_db=12.0, knee_dbm=-12.0):
    """RF power steps as the deck makes them, each path's gain falling linearly in dB above the knee."""
    # the deck's pwl takes 1 ps for each step, and ngspice puts time points on its corners
    ends = FIRST_STEP + 1e-12 + 1.5 * IF_PERIOD * np.arange(steps - 1)
    time = np.union1d(uneven_time(FIRST_STEP + 1.5 * IF_PERIOD * (steps - 1), step=20e-12),
                      np.concatenate([ends - 1e-12, ends]))
    step = np.searchsorted(ends, time, "right")

    def peaks(p1db_dbm):
        return np.array([if_peak(gain_db - max(power - knee_dbm, 0) / (p1db_dbm - knee_dbm), power)
                         for power in COMPRESS_POWERS])[step]

    if_i, if_q = if_pair(time, peaks(p1db_i_dbm), peaks(p1db_q_dbm), 90.0)
    # peak EMF per side: the differential EMF is twice the available voltage
    emf = np.array([math.sqrt(2) * available_rms(power) for power in COMPRESS_POWERS])[step]
    hold_i, hold_q = if_pair(time, RING_FACTOR_I * emf, RING_FACTOR_Q * emf, 90.0)
    return {"time": time, "if_i": if_i, "if_q": if_q, "hold_i": hold_i, "hold_q": hold_q, "rf_amplitude": emf}


@pytest.mark.parametrize("p1db_i_dbm, p1db_q_dbm", [(-7.0, -5.5), (-5.5, -7.0)])
def test_compress_p1db_of_each_path(tmp_path, p1db_i_dbm, p1db_q_dbm):
    write_raw(tmp_path / "iq_compress.raw", compress_vectors(p1db_i_dbm, p1db_q_dbm))
    figures = iq_bench.compress(tmp_path, VDD)
    assert figures["ip1db_i_dbm"] == pytest.approx(p1db_i_dbm, abs=0.02)
    assert figures["ip1db_q_dbm"] == pytest.approx(p1db_q_dbm, abs=0.02)
    assert figures["ip1db_dbm"] == pytest.approx(-7.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["phase_deg"] == pytest.approx(90.0, abs=0.2)
    assert figures["ring_i_db"] == pytest.approx(4.5, abs=0.02)
    assert figures["ring_q_db"] == pytest.approx(4.2, abs=0.02)


def test_compress_cut_after_the_first_step(tmp_path):
    write_raw(tmp_path / "iq_compress.raw", compress_vectors(-7.0, -5.5, steps=1))
    figures = iq_bench.compress(tmp_path, VDD)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["phase_deg"] == pytest.approx(90.0, abs=0.2)
    assert not any(name.startswith("ip1db") for name in figures)


def test_compress_sweep_without_compression_fails(tmp_path):
    write_raw(tmp_path / "iq_compress.raw", compress_vectors(-7.0, 10.0))
    with pytest.raises(MeasurementError, match="does not compress"):
        iq_bench.compress(tmp_path, VDD)


# LO

LINES_MV = {"rfp": (2.0, 1.5), "rfn": (1.0, 0.5)}


def lo_vectors(order=(0, 1, 2, 3)):
    """LO lines at 2.37 and 4.74 GHz on the RF terminations, and the ring gate pulses around VB."""
    time = uneven_time(LO_STOP, step=1e-12)
    vectors = {"time": time}
    for side, (fundamental_mv, second_mv) in LINES_MV.items():
        vectors[f"v({side})"] = (fundamental_mv * 1e-3 * np.cos(2 * np.pi * F_LO * time + 0.2)
                                 + second_mv * 1e-3 * np.cos(2 * np.pi * iq_bench.F_LO2 * time - 0.7))
    vectors.update(zip(iq_bench.GATES, lo_pulses(time, 21e-12, order)))
    vectors["vb"] = np.full_like(time, VB)
    return vectors


def test_lo_lines_and_handovers(tmp_path):
    write_raw(tmp_path / "iq_lo.raw", lo_vectors())
    figures = iq_bench.lo(tmp_path, VDD)
    delivered = sum(amplitude ** 2 for lines in LINES_MV.values() for amplitude in lines) * 1e-6 / (2 * TERMINATION)
    expected_db = iq_bench.LO2_AVAILABLE_DBM - 10 * math.log10(delivered / 1e-3)
    assert figures["lo_rf_db"] == pytest.approx(expected_db, abs=0.02)
    assert figures["lo_phase_q_deg"] == pytest.approx(-90.0, abs=1.0)
    assert figures["gate_high_v"] == pytest.approx(VB + 0.75, abs=1e-6)
    # what the 21 ps spacing of lo_pulses gives, as in tests/test_iq.py
    assert figures["crossing_margin_mv"] == pytest.approx(100.0, abs=3)
    assert figures["dead_time_ps"] == pytest.approx(6.0, abs=0.5)


def test_lo_with_swapped_rings(tmp_path, capsys):
    write_raw(tmp_path / "iq_lo.raw", lo_vectors(order=(1, 0, 3, 2)))
    figures = iq_bench.lo(tmp_path, VDD)
    assert figures["lo_phase_q_deg"] == pytest.approx(90.0, abs=1.0)
    assert "crossing_margin_mv" not in figures
    assert "dead_time_ps" not in figures
    assert "note: crossing_margin_mv and dead_time_ps not printed" in capsys.readouterr().err


def test_lo_with_nan_fails(tmp_path):
    vectors = lo_vectors()
    vectors["gate_qp"][len(vectors["time"]) // 2] = math.nan
    write_raw(tmp_path / "iq_lo.raw", vectors)
    with pytest.raises(rawfile.RawFileError, match="not finite"):
        iq_bench.lo(tmp_path, VDD)


# DIVIDER

def divider_vectors(divisions):
    """Each copy's clock and an output at the clock over its division, None for a dead output."""
    time = uneven_time(DIVIDER_STOP, step=2e-12)
    vectors = {"time": time}
    for index, (rate, division) in enumerate(zip(iq_bench.DIVIDER_FREQUENCIES, divisions)):
        vectors[f"clock{index}"] = 0.22 * np.sin(2 * np.pi * rate * time)
        if division is None:
            vectors[f"output{index}"] = 1e-3 * np.sin(2 * np.pi * rate * time)
        else:
            vectors[f"output{index}"] = 0.45 * np.tanh(4 * np.sin(2 * np.pi * rate / division * time + 0.4))
    vectors["output_idle"] = 0.015 * np.sin(2 * np.pi * 1.1e9 * time)
    return vectors


@pytest.mark.parametrize("divisions, lowest_ghz", [((2, 2, 2, 2, None), 3.5), ((1, 2, 2, 2, None), 4.0)])
def test_divider_range(tmp_path, divisions, lowest_ghz):
    write_raw(tmp_path / "iq_divider.raw", divider_vectors(divisions))
    figures = iq_bench.divider(tmp_path, VDD)
    assert figures["lowest_ghz"] == pytest.approx(lowest_ghz)
    assert figures["highest_ghz"] == pytest.approx(6.0)
    assert figures["idle_swing_mv"] == pytest.approx(30.0, abs=0.1)


def test_divider_dead_at_nominal_fails(tmp_path):
    write_raw(tmp_path / "iq_divider.raw", divider_vectors((2, 2, None, 2, 2)))
    with pytest.raises(MeasurementError, match="nominal"):
        iq_bench.divider(tmp_path, VDD)


# STARTUP

def startup_vectors(divider_start, taus, slip=None, step=0.5, final=0.7):
    """EN rising, a divider output switched on a known time after it, and two exponentially settling biases.

    Over the slip, a span of time after EN, the output runs at the clock's rate instead of half of it.
    """
    time = uneven_time(STARTUP_STOP, step=5e-12)
    after = np.clip(time - ENABLE, 0, None)
    ripple = 0.02 * np.sin(2 * np.pi * F_LO * time)
    rate = np.full_like(time, F_LO)
    if slip is not None:
        rate[(after >= slip[0]) & (after < slip[1])] = iq_bench.F_LO2
    output = 0.5 * np.tanh(4 * np.sin(2 * np.pi * rate * time + 0.4))
    return {"time": time, "enable": edge(time, ENABLE, 0.0, VDD),
            "clock": 0.45 * np.sin(2 * np.pi * iq_bench.F_LO2 * time),
            "output": np.where(after >= divider_start, output, 0.0),
            "bias_ip": final - step * np.exp(-after / taus[0]) + ripple,
            "bias_qp": final - step * np.exp(-after / taus[1]) - ripple}


def bias_settling(tau, step=0.5, final=0.7, band=0.02):
    """Time after EN when the one-LO-period mean of final - step exp(-t / tau) stays within the band."""
    period = 1 / F_LO
    return tau * math.log(step * tau / period * math.expm1(period / tau) / (band * final))


@pytest.mark.parametrize("taus", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_startup_times(tmp_path, taus):
    write_raw(tmp_path / "iq_startup.raw", startup_vectors(0.3e-9, taus))
    figures = iq_bench.startup(tmp_path, VDD)
    assert figures["divider_start_ns"] == pytest.approx((0.3e-9 + DIVIDER_WINDOW) * 1e9, abs=DIVIDER_HOP * 1e9)
    assert figures["settle_ns"] == pytest.approx(bias_settling(max(taus)) * 1e9, abs=LO_PERIOD / 4 * 1e9)


def test_startup_counts_from_the_last_slip(tmp_path):
    write_raw(tmp_path / "iq_startup.raw", startup_vectors(0.3e-9, (3e-9, 1e-9), slip=(3e-9, 4e-9)))
    figures = iq_bench.startup(tmp_path, VDD)
    assert figures["divider_start_ns"] == pytest.approx((4e-9 + DIVIDER_WINDOW) * 1e9, abs=DIVIDER_HOP * 1e9)


def test_startup_of_a_later_divider(tmp_path):
    write_raw(tmp_path / "iq_startup.raw", startup_vectors(5e-9, (3e-9, 1e-9)))
    figures = iq_bench.startup(tmp_path, VDD)
    assert figures["divider_start_ns"] == pytest.approx((5e-9 + DIVIDER_WINDOW) * 1e9, abs=DIVIDER_HOP * 1e9)


def test_startup_without_division_fails(tmp_path):
    write_raw(tmp_path / "iq_startup.raw", startup_vectors(STARTUP_STOP, (3e-9, 1e-9)))
    with pytest.raises(MeasurementError, match="does not divide"):
        iq_bench.startup(tmp_path, VDD)


# MISSING RAW FILE

@pytest.mark.parametrize("name", sorted(iq_bench.BENCHES))
def test_missing_raw_fails(tmp_path, name):
    with pytest.raises(MeasurementError, match="missing"):
        iq_bench.BENCHES[name](tmp_path, VDD)
