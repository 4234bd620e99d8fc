from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from galena_tank.design import load
from galena_tank.inductor.recognise import RecognitionError, recognise
from galena_tank.primitives.spiral import draw, outline, turn_boxes
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import gds_layer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spiral"
DESIGNS = [ROOT / "design" / "lcvco.yaml", CASES / "probe_9um.yaml", CASES / "narrow_three_turns.yaml",
           CASES / "wide_two_turns.yaml", CASES / "bridged_strapped.yaml"]


def write(spiral, path, underpass=None):
    writer = Writer()
    writer.add_design(draw(spiral, "spiral", underpass=underpass))
    writer.write(str(path), "spiral")
    return path


def edit(path, change):
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout, layout.cell("spiral"))
    layout.write(str(path))
    return path


def layer(layout, name):
    return layout.layer(*gds_layer(name))


@pytest.mark.parametrize("case", DESIGNS, ids=lambda path: path.stem)
def test_geometry_matches_yaml(case, tmp_path):
    spiral = load(case).spiral
    found = recognise(write(spiral, tmp_path / "spiral.gds"))
    assert (found.width, found.spacing, found.inner_diameter, found.turns) == (
        spiral.width, spiral.spacing, spiral.inner_diameter, spiral.turns)
    assert (found.stack, found.style) == (spiral.stack, spiral.style)
    assert found.pieces == (spiral.turns if spiral.style == "bridged" else 1)


def test_single_turn_has_no_spacing(tmp_path):
    spiral = load(CASES / "one_turn.yaml").spiral
    found = recognise(write(spiral, tmp_path / "spiral.gds"))
    assert (found.width, found.spacing, found.inner_diameter, found.turns) == (10, 0, 60, 1)


def test_underpass_layer(tmp_path):
    spiral = load(CASES / "one_piece_strapped.yaml").spiral
    assert recognise(write(spiral, tmp_path / "metal5.gds")).underpass == "Metal5"
    assert recognise(write(spiral, tmp_path / "tm1.gds", underpass=["TopMetal1"])).underpass == "TopMetal1"


def test_missing_file(tmp_path):
    with pytest.raises(RecognitionError, match="cannot read"):
        recognise(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RecognitionError, match="cannot read"):
        recognise(path)


def test_no_marker(tmp_path):
    path = write(load(DESIGNS[0]).spiral, tmp_path / "spiral.gds")
    edit(path, lambda layout, cell: cell.shapes(layer(layout, "IND")).clear())
    with pytest.raises(RecognitionError, match="no IND marker"):
        recognise(path)


def test_no_spiral_under_marker(tmp_path):
    path = tmp_path / "empty.gds"
    layout = kdb.Layout()
    cell = layout.create_cell("spiral")
    cell.shapes(layer(layout, "IND")).insert(kdb.Box(0, 0, 100000, 100000))
    cell.shapes(layer(layout, "TopMetal2")).insert(kdb.Box(200000, 0, 210000, 10000))
    layout.write(str(path))
    with pytest.raises(RecognitionError, match="no TopMetal2 spiral under the IND marker"):
        recognise(path)


def test_missing_segment(tmp_path):
    spiral = load(DESIGNS[0]).spiral
    top_side = turn_boxes(outline(spiral))[1][2]
    path = write(spiral, tmp_path / "spiral.gds")

    def cut(layout, cell):
        metal = kdb.Region(cell.shapes(layer(layout, "TopMetal2")))
        cell.shapes(layer(layout, "TopMetal2")).clear()
        cell.shapes(layer(layout, "TopMetal2")).insert(
            metal - kdb.Region(kdb.Box(top_side.x0 + 20000, top_side.y0, top_side.x0 + 40000, top_side.y1)))

    edit(path, cut)
    with pytest.raises(RecognitionError, match="broken, LA and LB are not connected"):
        recognise(path)


def test_missing_bridge(tmp_path):
    spiral = replace(load(DESIGNS[0]).spiral, style="bridged")
    path = write(spiral, tmp_path / "spiral.gds")

    def drop_vias(layout, cell):
        cell.shapes(layer(layout, "TopVia2")).clear()

    edit(path, drop_vias)
    with pytest.raises(RecognitionError, match="broken"):
        recognise(path)


def test_foreign_layer_under_marker(tmp_path):
    path = write(load(DESIGNS[0]).spiral, tmp_path / "spiral.gds")
    edit(path, lambda layout, cell: cell.shapes(layer(layout, "Metal1")).insert(kdb.Box(120000, 120000, 121000, 121000)))
    with pytest.raises(RecognitionError, match="layers other than the spiral's lie under IND: 8/0"):
        recognise(path)


def _widen_right_side(path, spiral, amount):
    right_side = turn_boxes(outline(spiral))[0][3]

    def widen(layout, cell):
        cell.shapes(layer(layout, "TopMetal2")).insert(
            kdb.Box(right_side.x0 - amount, right_side.y0, right_side.x0, right_side.y1))

    return edit(path, widen)


def test_uneven_width_just_past_limit(tmp_path):
    spiral = load(DESIGNS[0]).spiral
    path = _widen_right_side(write(spiral, tmp_path / "spiral.gds"), spiral, 2)
    with pytest.raises(RecognitionError, match="line width is uneven"):
        recognise(path)


def test_uneven_width_at_limit(tmp_path):
    spiral = load(DESIGNS[0]).spiral
    path = _widen_right_side(write(spiral, tmp_path / "spiral.gds"), spiral, 1)
    assert recognise(path).turns == spiral.turns


def test_missing_port_label(tmp_path):
    path = write(load(DESIGNS[0]).spiral, tmp_path / "spiral.gds")
    edit(path, lambda layout, cell: cell.shapes(layer(layout, "TopMetal2.text")).clear())
    with pytest.raises(RecognitionError, match="expected one TopMetal2 label LA, found 0"):
        recognise(path)
