import math

import numpy as np
import pytest

from makring import noise
from makring.signals import MeasurementError
from rawwriter import write_raw

FREQUENCIES = [1e6, 30e6, 100e6]
AT_IF = 1

# DEVICE DENSITIES AT THE IF
# V/sqrt(Hz), each device with one generator vector as ngspice writes them
DEVICES = {
    "rrfp": 2e-9,
    "rrfn": 2e-9,
    "n.xquad.xmpp.nsg13_lv_nmos": 3e-9,
    "n.xquad.xmnn.nsg13_lv_nmos": 3e-9,
    "n.xquad.xmpn.nsg13_lv_nmos": 1e-12,
    "n.xquad.xmnp.nsg13_lv_nmos": 1e-12,
    "n.xif.xstage.xm1.nsg13_lv_nmos": 9e-9,
    "n.xif.xstage.xm2.nsg13_lv_nmos": 9e-9,
    "n.xif.xstage.xpbp.nsg13_lv_pmos": 5e-9,
    "n.xif.xstage.xpbn.nsg13_lv_pmos": 5e-9,
    "n.xif.xstage.xpcp.nsg13_lv_pmos": 7e-9,
    "n.xif.xstage.xpcn.nsg13_lv_pmos": 7e-9,
    "n.xif.xstage.xrlp.nr1": 2e-9,
    "n.xif.xstage.xrln.nr1": 2e-9,
    "n.xif.xstage.xrip.nr1": 6e-9,
    "n.xif.xstage.xrin.nr1": 6e-9,
    "n.xif.xcmfb.xrsp.nr1": 5e-10,
    "n.xif.xcmfb.xrsn.nr1": 5e-10,
    "n.xif.xstage.xmt.nsg13_lv_nmos": 4e-9,
    "rload": 4e-9,
}


def generator(name):
    if name.startswith("r"):
        return name + "_thermal"
    if name.endswith("nr1"):
        return name + "_body"
    return name + "_idid"


def spectrum(devices=None, total=None):
    """Noise spectrum plot with the given densities at the IF, the total as their power sum."""
    devices = dict(DEVICES if devices is None else devices)
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in devices.values()))
    scale = np.array([3.0, 1.0, 0.5])
    vectors = {"frequency": np.array(FREQUENCIES), "onoise_spectrum": total * scale}
    for name, value in devices.items():
        vectors["onoise_" + name] = value * scale
        vectors["onoise_" + generator(name)] = 0.9 * value * scale
    return vectors


def evaluate(vectors):
    return noise.figures(*noise.contributions(vectors))


def with_sources(positive, negative):
    """Spectrum with new source densities and the same total, which the tail device takes up."""
    tail = "n.xif.xstage.xmt.nsg13_lv_nmos"
    devices = dict(DEVICES, rrfp=positive, rrfn=negative)
    total_power = sum(value ** 2 for value in DEVICES.values())
    devices[tail] = math.sqrt(total_power - sum(value ** 2 for name, value in devices.items() if name != tail))
    return spectrum(devices)


# KNOWN ANSWER
def test_known_ratio_gives_known_figure():
    devices = {name: 1.0 for names in noise.GROUPS.values() for name in names}
    devices["n.xif.xstage.xmt.nsg13_lv_nmos"] = 4.0
    total_power = sum(value ** 2 for value in devices.values())
    values = evaluate(spectrum(devices))
    assert values["nf_dsb_db"] == pytest.approx(10 * math.log10(total_power / 2.0), abs=1e-9)
    assert values["source_noise_share_pct"] == pytest.approx(200 / total_power)
    assert values["rppd_noise_share_pct"] == pytest.approx(400 / total_power)
    assert values["rhigh_noise_share_pct"] == pytest.approx(200 / total_power)


def test_shares_of_the_reference_case():
    values = evaluate(spectrum())
    total_power = sum(value ** 2 for value in DEVICES.values())
    assert values["output_noise_nv"] == pytest.approx(1e9 * math.sqrt(total_power))
    assert values["nf_dsb_db"] == pytest.approx(10 * math.log10(total_power / 8e-18))
    assert values["load_noise_share_pct"] == pytest.approx(100 * 8e-18 / total_power)
    assert values["rif_noise_share_pct"] == pytest.approx(100 * 72e-18 / total_power)
    assert values["rppd_noise_share_pct"] == pytest.approx(100 * 80e-18 / total_power)
    assert values["pair_noise_share_pct"] == pytest.approx(100 * 162e-18 / total_power)


def test_twice_the_source_power_moves_the_figure_by_3_db():
    reference = evaluate(spectrum())["nf_dsb_db"]
    doubled = evaluate(with_sources(2e-9 * math.sqrt(2), 2e-9 * math.sqrt(2)))["nf_dsb_db"]
    assert reference - doubled == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert abs(doubled - reference) > 3.0


def test_unequal_sources_in_both_orders():
    first = evaluate(with_sources(1e-9, 3e-9))
    second = evaluate(with_sources(3e-9, 1e-9))
    assert first["nf_dsb_db"] == pytest.approx(second["nf_dsb_db"])
    total_power = sum(value ** 2 for value in DEVICES.values())
    assert first["nf_dsb_db"] == pytest.approx(10 * math.log10(total_power / 10e-18))


def test_figure_is_read_at_the_if_point():
    vectors = spectrum()
    vectors["onoise_rrfp"] = np.array([2e-9, 2e-9, 9e-9])
    vectors["onoise_rrfn"] = np.array([9e-9, 2e-9, 2e-9])
    assert evaluate(vectors)["nf_dsb_db"] == pytest.approx(evaluate(spectrum())["nf_dsb_db"])


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("name", ["onoise_rrfn", "onoise_spectrum", "frequency",
                                  "onoise_n.xif.xcmfb.xrsp.nr1", "onoise_n.xif.xstage.xrip.nr1"])
def test_missing_vector_fails(name):
    vectors = spectrum()
    del vectors[name]
    with pytest.raises(MeasurementError):
        evaluate(vectors)


def test_devices_that_do_not_add_up_fail():
    with pytest.raises(MeasurementError, match="add up"):
        evaluate(spectrum(total=2 * math.sqrt(sum(value ** 2 for value in DEVICES.values()))))


def test_nan_density_fails():
    vectors = spectrum()
    vectors["onoise_n.xif.xstage.xm1.nsg13_lv_nmos"][AT_IF] = float("nan")
    with pytest.raises(MeasurementError):
        evaluate(vectors)


def test_negative_density_fails():
    vectors = spectrum()
    vectors["onoise_rrfp"] = -vectors["onoise_rrfp"]
    with pytest.raises(MeasurementError, match="rrfp"):
        evaluate(vectors)


def test_no_point_at_the_if_fails():
    vectors = spectrum()
    vectors["frequency"] = np.array([1e6, 31e6, 100e6])
    with pytest.raises(MeasurementError, match="30 MHz"):
        evaluate(vectors)


def test_short_vector_fails():
    vectors = spectrum()
    vectors["onoise_rload"] = vectors["onoise_rload"][:2]
    with pytest.raises(MeasurementError, match="points"):
        evaluate(vectors)


def test_generator_without_its_device_fails():
    vectors = spectrum()
    del vectors["onoise_n.xif.xcmfb.xrsp.nr1"]
    assert "onoise_n.xif.xcmfb.xrsp.nr1_body" in vectors
    with pytest.raises(MeasurementError, match="xrsp"):
        evaluate(vectors)


# SILENT RESISTORS
@pytest.mark.parametrize("group", ["load", "rif", "rhigh", "source"])
def test_silent_group_fails(group):
    devices = dict(DEVICES)
    for name in noise.GROUPS[group]:
        devices[name] = 0.0
    with pytest.raises(MeasurementError, match=group):
        evaluate(spectrum(devices))


# RAW FILES
def raw_vectors():
    return {name: np.asarray(value) for name, value in spectrum().items()}


def test_raw_file_round_trip(tmp_path):
    write_raw(tmp_path / "noise_if.raw", raw_vectors())
    assert noise.read(tmp_path / "noise_if.raw") == pytest.approx(evaluate(spectrum()))


def test_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "noise_if.raw", raw_vectors())
    content = (tmp_path / "noise_if.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-40])
    with pytest.raises(MeasurementError, match="unreadable"):
        noise.read(tmp_path / "cut.raw")


def test_absent_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read(tmp_path / "noise_if.raw")


def test_band_figure(tmp_path):
    rates = np.array([1e6, 10e6, 100e6])
    write_raw(tmp_path / "band.raw", {"frequency": rates, "onoise_spectrum": [40e-9, 20e-9, 10e-9],
                                      "onoise_rrfp": [2e-9, 2e-9, 1e-9], "onoise_rrfn": [2e-9, 2e-9, 1e-9]})
    result = noise.band(tmp_path / "band.raw")
    assert result["nf_dsb_db"] == pytest.approx(10 * np.log10([200, 50, 50]))


def test_band_that_misses_the_if_fails(tmp_path):
    write_raw(tmp_path / "band.raw", {"frequency": [1e6, 10e6], "onoise_spectrum": [40e-9, 20e-9],
                                      "onoise_rrfp": [2e-9, 2e-9], "onoise_rrfn": [2e-9, 2e-9]})
    with pytest.raises(MeasurementError, match="span"):
        noise.band(tmp_path / "band.raw")


# SOLVER
def test_sparse_log_passes():
    noise.solvers("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1\n")


@pytest.mark.parametrize("log", ["Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n",
                                 "No. of Data Rows : 1\n"])
def test_klu_or_unknown_solver_fails(log):
    with pytest.raises(MeasurementError):
        noise.solvers(log)
