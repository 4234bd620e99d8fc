import os

import klayout.db as kdb
import pytest

from galena_tank import netlist
from galena_tank.design import load
from galena_tank.lcvco import block
from galena_tank.tech.layers import LAYERS

from test_bank import build, labels

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = load(os.path.join(ROOT, "design", "lcvco.yaml"))
PORTS = {"VDD", "VSS", "EN", "VTUNE", "B0", "B1", "B2", "B3", "OUTP", "OUTN"}


@pytest.fixture(scope="module")
def layout():
    return build(block.layout(DESIGN, "lcvco"))


def _top_labels(layout, cell):
    """Top-cell texts on every metal, each with whether metal of its layer lies under it."""
    found = {}
    top = layout.cell(cell)
    for name, (number, datatype) in LAYERS.items():
        if not name.endswith(".text"):
            continue
        metal = layout.find_layer(number, 0)
        texts = layout.find_layer(number, datatype)
        if texts is None or metal is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(metal))
        for shape in top.shapes(texts).each():
            point = shape.text.trans.disp
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found[shape.text.string] = not region.interacting(probe).is_empty()
    return found


@pytest.mark.parametrize("cell", ["lcvco", "lcvco_core"])
def test_ports_labelled_on_metal(layout, cell):
    found = _top_labels(layout, cell)
    assert set(found) == PORTS
    assert all(found.values())


def test_nothing_but_the_spiral_within_20_um_of_the_marker(layout):
    top = layout.cell("lcvco")
    spiral = layout.cell("spiral")
    marker = kdb.Region(spiral.begin_shapes_rec(layout.find_layer(*LAYERS["IND"])))
    assert not marker.is_empty()
    keep_out = marker.sized(20000 - 1)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0 or (info.layer, info.datatype) == LAYERS["IND"]:
            continue
        everything = kdb.Region(top.begin_shapes_rec(index))
        own = kdb.Region(spiral.begin_shapes_rec(index))
        rest = everything - own
        assert (rest & keep_out).is_empty(), f"layer {info} within 20 um of IND"


def test_leads_mirror_about_the_axis(layout):
    top = layout.cell("lcvco")
    metal = layout.find_layer(*LAYERS["TopMetal2"])
    shapes = {"OUTP": kdb.Region(), "OUTN": kdb.Region()}
    spiral = layout.cell("spiral")
    la = lb = None
    for shape in spiral.shapes(layout.find_layer(*LAYERS["TopMetal2.text"])).each():
        if shape.text.string == "LA":
            la = shape.text.trans.disp.x
        if shape.text.string == "LB":
            lb = shape.text.trans.disp.x
    axis2 = la + lb
    leads = kdb.Region(top.shapes(metal)).merged()
    pieces = sorted(leads.each(), key=lambda polygon: polygon.bbox().left)
    assert len(pieces) == 2
    left, right = (kdb.Region(piece) for piece in pieces)
    mirrored = left.transformed(kdb.Trans(kdb.Trans.M90, axis2, 0))
    assert (mirrored ^ right).is_empty()


def test_schematic_is_hierarchical():
    text = netlist.lcvco(DESIGN)
    assert ".subckt lcvco VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN" in text
    assert "XCORE OUTP OUTN VTUNE EN B0 B1 B2 B3 VDD VSS lcvco_core" in text
    assert "XL OUTP OUTN VSS spiral" in text
    for cell in ("pair_p", "pair_n", "tail_mirror", "varactor", "cap_bank", "lcvco_core", "spiral"):
        assert text.count(f".subckt {cell} ") == 1
    assert " m=" not in text


def test_unknown_block_cell_fails():
    with pytest.raises(block.BlockError, match="no block cell"):
        block.layout(DESIGN, "lcvco_x")
