import math

import numpy as np
import pytest

from makring import bench
from rawwriter import write_raw


def chain_vectors(gain_db, rate=bench.F_IF, stop=300e-9, points=60001):
    time = np.linspace(0, stop, points)
    peak = bench.available_rms(bench.RF_DBM) * math.sqrt(2) * 10 ** (gain_db / 20)
    return {
        "time": time,
        "if_diff": peak * np.sin(2 * np.pi * rate * time) + 0.01 * np.sin(2 * np.pi * bench.F_LO * time),
        "supply_current": np.full_like(time, 2e-3),
        "i_makring_seq": np.full_like(time, 1e-6),
    }


def test_chain_figures(tmp_path):
    write_raw(tmp_path / "chain.raw", chain_vectors(10.0))
    figures = bench.chain(tmp_path, 1.2)
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.02)
    assert figures["if_mhz"] == pytest.approx(30.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["makring_seq_ua"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("rate_mhz", [29.5, 30.5])
def test_chain_off_frequency_falls_outside_the_row(tmp_path, rate_mhz):
    write_raw(tmp_path / "chain.raw", chain_vectors(10.0, rate=rate_mhz * 1e6))
    figures = bench.chain(tmp_path, 1.2)
    assert not 29.7 <= figures["if_mhz"] <= 30.3


def test_dead_chain_prints_no_frequency(tmp_path, capsys, monkeypatch):
    vectors = chain_vectors(10.0)
    vectors["if_diff"] = 1e-4 * np.sin(2 * np.pi * bench.F_IF * vectors["time"])
    write_raw(tmp_path / "chain.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["chain"]) == 0
    assert "if_mhz" not in capsys.readouterr().out


def test_truncated_raw_fails_the_bench(tmp_path, monkeypatch):
    write_raw(tmp_path / "chain.raw", chain_vectors(10.0))
    content = (tmp_path / "chain.raw").read_bytes()
    (tmp_path / "chain.raw").write_bytes(content[:len(content) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["chain"]) == 1


def lo_range_vectors(gain_db, stop=55e-9, points=22001):
    """A run whose gain is 20 dB lower until 20 ns, as a stage that has not yet started would give."""
    time = np.linspace(0, stop, points)
    peak = bench.available_rms(bench.RF_DBM) * math.sqrt(2) * 10 ** (gain_db / 20)
    envelope = np.where(time < 20e-9, 0.1, 1.0)
    return {"time": time,
            "if_diff": peak * envelope * np.sin(2 * np.pi * bench.F_IF * time),
            "supply_current": np.where(time < 20e-9, 0.5e-3, 1.5e-3)}


@pytest.mark.parametrize("gain_db", [9.0, 3.0])
def test_lo_range_gain_over_the_last_if_period(tmp_path, gain_db):
    write_raw(tmp_path / "lo_range.raw", lo_range_vectors(gain_db))
    figures = bench.lo_range(tmp_path, 1.2)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_lo_range_run_too_short_for_its_window_fails(tmp_path):
    write_raw(tmp_path / "lo_range.raw", lo_range_vectors(9.0, stop=45e-9, points=18001))
    with pytest.raises(bench.MeasurementError, match="before one IF period"):
        bench.lo_range(tmp_path, 1.2)


def test_lo_range_truncated_raw_fails_the_bench(tmp_path, monkeypatch):
    write_raw(tmp_path / "lo_range.raw", lo_range_vectors(9.0))
    content = (tmp_path / "lo_range.raw").read_bytes()
    (tmp_path / "lo_range.raw").write_bytes(content[:len(content) // 3])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["lo_range"]) == 1


@pytest.mark.parametrize("gains, lowest", [
    ({-8.0: 2.0, -7.0: 7.0, -6.0: 8.0, 6.0: 9.0}, -7.0),
    ({6.0: 9.0, -6.0: 8.0, -7.0: 7.0, -8.0: 2.0}, -7.0),
    ({-10.0: 7.0, -9.0: 3.0, -8.0: 7.0, 6.0: 8.0}, -8.0),
    ({-6.0: 9.0, 6.0: 5.9}, None),
])
def test_lowest_converting_lo_level(gains, lowest):
    assert bench.lowest_converting(gains, 6.0) == lowest


@pytest.mark.parametrize("gains", [{}, {-6.0: 8.0, 0.0: None}, {-6.0: float("nan"), 0.0: 8.0}])
def test_lowest_converting_needs_every_level(gains):
    with pytest.raises(bench.MeasurementError):
        bench.lowest_converting(gains, 6.0)


def test_missing_raw_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["leakage"]) == 1


@pytest.mark.parametrize("offset_mv", [7.0, -3.0])
def test_leakage_of_a_known_tone(tmp_path, offset_mv):
    time = np.linspace(0, 100e-9, 40001)
    # 1 mV peak on each 50 ohm termination: 10 nW each, -47 dBm together
    side = 1e-3 * np.cos(2 * np.pi * bench.F_LO * time)
    if_diff = offset_mv * 1e-3 + 0.02 * np.sin(2 * np.pi * bench.F_IF * time)
    write_raw(tmp_path / "leakage.raw", {"time": time, "v(rfp)": side, "v(rfn)": -side, "if_diff": if_diff})
    figures = bench.leakage(tmp_path, 1.2)
    assert figures["lo_rf_db"] == pytest.approx(47.0, abs=0.05)
    assert figures["if_offset_mv"] == pytest.approx(offset_mv, abs=0.01)


@pytest.mark.parametrize("plus, minus", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_core_leakage_sums_both_sides(tmp_path, plus, minus):
    time = np.linspace(0, 100e-9, 40001)
    carrier = np.cos(2 * np.pi * bench.F_LO * time)
    write_raw(tmp_path / "core.raw", {"time": time, "v(rfp)": plus * carrier, "v(rfn)": -minus * carrier})
    delivered_dbm = 10 * math.log10((plus ** 2 + minus ** 2) / 100 / 1e-3)
    assert bench.core(tmp_path, 1.2)["lo_rf_db"] == pytest.approx(-delivered_dbm, abs=0.02)


def test_compression_steps(tmp_path):
    period = bench.IF_PERIOD
    powers = [-40, -30, -22, -18, -16, -14, -12, -10, -8, -6]
    bounds = np.concatenate([[0], 3 * period + 2 * period * np.arange(len(powers))])
    time = np.linspace(0, bounds[-1], 200001)
    step = np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(powers) - 1)
    power = np.array(powers)[step]
    amplitude = np.sqrt(200 * 1e-3 * 10 ** (power / 10))
    # output compresses as a cubic with its 1 dB point at -12 dBm
    available_peak = amplitude
    gain = 3.0
    x_1db = math.sqrt(2 * 100 * 1e-3 * 10 ** (-12 / 10))
    cubic = 0.145 * gain / x_1db ** 2
    output_peak = gain * available_peak - 0.75 * cubic * available_peak ** 3
    if_diff = -0.012 + output_peak * np.sin(2 * np.pi * bench.F_IF * time)
    gate_diff = (available_peak * np.sin(2 * np.pi * bench.F_IF * time)
                 + 0.01 * available_peak * np.sin(2 * np.pi * (bench.F_LO + bench.F_RF) * time))
    write_raw(tmp_path / "compress.raw", {"time": time, "if_diff": if_diff, "gate_diff": gate_diff,
                                          "rf_amplitude": amplitude, "tail_margin": np.full_like(time, 0.12)})
    figures = bench.compress(tmp_path, 1.2)
    assert figures["ip1db_dbm"] == pytest.approx(-12.0, abs=0.3)
    assert figures["hf_product_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["if_offset_mv"] == pytest.approx(-12.0, abs=0.01)
    assert figures["tail_vds_margin_mv"] == pytest.approx(120.0)


def startup_vectors(input_tau, cm_tau, gate_tau=1e-9, stop=150e-9, points=150001):
    time = np.linspace(0, stop, points)
    after = np.clip(time - 10e-9, 0, None)
    lo = 0.05 * np.sin(2 * np.pi * bench.F_LO * time)
    return {
        "time": time,
        "enable": np.where(time < 10e-9, 0.0, 1.2),
        "input_p": 0.6 * (1 - np.exp(-after / input_tau)) + lo,
        "input_n": 0.6 * (1 - np.exp(-after / input_tau)) - lo,
        "gate_p": 1.2 - 0.6 * (1 - np.exp(-after / gate_tau)) + lo,
        "gate_n": 1.2 - 0.6 * (1 - np.exp(-after / gate_tau)) - lo,
        "output_cm": 0.8 + 0.4 * np.exp(-after / cm_tau),
    }


@pytest.mark.parametrize("input_tau, cm_tau", [(2e-9, 8e-9), (8e-9, 2e-9)])
def test_startup_settling_of_each_signal(tmp_path, input_tau, cm_tau):
    write_raw(tmp_path / "startup.raw", startup_vectors(input_tau, cm_tau))
    figures = bench.startup(tmp_path, 1.2)
    # an exponential is within its band after tau * ln(step / band), plus the one-period average
    period_ns = 1e9 / bench.F_LO
    assert figures["settle_ns"] == pytest.approx(input_tau * 1e9 * math.log(0.6 / 0.02), abs=period_ns)
    assert figures["cmfb_settle_ns"] == pytest.approx(cm_tau * 1e9 * math.log(0.4 / 0.01), abs=period_ns)


@pytest.mark.parametrize("input_tau, gate_tau", [(2e-9, 6e-9), (6e-9, 2e-9)])
def test_startup_takes_the_slower_of_the_stage_gates(tmp_path, input_tau, gate_tau):
    write_raw(tmp_path / "startup.raw", startup_vectors(input_tau, 2e-9, gate_tau))
    figures = bench.startup(tmp_path, 1.2)
    period_ns = 1e9 / bench.F_LO
    slower = max(input_tau, gate_tau)
    assert figures["settle_ns"] == pytest.approx(slower * 1e9 * math.log(0.6 / 0.02), abs=period_ns)
    assert figures["gate_p_final_v"] == pytest.approx(0.6, abs=0.01)


def test_startup_without_settling_fails(tmp_path):
    write_raw(tmp_path / "startup.raw", startup_vectors(2e-9, 200e-9))
    with pytest.raises(bench.MeasurementError):
        bench.startup(tmp_path, 1.2)


def sweep_vectors(powers, p1db_dbm):
    """RF amplitude steps (three IF periods, then two each) and an IF output compressing as a cubic."""
    period = bench.IF_PERIOD
    bounds = np.concatenate([[0], 3 * period + 2 * period * np.arange(len(powers))])
    time = np.linspace(0, bounds[-1], 150001)
    step = np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(powers) - 1)
    amplitude = np.sqrt(200 * 1e-3 * 10 ** (np.array(powers)[step] / 10))
    x_1db = math.sqrt(2 * 100 * 1e-3 * 10 ** (p1db_dbm / 10))
    output_peak = 3.0 * amplitude - 0.75 * 0.145 * 3.0 / x_1db ** 2 * amplitude ** 3
    return {"time": time, "if_diff": 0.004 + output_peak * np.sin(2 * np.pi * bench.F_IF * time),
            "rf_amplitude": amplitude}


@pytest.mark.parametrize("p1db_dbm", [-13.0, -9.5])
def test_short_compression_sweep(tmp_path, p1db_dbm):
    write_raw(tmp_path / "compress_mismatch.raw", sweep_vectors([-40, -30, -14, -12, -10, -8], p1db_dbm))
    figures = bench.compress_mismatch(tmp_path, 1.2)
    assert figures["ip1db_dbm"] == pytest.approx(p1db_dbm, abs=0.3)
    assert figures["if_offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_short_sweep_that_never_compresses_fails(tmp_path):
    write_raw(tmp_path / "compress_mismatch.raw", sweep_vectors([-40, -30, -14, -12, -10, -8], 0.0))
    with pytest.raises(bench.MeasurementError, match="no 1 dB compression"):
        bench.compress_mismatch(tmp_path, 1.2)


def test_short_sweep_with_too_few_steps_fails(tmp_path):
    write_raw(tmp_path / "compress_mismatch.raw", sweep_vectors([-40, -30, -12], -12.0))
    with pytest.raises(bench.MeasurementError, match="steps"):
        bench.compress_mismatch(tmp_path, 1.2)


def wakeup_vectors(release, fall, tau, stop=250e-9, points=125001, static_settled=True):
    """A woken copy whose tone recovers from a tenth of final with time constant tau after FAST falls."""
    time = np.linspace(0, stop, points)
    peak = 0.02
    recovered = np.where(time < fall, 0.1, 1 - 0.9 * np.exp(-np.clip(time - fall, 0, None) / tau))
    carrier = np.sin(2 * np.pi * bench.F_IF * time)
    static = peak if static_settled else peak * (1 - 0.5 * np.exp(-time / 100e-9))
    return {"time": time, "if_woken": peak * recovered * carrier, "if_static": static * carrier,
            "pd_level": np.where(time < release, 1.2, 0.0), "fast_level": np.where(time < fall, 1.2, 0.0),
            "ibias_pin": np.where(time < release, 0.4, 0.6)}


@pytest.mark.parametrize("release, window, tau", [(32.75e-9, 93.75e-9, 7e-9), (31.75e-9, 62.5e-9, 12e-9)])
def test_wakeup_of_a_known_recovery(tmp_path, release, window, tau):
    write_raw(tmp_path / "wakeup.raw", wakeup_vectors(release, release + window, tau))
    figures = bench.wakeup(tmp_path, 1.2)
    # within 1 dB once 0.9 exp(-t / tau) falls to 1 - 10^(-1/20); the sliding window reports its end
    crossing = window + tau * math.log(0.9 / (1 - 10 ** (-1 / 20)))
    assert crossing * 1e9 <= figures["wakeup_ns"] <= (crossing + bench.IF_PERIOD) * 1e9
    assert figures["fast_fall_ns"] == pytest.approx(window * 1e9, abs=0.01)
    assert figures["ibias_pd_v"] == pytest.approx(0.4)
    assert figures["final_gain_db"] == pytest.approx(bench.conversion_gain_db(0.02, bench.RF_DBM), abs=0.01)


def test_wakeup_without_fast_fall_fails(tmp_path):
    vectors = wakeup_vectors(32.75e-9, 126.5e-9, 7e-9)
    vectors["fast_level"] = np.full_like(vectors["time"], 1.2)
    write_raw(tmp_path / "wakeup.raw", vectors)
    with pytest.raises(bench.MeasurementError, match="FAST"):
        bench.wakeup(tmp_path, 1.2)


def test_wakeup_against_a_moving_reference_fails(tmp_path):
    write_raw(tmp_path / "wakeup.raw", wakeup_vectors(32.75e-9, 126.5e-9, 7e-9, static_settled=False))
    with pytest.raises(bench.MeasurementError, match="reference"):
        bench.wakeup(tmp_path, 1.2)


def test_wakeup_that_never_settles_fails(tmp_path):
    write_raw(tmp_path / "wakeup.raw", wakeup_vectors(32.75e-9, 126.5e-9, 60e-9))
    with pytest.raises(bench.MeasurementError, match="within 1 dB"):
        bench.wakeup(tmp_path, 1.2)
