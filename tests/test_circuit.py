import pytest

from makring import circuit
from makring.signals import MeasurementError

TOP = """.subckt makring RFP RFN IFP IFN VDD VSS
Xanalog RFP RFN IFP IFN VDD VSS makring_analog
Cwire_rfp RFP VSS 40f
Cwire_ifp IFP VSS 30f
.ends makring
"""

AMPLIFIER = """.subckt if_amp XP XN IFP IFN VDD VSS
XCH1 XP XN cap_cmim w=31.6u l=31.6u
XCH2 XN XP cap_cmim w=31.6u l=31.6u
.ends if_amp
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    monkeypatch.setattr(circuit, "ROOT", tmp_path)
    return tmp_path / "ip"


def test_wire_loads_are_read_by_net(project):
    (project / "makring.spice").write_text(TOP)
    assert circuit.wire_loads() == {"rfp": "40f", "ifp": "30f"}
    assert circuit.wire_lines(["ifp", "rfp"]) == "Cwire_ifp ifp 0 30f\nCwire_rfp rfp 0 40f"


def test_a_net_without_a_wire_load_fails(project):
    (project / "makring.spice").write_text(TOP)
    with pytest.raises(MeasurementError, match="xp"):
        circuit.wire_lines(["rfp", "xp"])


def test_a_top_level_without_wire_loads_fails(project):
    (project / "makring.spice").write_text(TOP.replace("Cwire", "* Cwire"))
    with pytest.raises(MeasurementError):
        circuit.wire_loads()


def test_hold_plates_keep_their_antiparallel_order(project):
    (project / "if_amp.spice").write_text(AMPLIFIER)
    assert circuit.hold_plates("hp", "hn") == ("Xxch1 hp hn cap_cmim w=31.6u l=31.6u\n"
                                               "Xxch2 hn hp cap_cmim w=31.6u l=31.6u")


def test_a_hold_plate_on_another_net_fails(project):
    (project / "if_amp.spice").write_text(AMPLIFIER.replace("XCH2 XN XP", "XCH2 XN GP"))
    with pytest.raises(MeasurementError, match="XCH2"):
        circuit.hold_plates("xp", "xn")
