import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def write_gds(path, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nplus(x, y):
    return (1, 0, x, y, x + 1, y + 1)


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x, y, x + 1, y + 1)]


@pytest.mark.parametrize("gap, violated", [(15.0, False), (25.0, True)])
def test_latchup_distance_of_a_known_gap(tmp_path, gap, violated):
    path = write_gds(tmp_path / "one.gds", [nplus(0, 0)] + tie(1 + gap, 0))
    layout, top = rules.read(path)
    # the far edge of the N+ area lies one um further from the tie than the gap
    assert rules.latchup_distance(layout, top) == pytest.approx(gap + 1, abs=0.01)
    assert (rules.check(path) > 0) == violated


@pytest.mark.parametrize("first, second", [(4.0, 12.0), (12.0, 4.0)])
def test_latchup_takes_the_worst_area_in_either_order(tmp_path, first, second):
    shapes = [nplus(0, 0), nplus(0, 40)] + tie(1 + first, 0) + tie(1 + second, 40)
    layout, top = rules.read(write_gds(tmp_path / "two.gds", shapes))
    assert rules.latchup_distance(layout, top) == pytest.approx(max(first, second) + 1, abs=0.01)


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    shapes = [nplus(0, 0), (31, 0, -2, -2, 3, 3), nplus(60, 0)] + tie(62, 0)
    layout, top = rules.read(write_gds(tmp_path / "well.gds", shapes))
    assert rules.latchup_distance(layout, top) == pytest.approx(2.0, abs=0.01)


def metal2_pair(space, wide=0.5, run=2.0):
    return [(10, 0, 0, 0, wide, run), (10, 0, wide + space, 0, wide + space + 0.2, run)]


@pytest.mark.parametrize("space, violated", [(0.2, True), (0.3, False)])
def test_wide_metal_space_of_a_known_gap(tmp_path, space, violated):
    path = write_gds(tmp_path / "metal.gds", metal2_pair(space) + [nplus(0, 10)] + tie(3, 10))
    layout, top = rules.read(path)
    assert rules.wide_metal_space(layout, top, (10, 0), 0.39, 1.0, 0.24) == pytest.approx(space, abs=1e-3)
    assert (rules.check(path) > 0) == violated


@pytest.mark.parametrize("wide, run", [(0.3, 2.0), (0.5, 0.8)])
def test_narrow_lines_and_short_runs_are_not_wide_spaces(tmp_path, wide, run):
    layout, top = rules.read(write_gds(tmp_path / "narrow.gds", metal2_pair(0.2, wide, run)))
    assert rules.wide_metal_space(layout, top, (10, 0), 0.39, 1.0, 0.24) is None


def test_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert rules.main([str(path)]) == 1


def test_layout_without_nplus_fails(tmp_path):
    assert rules.main([str(write_gds(tmp_path / "empty.gds", metal2_pair(0.3)))]) == 1
