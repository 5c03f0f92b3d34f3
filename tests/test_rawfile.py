import numpy as np
import pytest

from makring import rawfile
from rawwriter import write_raw

SHORT_ASCII = {"time": [0, 1e-9, 2e-9], "v(out)": [0.1, 0.2, -0.3]}


def test_binary_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": np.sin(time * 1e9)})
    data = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(data["time"], time)
    assert np.allclose(data["v(out)"], np.sin(time * 1e9))


def test_ascii_case(tmp_path):
    write_raw(tmp_path / "a.raw", SHORT_ASCII, ascii=True)
    data = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(data["v(out)"], [0.1, 0.2, -0.3])
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])


def test_truncated_binary_fails(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time})
    content = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(tmp_path / "cut.raw")


def test_truncated_ascii_fails(tmp_path):
    write_raw(tmp_path / "a.raw", SHORT_ASCII, ascii=True)
    text = (tmp_path / "a.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "cut.raw")


def test_garbled_header_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time})
    content = (tmp_path / "a.raw").read_bytes().replace(b"No. Points: 11", b"No. Points: x1")
    (tmp_path / "bad.raw").write_bytes(content)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "bad.raw")


def test_garbled_values_fail(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    values = time.copy()
    values[5] = np.nan
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": values})
    with pytest.raises(rawfile.RawFileError, match="finite"):
        rawfile.read(tmp_path / "a.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "empty.raw")
