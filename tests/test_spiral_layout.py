from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from galena_tank.design import DesignError, load
from galena_tank.inductor.recognise import recognise
from galena_tank.primitives import spiral as generator
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import gds_layer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spiral"
BASE = load(ROOT / "design" / "lcvco.yaml").spiral
VARIANTS = [("single", "one_piece", None), ("single", "bridged", None), ("strapped", "one_piece", None),
            ("strapped", "bridged", None), ("strapped", "one_piece", ["TopMetal1"]),
            ("strapped", "bridged", ["TopMetal1"])]
SPIRAL_LAYERS = {gds_layer(name) for name in ("TopMetal2", "TopMetal1", "TopVia2", "TopVia1", "Metal5", "Via4",
                                              "Metal4", "IND", "IND.pin", "IND.text", "TEXT")}


def build(spiral, tmp_path, underpass=None):
    writer = Writer()
    designs = generator.layout(replace(load(ROOT / "design" / "lcvco.yaml"), spiral=spiral), "spiral") \
        if underpass is None else [generator.draw(spiral, "spiral", underpass=underpass)]
    for design in designs:
        writer.add_design(design)
    path = tmp_path / "spiral.gds"
    writer.write(str(path), "spiral")
    layout = kdb.Layout()
    layout.read(str(path))
    return path, layout, layout.cell("spiral")


def region(layout, cell, name):
    index = layout.find_layer(*gds_layer(name))
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def texts(layout, cell, name):
    index = layout.find_layer(*gds_layer(name))
    if index is None:
        return {}
    return {shape.text.string: shape.text for shape in cell.shapes(index).each(kdb.Shapes.STexts)}


@pytest.mark.parametrize("stack, style, underpass", VARIANTS,
                         ids=lambda value: "-".join(value) if isinstance(value, list) else str(value))
def test_shapes(stack, style, underpass, tmp_path):
    spiral = replace(BASE, stack=stack, style=style)
    path, layout, cell = build(spiral, tmp_path, underpass)
    assert [item.name for item in layout.each_cell()] == ["spiral"]

    marker = region(layout, cell, "IND")
    assert marker.count() == 1 and marker.merged().count() == 1
    box = marker.bbox()

    # ports on the marker's bottom edge and on spiral metal
    metal = (region(layout, cell, "TopMetal2") + region(layout, cell, "TopMetal1") + region(layout, cell, "Metal5")) & marker
    pins = region(layout, cell, "IND.pin")
    assert pins.count() == 2
    for pin in pins.each():
        assert pin.bbox().bottom == box.bottom and box.contains(pin.bbox().p2)
        assert not (metal & kdb.Region(pin)).is_empty()

    labels = texts(layout, cell, "IND.text")
    assert sorted(labels) == ["LA", "LB"]
    for text in labels.values():
        assert pins.interacting(kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1
    device = texts(layout, cell, "TEXT")
    assert list(device) == ["inductor2"] and box.contains(kdb.Point(device["inductor2"].x, device["inductor2"].y))

    # leads and their labels outside the marker
    leads = texts(layout, cell, "TopMetal2.text")
    assert sorted(leads) == ["LA", "LB"]
    for text in leads.values():
        assert not box.contains(kdb.Point(text.x, text.y))
    tie = texts(layout, cell, "Metal1.text")
    assert list(tie) == ["VSS"] and not box.contains(kdb.Point(tie["VSS"].x, tie["VSS"].y))

    # nothing else under the marker
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in SPIRAL_LAYERS:
            assert (kdb.Region(cell.shapes(index)) & marker).is_empty(), f"{info} under IND"

    # turns and pieces
    found = recognise(path)
    assert found.turns == spiral.turns
    assert found.pieces == (spiral.turns if style == "bridged" else 1)
    assert found.underpass == (underpass[0] if underpass else {"single": "TopMetal1", "strapped": "Metal5"}[stack])


def test_strapped_vias_along_every_segment(tmp_path):
    _, layout, cell = build(replace(BASE, stack="strapped"), tmp_path)
    vias = region(layout, cell, "TopVia2")
    shape = generator.outline(BASE)
    for sides in generator.turn_boxes(shape):
        for side in sides:
            assert not (vias & kdb.Region(kdb.Box(side.x0, side.y0, side.x1, side.y1))).is_empty()


def test_bridges_join_turns_on_topmetal1(tmp_path):
    _, layout, cell = build(replace(BASE, style="bridged"), tmp_path)
    topmetal2 = region(layout, cell, "TopMetal2") & region(layout, cell, "IND")
    assert topmetal2.merged().count() == BASE.turns
    bridges = region(layout, cell, "TopMetal1").merged()
    # the underpass and one bridge between each pair of turns
    assert bridges.count() == BASE.turns
    joined = [bridge for bridge in bridges.each() if topmetal2.interacting(kdb.Region(bridge)).count() == 2]
    assert len(joined) == BASE.turns - 1


def test_on_grid(tmp_path):
    spiral = replace(BASE, width=9.005, spacing=5.005, inner_diameter=100.005, style="bridged")
    _, layout, cell = build(spiral, tmp_path)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons):
            box = shape.bbox()
            assert all(value % generator.GRID == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("case", ["probe_9um", "narrow_three_turns", "wide_two_turns", "one_turn"])
def test_valid_geometries_build(case, tmp_path):
    spiral = load(CASES / f"{case}.yaml").spiral
    for stack in ("single", "strapped"):
        for style in ("one_piece", "bridged"):
            build(replace(spiral, stack=stack, style=style), tmp_path)


@pytest.mark.parametrize("field, good, bad, message", [
    ("width", 2.0, 1.995, "under the TopMetal2 minimum"),
    ("spacing", 2.0, 1.995, "under the TopMetal2 minimum"),
    ("inner_diameter", 14.0, 13.995, "leaves no room for the jogs"),
    ("width", 2.005, 2.001, "off the 5 nm grid"),
])
def test_limits(field, good, bad, message, tmp_path):
    narrow = replace(BASE, width=3.0, spacing=4.0, inner_diameter=30.0)
    build(replace(narrow, **{field: good}), tmp_path)
    with pytest.raises(DesignError, match=message):
        generator.layout(replace(load(ROOT / "design" / "lcvco.yaml"), spiral=replace(narrow, **{field: bad})),
                         "spiral")
