import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* amp, extracted by Magic
.subckt amp IN OUT VDD VSS
X0 tail IN VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=0.5u pre_layout=0
X1 VSS IN tail VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=2u l=0.5u pre_layout=0
X2 tail IN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X3 OUT tail VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X4 IN OUT VSS rppd l=9.5u w=0.5u
Cw0 tail VSS 1.5e-15
.ends
"""


def merged_devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmos")]


def test_fingers_with_swapped_ends_merge_into_one_device():
    text, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (4, 3)
    first = merged_devices(text)[0]
    assert first[1:6] == ["tail", "IN", "VSS", "VSS", "sg13_lv_nmos"]
    sizes = dict(item.split("=") for item in first[6:])
    assert float(sizes["w"]) == pytest.approx(4e-6)
    assert sizes["ng"] == "2"
    # the second finger's source is the first's drain, so its 0.2p source area joins the drain
    assert float(sizes["ad"]) == pytest.approx(0.8e-12)
    assert float(sizes["as"]) == pytest.approx(0.4e-12)
    assert float(sizes["pd"]) == pytest.approx(5.6e-6)


def test_another_length_or_gate_stays_apart():
    devices = merged_devices(merge_fingers.merge(NETLIST)[0])
    lengths = sorted((device[2], dict(item.split("=") for item in device[6:])["l"]) for device in devices)
    assert lengths == [("IN", "1.3e-07"), ("IN", "5e-07"), ("tail", "5e-07")]


def test_other_lines_pass_unchanged():
    text = merge_fingers.merge(NETLIST)[0]
    assert "X4 IN OUT VSS rppd l=9.5u w=0.5u" in text
    assert "Cw0 tail VSS 1.5e-15" in text
    assert text.index("Xmos") < text.index(".ends")


@pytest.mark.parametrize("broken", [
    "X0 tail IN VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2q l=0.5u",
    "X0 tail IN VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p w=2u l=0.5u",
    "X0 tail IN VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=2u l=0.5u ng=2",
])
def test_a_garbled_device_line_fails(broken):
    lines = NETLIST.splitlines()
    lines[2] = broken
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("\n".join(lines))


def test_a_cut_netlist_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError, match="ends"):
        merge_fingers.merge(NETLIST.replace(".ends", ""))
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
