import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent.parent / "scripts/logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

NAMES = ("checks", "failures")
GOOD = """case power_up: 0 mismatches in 7 checks
mismatch in random at 12.500 ns: EN FAST BOOST READY 1000, expected 1110 (CLK 1, PD 0, edge 2)
checks = 32180
failures = 3
"""


def test_good_text():
    assert logic_bench.parse_counts(GOOD, NAMES) == {"checks": 32180, "failures": 3}


def test_zero_is_read_as_zero():
    assert logic_bench.parse_counts("checks = 10\nfailures = 0\n", NAMES)["failures"] == 0


@pytest.mark.parametrize("text", [
    "checks = 32180\n",
    "checks = 32180\nfailures: 0\n",
    "checks = 32180\nfailures = \n",
    "checks = 32180\nfailures = x\n",
    "checks = 32180\nfailures = 1.5\n",
    "checks = 32180\nfailures = -1\n",
    "checks = 32180\nfailures = 0 0\n",
    "checks = 32180\nfailures = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts(text, NAMES)
