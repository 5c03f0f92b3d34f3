import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import rails  # noqa: E402

METAL1, METAL2, VIA1 = (8, 0), (10, 0), (19, 0)
METAL_PITCH = rails.METALS["metal1"][1]


def write_gds(path, boxes, labels):
    """boxes: ((layer, datatype), x1, y1, x2, y2) in um; labels: (text, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), *box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(layer, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def column(mesh, x):
    """Metal1 nodes across the wire at x um"""
    i = int(x / METAL_PITCH)
    return [node for (layer, (ci, _)), node in mesh.index.items() if layer == "metal1" and ci == i]


def drop_at(mesh, x, current):
    """Mean potential (V) across the wire at x um with current (A) drawn evenly across it"""
    nodes = column(mesh, x)
    potential = mesh.solve([(node, -current / len(nodes)) for node in nodes])
    return sum(potential[node] for node in nodes) / len(nodes)


def test_metal1_rail_of_known_resistance(tmp_path):
    # 20 um of 1 um Metal1 from the pin to a contact: 20 squares at 0.110 ohm
    gds = write_gds(tmp_path / "rail.gds", [(METAL1, 0, 0, 20.2, 1)],
                    [("VDD", 8, 0.05, 0.5)])
    mesh = rails.Mesh(gds, "vdd")
    assert -drop_at(mesh, 20.05, 1e-3) == pytest.approx(20 * 0.110e-3, rel=0.02)


def test_a_cut_adds_its_resistance(tmp_path):
    boxes = [(METAL2, 0, 0, 10.2, 1), (VIA1, 9.9, 0.4, 10.1, 0.6), (METAL1, 9.8, 0, 10.2, 1)]
    gds = write_gds(tmp_path / "cut.gds", boxes, [("VSS", 10, 0.05, 0.5)])
    mesh = rails.Mesh(gds, "vss")
    assert mesh.via_count["via1"] == 1
    assert -drop_at(mesh, 10.05, 1e-3) == pytest.approx((10 * 0.088 + 9.0) * 1e-3, rel=0.03)


@pytest.mark.parametrize("near, far", [(5.0, 15.0), (15.0, 5.0)])
def test_the_farther_tap_drops_more_in_either_order(tmp_path, near, far):
    gds = write_gds(tmp_path / "two.gds", [(METAL1, 0, 0, 20.2, 1)],
                    [("VDD", 8, 0.05, 0.5)])
    mesh = rails.Mesh(gds, "vdd")
    taps = {x: column(mesh, x) for x in (near, far)}
    potential = mesh.solve([(node, -1e-3 / len(nodes)) for nodes in taps.values() for node in nodes])
    drop = {x: -sum(potential[node] for node in nodes) / len(nodes) for x, nodes in taps.items()}
    low, high = sorted((near, far))
    # both currents cross the first stretch, one of them the second
    assert drop[low] == pytest.approx(2 * low * 0.110e-3, rel=0.02)
    assert drop[high] == pytest.approx((2 * low + high - low) * 0.110e-3, rel=0.02)


def test_a_missing_pin_fails(tmp_path):
    gds = write_gds(tmp_path / "none.gds", [(METAL1, 0, 0, 5, 1)], [("VSS", 8, 0.5, 0.5)])
    with pytest.raises(SystemExit):
        rails.Mesh(gds, "vdd")


def test_cut_counts_follow_the_array_rules():
    assert rails.cuts("via3", 2.0, 9.7) == 4 * 20
    assert rails.cuts("via1", 10.0, 0.88) == 2 * 24
    assert rails.cuts("topvia1", 2.0, 9.7) == 2 * 11


def test_wiring_resistance_adds_wire_and_cuts():
    segments = [("metal1", 20.0, 1.0), ("via1", 0, 0, 5)]
    assert rails.path_resistance(segments) == pytest.approx(2.2 + 1.8)


def test_schematic_devices_on_the_supplies():
    devices = {device["name"]: device for device in rails.schematic_devices(rails.SCHEMATIC.read_text())}
    assert devices["XPCP"]["gate"] == "ctrl" and devices["XPCP"]["other"] == "ifp"
    assert devices["XPCN"]["other"] == "ifn" and devices["XPCN"]["supply"] == "vdd"
    assert devices["XMT"]["other"] == "xstage_tail" and devices["XMT"]["supply"] == "vss"
    # XRVB meets XRVM on a net of its own, which LVS merges away
    assert devices["XRVB"]["other"] == "xcmfb_vref"
    # XRS meets XRDR, which is narrower, so LVS keeps the net between them
    assert devices["XRS"]["other"] == "xstage_srep"
    assert "XSGP" not in devices and "XM1" not in devices


EXT = """scale 1000 1 0.5
device msubckt sg13_lv_pmos 200 400 201 401 l=100 w=200 "label8x" "a_1_2#" 200 0 "label8x" 200 7600,276 "label2x" 200 7600,276
device rsubckt rppd 1000 7400 1001 7401 w=400 l=5360 "label9x" "a_9_9#" 0 0 "label8x" 400 1,1 "a_5_5#" 400 1,1
device rsubckt rppd 1470 7400 1471 7401 w=400 l=5360 "label9x" "a_9_8#" 0 0 "a_5_5#" 400 1,1 "label2x" 400 1,1
"""


def test_ext_devices_place_fingers_and_follow_resistor_chains(tmp_path):
    ext = tmp_path / "flat.ext"
    ext.write_text(EXT)
    names = {"label8x": "VDD", "label2x": "IFP", "a_1_2": "ctrl", "label9x": "VSS"}
    fingers = rails.ext_devices(ext, names)
    mos = fingers[0]
    assert mos["gate"] == "ctrl" and mos["terminals"] == ("vdd", "ifp")
    assert mos["box"] == pytest.approx((0.4, 2.0, 2.1, 3.0))
    assert fingers[1]["chain"] == ("vdd", "ifp")


def test_garbled_ext_fails(tmp_path):
    ext = tmp_path / "flat.ext"
    ext.write_text(EXT.replace("scale 1000 1 0.5\n", ""))
    with pytest.raises(SystemExit):
        rails.ext_devices(ext, {})
