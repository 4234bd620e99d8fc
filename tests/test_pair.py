import dataclasses
import hashlib

import klayout.db as kdb
import pytest

from galena_tank import netlist
from galena_tank.design import DesignError, load
from galena_tank.primitives import pair
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import gds_layer
from galena_tank.tech.rules import CURRENT_DENSITY_MA_PER_UM, CURRENT_PER_VIA_MA, rule
from galena_tank.lcvco import block

PORTS = {"pair_n": {"OUTP", "OUTN", "TAIL", "VSS"}, "pair_p": {"OUTP", "OUTN", "VDD"}}
RING = {"pair_n": "ring_sub", "pair_p": "ring_nwell"}


@pytest.fixture(scope="module")
def design():
    return load("design/lcvco.yaml")


@pytest.fixture(scope="module")
def small():
    return load("tests/cases/pairs/small.yaml")


@pytest.fixture(scope="module")
def ringvco():
    """ringvco's pairs: a differential NMOS pair and a narrow cross-coupled PMOS pair."""
    return load("tests/cases/pair/ringvco.yaml")


def wired(design, cell, wiring):
    return dataclasses.replace(design, **{cell: dataclasses.replace(getattr(design, cell), wiring=wiring)})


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


def test_lcvco_cannot_take_a_differential_pair(design):
    broken = wired(design, "pair_n", "differential")
    with pytest.raises(DesignError, match="pair_n.wiring: lcvco_core cross-couples its pairs"):
        netlist.lcvco_core(broken)
    with pytest.raises(DesignError, match="pair_n.wiring: lcvco_core cross-couples its pairs"):
        block.layout(broken, "lcvco_core")


def test_generator_refuses_unknown_wiring(design):
    broken = wired(design, "pair_n", "straight")
    with pytest.raises(pair.PairError, match="wiring must be cross or differential"):
        pair.layout(broken, "pair_n")


# lcvco's pairs as they were before the differential wiring: geometry of every layer and text, flattened

LCVCO_GEOMETRY = {
    "ring_sub": "c9fe438532de75da0e095dd8a6b13fafeecfd2df4b18d4b8cd765f1b9960724c",
    "ring_nwell": "d9d041d86595f06d047a238315f86eac80dd252e676c2a9a01699c1fd022ca62",
    "pair_n": "67369bc3b7b9fcb3ee4242ecd24353786f5aec08129d292c2052726661421c91",
    "pair_p": "0adb360dfde7b3d8310159bb14b30487666d05444762546e56a45e4b14123116",
}


def geometry(layout, cell):
    """Digest of every shape and text of a cell and its subcells, flattened and sorted."""
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = layout.cell(cell).begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            item = shape.text.transformed(trans) if shape.is_text() else shape.polygon.transformed(trans)
            lines.append(f"{info.layer}/{info.datatype} {item}")
            shapes.next()
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


@pytest.mark.parametrize("cell", sorted(LCVCO_GEOMETRY))
def test_lcvco_pair_cells_are_unchanged(design, cell):
    assert design.pair_n.wiring == design.pair_p.wiring == "cross"
    assert geometry(build(pair.layout(design, cell)), cell) == LCVCO_GEOMETRY[cell]


@pytest.mark.parametrize("cell", ["pair_n", "pair_p"])
def test_cross_wiring_written_out_draws_the_same(design, cell):
    # the key written out as cross gives the pair that its absence gives
    written = wired(design, cell, "cross")
    assert geometry(build(pair.layout(written, cell)), cell) == LCVCO_GEOMETRY[cell]
    assert netlist.pair(written, cell) == netlist.pair(design, cell)


def test_lcvco_pair_netlists_are_unchanged(design):
    assert netlist.pair(design, "pair_n") == (
        "* cross-coupled nMOS pair\n"
        ".subckt pair_n OUTP OUTN TAIL VSS\n"
        "XM1 OUTP OUTN TAIL VSS sg13_lv_nmos w=150u l=0.13u ng=30\n"
        "XM2 OUTN OUTP TAIL VSS sg13_lv_nmos w=150u l=0.13u ng=30\n"
        ".ends\n")
    assert netlist.pair(design, "pair_p") == (
        "* cross-coupled pMOS pair\n"
        ".subckt pair_p OUTP OUTN VDD\n"
        "XM1 OUTP OUTN VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30\n"
        "XM2 OUTN OUTP VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30\n"
        ".ends\n")


# the differential pair of ringvco's stage

DIFFERENTIAL_PORTS = {"pair_n": ["OUTP", "OUTN", "INP", "INN", "TAIL", "VSS"],
                      "pair_p": ["OUTP", "OUTN", "INP", "INN", "VDD"]}
GATE_BANDS = {"INP": "OUTP", "INN": "OUTN"}


def differential(design, cell):
    return wired(design, cell, "differential")


def test_ringvco_pairs_load(ringvco):
    assert ringvco.pair_n.wiring == "differential"
    assert ringvco.pair_p.wiring == "cross"


def test_differential_netlist(ringvco):
    assert netlist.pair(ringvco, "pair_n").splitlines() == [
        "* differential nMOS pair",
        ".subckt pair_n OUTP OUTN INP INN TAIL VSS",
        "XM1 OUTP INN TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=2",
        "XM2 OUTN INP TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=2",
        ".ends",
    ]


def test_differential_pmos_netlist(ringvco):
    assert netlist.pair(pmos_differential(ringvco), "pair_p").splitlines() == [
        "* differential pMOS pair",
        ".subckt pair_p OUTP OUTN INP INN VDD",
        "XM1 OUTP INN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2",
        "XM2 OUTN INP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2",
        ".ends",
    ]


def test_ringvco_pmos_pair_is_cross_coupled(ringvco):
    assert netlist.pair(ringvco, "pair_p").splitlines()[:4] == [
        "* cross-coupled pMOS pair",
        ".subckt pair_p OUTP OUTN VDD",
        "XM1 OUTP OUTN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2",
        "XM2 OUTN OUTP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2",
    ]


def pmos_differential(ringvco):
    """ringvco's PMOS pair on the NMOS pair's 5 um fingers, wired as a differential pair."""
    return differential(dataclasses.replace(ringvco, pair_p=dataclasses.replace(ringvco.pair_p, finger_width=5)),
                        "pair_p")


def differential_pairs(ringvco):
    return {"pair_n": ringvco, "pair_p": pmos_differential(ringvco)}


def ringvco_pairs(ringvco):
    """Both of ringvco's pairs, and a PMOS pair wired as a differential pair too."""
    return [(ringvco, "pair_n"), (ringvco, "pair_p"), (pmos_differential(ringvco), "pair_p")]


@pytest.mark.parametrize("case", range(3), ids=["pair_n", "pair_p", "pair_p_differential"])
def test_ringvco_pairs_draw_with_their_ports(ringvco, case):
    design, cell = ringvco_pairs(ringvco)[case]
    designs = pair.layout(design, cell)
    assert [item.name for item in designs] == [RING[cell], cell]
    found = labels(build(designs), cell)
    wanted = DIFFERENTIAL_PORTS[cell] if getattr(design, cell).wiring == "differential" else PORTS[cell]
    assert set(found) == set(wanted)
    assert all(on_metal for _, on_metal in found.values())
    assert set(wanted) == set(netlist.pair(design, cell).splitlines()[1].split()[2:])


def metal2_nets(layout, cell):
    """The merged Metal2 polygon under each Metal2 label."""
    metal = flat(layout, cell, "Metal2")
    found = {}
    for text in layout.cell(cell).shapes(layout.layer(*gds_layer("Metal2.text"))).each():
        point = text.text.trans.disp
        spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = metal.interacting(spot)
        assert under.count() == 1, text.text.string
        found[text.text.string] = under
    return found


@pytest.mark.parametrize("cell", ["pair_n", "pair_p"])
def test_differential_gates_have_bands_of_their_own(ringvco, cell):
    design = differential_pairs(ringvco)[cell]
    layout = build(pair.layout(design, cell))
    nets = metal2_nets(layout, cell)
    assert {"INP", "INN", "OUTP", "OUTN"} <= set(nets)
    assert layout.cell(cell).shapes(layout.layer(*gds_layer("Metal2.text"))).size() == len(nets)
    # each net on a Metal2 polygon of its own, and every gate band Mn.e from every other net's metal
    others = {net: kdb.Region() for net in nets}
    for net in nets:
        for other, region in nets.items():
            if other != net:
                others[net] += region
    for gate in GATE_BANDS:
        assert (nets[gate] & others[gate]).is_empty(), gate
        assert not nets[gate].interacting(others[gate]).count(), gate
        assert nets[gate].separation_check(others[gate], rule("Mn.e")).is_empty(), gate


@pytest.mark.parametrize("cell", ["pair_n", "pair_p"])
def test_differential_gate_bands_hold_the_gate_vias(ringvco, cell):
    design = differential_pairs(ringvco)[cell]
    layout = build(pair.layout(design, cell))
    nets = metal2_nets(layout, cell)
    cuts = flat(layout, cell, "Via1")
    poly = flat(layout, cell, "GatPoly")
    gate_cuts = cuts.interacting(poly)
    fingers = getattr(design, cell).fingers
    # INN takes M1's gates (on top, by OUTN) and INP M2's (below, by OUTP), one cut on each finger
    for gate, drain in GATE_BANDS.items():
        on_band = cuts.interacting(nets[gate])
        assert on_band.count() == fingers, gate
        assert (on_band - gate_cuts).is_empty(), gate
        assert cuts.interacting(nets[drain]).interacting(poly).is_empty(), drain
    assert gate_cuts.count() == 2 * fingers

    # a gate's drain is the nearer of the drain columns beside it, the other column being a source
    def columns(region):
        return {polygon.bbox().center().x for polygon in region.each()}

    drains = {net: columns(cuts.interacting(nets[net])) for net in ("OUTP", "OUTN")}
    for gate, drain in (("INN", "OUTP"), ("INP", "OUTN")):
        for x in columns(cuts.interacting(nets[gate])):
            nearest = min(drains["OUTP"] | drains["OUTN"], key=lambda column: abs(column - x))
            assert nearest in drains[drain], (gate, x)


@pytest.mark.parametrize("cell", ["pair_n", "pair_p"])
def test_differential_pair_keeps_the_row_and_ring(ringvco, cell):
    # devices, contacts and ring as in the cross-coupled pair of the same size; the metal differs
    design = differential_pairs(ringvco)[cell]
    cross = build(pair.layout(wired(design, cell, "cross"), cell))
    differential_pair = build(pair.layout(design, cell))
    for layer in ("Activ", "GatPoly", "Cont", "NWell", "pSD"):
        assert (flat(cross, cell, layer) ^ flat(differential_pair, cell, layer)).is_empty(), layer
    assert pair.ring_box(design, cell)[1] == pair.ring_box(wired(design, cell, "cross"), cell)[1]


@pytest.mark.parametrize("cell", ["pair_n", "pair_p"])
def test_differential_bands_carry_their_current(ringvco, cell):
    # the drain and source bands of the 5 um differential pair stay as wide as the cross-coupled pair's need
    parts = pair.core(differential_pairs(ringvco)[cell], cell)
    for net in ("OUTP", "OUTN", parts["names"]["source"]):
        box = parts["bands"][net]
        assert min(box[1][0] - box[0][0], box[1][1] - box[0][1]) * CURRENT_DENSITY_MA_PER_UM["Metal2"] / 1000 >= 2.0


def test_narrowest_differential_pair_builds(ringvco):
    design = dataclasses.replace(ringvco, pair_n=dataclasses.replace(ringvco.pair_n, finger_width=2.1))
    assert set(labels(build(pair.layout(design, "pair_n")), "pair_n")) == set(DIFFERENTIAL_PORTS["pair_n"])
    narrow = dataclasses.replace(ringvco, pair_n=dataclasses.replace(ringvco.pair_n, finger_width=2.09))
    with pytest.raises(pair.PairError, match="no room for three Metal2 bands beside the two gate bands"):
        pair.layout(narrow, "pair_n")
