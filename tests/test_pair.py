import dataclasses

import klayout.db as kdb
import pytest

from galena_tank import netlist
from galena_tank.design import load
from galena_tank.primitives import pair
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import gds_layer
from galena_tank.tech.rules import CURRENT_DENSITY_MA_PER_UM, CURRENT_PER_VIA_MA

PORTS = {"pair_n": {"OUTP", "OUTN", "TAIL", "VSS"}, "pair_p": {"OUTP", "OUTN", "VDD"}}
RING = {"pair_n": "ring_sub", "pair_p": "ring_nwell"}


@pytest.fixture(scope="module")
def design():
    return load("design/lcvco.yaml")


@pytest.fixture(scope="module")
def small():
    return load("tests/cases/pairs/small.yaml")


def build(designs):
    writer = Writer()
    for item in designs:
        writer.add_design(item)
    return writer.layout


def flat(layout, cell, layer):
    top = layout.cell(cell)
    return kdb.Region(top.begin_shapes_rec(layout.layer(*gds_layer(layer)))).merged()


def labels(layout, cell):
    """Top-cell texts with the metal under each."""
    found = {}
    top = layout.cell(cell)
    for metal in ("Metal1", "Metal2"):
        texts = top.shapes(layout.layer(*gds_layer(f"{metal}.text")))
        for text in texts.each():
            point = kdb.Box(text.text.trans.disp.x - 1, text.text.trans.disp.y - 1,
                            text.text.trans.disp.x + 1, text.text.trans.disp.y + 1)
            on_metal = not flat(layout, cell, metal).interacting(kdb.Region(point)).is_empty()
            found[text.text.string] = (metal, on_metal)
    return found


@pytest.mark.parametrize("cell", ["pair_n", "pair_p"])
def test_pair_ports_are_labelled_on_metal(design, cell):
    designs = pair.layout(design, cell)
    assert [item.name for item in designs] == [RING[cell], cell]
    found = labels(build(designs), cell)
    assert set(found) == PORTS[cell]
    assert all(on_metal for _, on_metal in found.values())


@pytest.mark.parametrize("cell", ["pair_n", "pair_p"])
def test_pair_is_ringed(design, cell):
    designs = pair.layout(design, cell)
    instances = list(designs[-1].instances.values())
    assert [item.cellname for item in instances] == [RING[cell]]
    layout = build(designs)
    alone = flat(layout, RING[cell], "Activ")
    assert alone.count() == 1 and alone[0].holes() == 1
    activ = flat(layout, cell, "Activ")
    rings = [polygon for polygon in activ.each() if polygon.holes()]
    assert len(rings) == 1
    ring = kdb.Region(rings[0])
    opening = kdb.Region(kdb.Polygon(list(rings[0].each_point_hull()))) - ring
    devices = activ - ring
    assert devices.count() == 3
    assert (devices - opening).is_empty()
    assert (flat(layout, cell, "GatPoly") - opening).is_empty()


def test_ring_cells_match_the_pairs(design):
    for cell, ring in RING.items():
        alone = pair.layout(design, ring)
        assert [item.name for item in alone] == [ring]
        inside = pair.layout(design, cell)[0]
        assert alone[0].elements["RING"].params == inside.elements["RING"].params
        layout = build(alone)
        assert set(labels(layout, ring)) == {"VSS" if ring == "ring_sub" else "VDD"}


def test_bands_carry_two_milliamps(design):
    parts = pair.core(design, "pair_n")
    for net in ("OUTP", "OUTN", "TAIL"):
        box = parts["bands"][net]
        rating = CURRENT_DENSITY_MA_PER_UM["Metal2"]
        assert min(box[1][0] - box[0][0], box[1][1] - box[0][1]) * rating / 1000 >= 2.0


def test_output_vias_carry_two_milliamps(design):
    parts = pair.core(design, "pair_n")
    cuts = {"A": 0, "B": 0}
    for stack in parts["vias"]:
        column = int(stack.name[3:]) if stack.name.startswith("VSD") else 0
        if column % 2:
            device = parts["pattern"][(column - 1) // 2]
            cuts[device] += sum(1 for rect in stack.native_elements.values() if rect.layer[0] == "Via1")
    assert min(cuts.values()) * CURRENT_PER_VIA_MA["Via1"] >= 2.0


def test_pattern_balances_the_two_devices():
    for units in (1, 2, 4, 15):
        pattern = pair.interleave(units)
        assert pattern.count("A") == pattern.count("B") == units
        assert abs(pair.centroid_offset(pattern)) <= 1.0 / units + 1e-9
    assert pair.centroid_offset(pair.interleave(4)) == 0


def test_small_pairs_build(small):
    for cell in ("pair_n", "pair_p"):
        layout = build(pair.layout(small, cell))
        gates = flat(layout, cell, "GatPoly")
        assert gates.count() > 0
        assert set(labels(layout, cell)) == PORTS[cell]


def test_schematic_keeps_one_device_each(design):
    text = netlist.pair(design, "pair_n")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == [
        "XM1 OUTP OUTN TAIL VSS sg13_lv_nmos w=150u l=0.13u ng=30",
        "XM2 OUTN OUTP TAIL VSS sg13_lv_nmos w=150u l=0.13u ng=30",
    ]


@pytest.mark.parametrize("changes, words", [
    ({"fingers": 0}, "at least 1"),
    ({"fingers": 3}, "must be even"),
    ({"finger_width": 0.1}, "under the kit minimum of 0.15 um"),
    ({"length": 0.12}, "under the sg13_lv minimum of 0.13 um"),
    ({"finger_width": 0.8}, "no room for three Metal2 bands"),
])
def test_pair_refuses_bad_parameters(design, changes, words):
    broken = dataclasses.replace(design, pair_n=dataclasses.replace(design.pair_n, **changes))
    with pytest.raises(pair.PairError, match=words):
        pair.layout(broken, "pair_n")


def test_unknown_cells_fail(design):
    with pytest.raises(pair.PairError, match="no pair cell"):
        pair.layout(design, "pair_x")
    with pytest.raises(pair.PairError, match="no guard ring cell"):
        pair.ring_layout(design, "ring_x")
