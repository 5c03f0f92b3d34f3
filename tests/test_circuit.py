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


MACRO = """.subckt makring_analog LOP IFP VDD VSS
Xbuffer LOP DP VDD VSS lo_buffer
Xif DP IFP VDD VSS if_amp
.ends makring_analog
"""

EXTRACTED = """* flat extractions
.subckt lo_buffer LOP DP VDD VSS
X0 DP LOP VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 DP VSS 2e-15
Cw1 DP xinner 1e-15
.ends
.subckt if_amp XP IFP VDD VSS
Cw0 XP VSS 3e-15
.ends
.subckt makring_analog LOP IFP VDD VSS
Cw0 dp VSS 2e-15
Cw1 dp xbuffer_xinner 1e-15
Cw2 dp VSS 3e-15
Cw3 dp VDD 4.5e-15
Cw4 IFP VSS 1e-15
.ends
"""


def test_route_load_is_the_macro_less_its_blocks(project):
    (project / "makring_analog.spice").write_text(MACRO)
    (project / "makring.spice").write_text(TOP)
    routes = circuit.route_loads(EXTRACTED)
    assert routes["dp"] == pytest.approx(4.5e-15)
    assert routes["ifp"] == pytest.approx(1e-15)
    lines = circuit.wire_lines(["ifp", "dp"], EXTRACTED).splitlines()
    assert lines == ["Cwire_ifp ifp 0 30f", "Croute_ifp ifp 0 1e-15", "Croute_dp dp 0 4.5e-15"]


def test_a_macro_with_less_capacitance_than_its_blocks_fails(project):
    (project / "makring_analog.spice").write_text(MACRO)
    with pytest.raises(MeasurementError, match="dp"):
        circuit.route_loads(EXTRACTED.replace("Cw3 dp VDD 4.5e-15", "Cw3 dp VDD -1.5e-15"))


def test_a_macro_missing_from_the_netlist_fails(project):
    (project / "makring_analog.spice").write_text(MACRO)
    with pytest.raises(MeasurementError, match="makring_analog"):
        circuit.route_loads(EXTRACTED.split(".subckt makring_analog")[0])


def test_a_garbled_capacitor_line_fails(project):
    (project / "makring_analog.spice").write_text(MACRO)
    with pytest.raises(MeasurementError, match="unreadable"):
        circuit.route_loads(EXTRACTED.replace("Cw4 IFP VSS 1e-15", "Cw4 IFP VSS 1f5"))


SCHEMATIC_MACRO = """.subckt makring_analog LOP IFP VDD VSS
Xif DP IFP VDD VSS if_amp
.ends
"""


def test_inner_net_is_flat_in_an_extraction_and_dotted_in_a_schematic():
    assert circuit.inner_net(EXTRACTED, "makring_analog", "xbuffer.xinner") == "xbuffer_xinner"
    assert circuit.inner_net(SCHEMATIC_MACRO, "makring_analog", "xif.xstage.cm") == "xif.xstage.cm"
    with pytest.raises(MeasurementError, match="xcore"):
        circuit.inner_net(SCHEMATIC_MACRO, "makring_analog", "xcore.vb")


def test_a_schematic_macro_gives_its_inner_nets_no_route(project):
    (project / "makring_analog.spice").write_text(MACRO)
    (project / "makring.spice").write_text(TOP)
    buffer = ".subckt lo_buffer LOP DP VDD VSS\nX0 DP LOP VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    schematic = MACRO + buffer + AMPLIFIER.replace("XP XN IFP IFN", "DP IFP")
    assert circuit.wire_lines(["ifp", "dp"], schematic) == "Cwire_ifp ifp 0 30f"
    with pytest.raises(MeasurementError, match="dp"):
        circuit.wire_lines(["ifp", "dp"])
