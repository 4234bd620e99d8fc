import klayout.db as kdb
import numpy as np
import pytest

from galena_tank.tech.grids import placement_grid, routing_grid, routing_grids
from galena_tank.tech.rules import rule
from galena_tank.tech.templates import TemplateError, guard_ring, mos, poly_pitch, via


def mos_params(**changes):
    params = {"type": "n", "finger_width": 5000, "length": 130, "fingers": 6, "dummies": 2}
    params.update(changes)
    return params


def rects(instance, layer):
    return [np.array(rect.xy) for rect in instance.native_elements.values() if rect.layer[0] == layer]


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(kdb.Box(*[int(value) for value in box.flatten()]))
    return result.merged()


def test_mos_fingers_sit_on_the_poly_pitch():
    row = mos.generate(params=mos_params())
    gates = [box for box in rects(row, "GatPoly") if box[1][0] - box[0][0] == 130]
    assert len(gates) == 6 + 2 * 2
    pitch = placement_grid(130).vgrid.range[1]
    assert pitch == poly_pitch(130) == 520
    for box in gates:
        assert (box[0][0] + box[1][0]) // 2 % pitch == 0


def test_mos_contacts():
    row = mos.generate(params=mos_params())
    contacts = rects(row, "Cont")
    assert all(box[1][0] - box[0][0] == rule("Cnt.a") for box in contacts)
    # 14 rows in a 5 um finger, 7 main and 2 x 3 dummy columns, one per gate
    assert len(contacts) == 14 * (7 + 6) + 10
    activ = region(rects(row, "Activ"))
    assert region(contacts).not_inside(activ).count() == 10


def test_mos_layers_by_type():
    n_row = mos.generate(params=mos_params())
    p_row = mos.generate(params=mos_params(type="p"))
    assert not rects(n_row, "pSD") and not rects(n_row, "NWell") and not rects(n_row, "nSD")
    activ = region(rects(p_row, "Activ"))
    well = region(rects(p_row, "NWell"))
    assert (activ.sized(rule("NW.c")) - well).is_empty()
    assert (activ.sized(rule("pSD.c")) - region(rects(p_row, "pSD"))).is_empty()


def test_mos_gate_sides():
    row = mos.generate(params=mos_params(dummies=0, gate_sides="ttbbtt"))
    pads = [row.pins[f"G{index}"].xy for index in range(6)]
    assert [pad[0][1] > 5000 for pad in pads] == [True, True, False, False, True, True]


@pytest.mark.parametrize("changes, words", [
    ({"fingers": 0}, "at least one finger"),
    ({"finger_width": 140}, "under the kit minimum of 0.15 um"),
    ({"finger_width": 200}, "the least that holds one contact"),
    ({"length": 120}, "under the sg13_lv minimum of 0.13 um"),
    ({"type": "x"}, "type must be n or p"),
    ({"gate_sides": "tt"}, "gate_sides"),
])
def test_mos_refuses_bad_parameters(changes, words):
    with pytest.raises(TemplateError, match=words):
        mos.generate(params=mos_params(**changes))


def test_mos_takes_the_limits():
    row = mos.generate(params=mos_params(finger_width=300, length=130, fingers=1, dummies=0))
    assert len(rects(row, "GatPoly")) == 2


def test_via_stack_to_topmetal2():
    stack = via.generate(params={"bottom": "Metal1", "top": "TopMetal2", "width": 3000, "height": 3000})
    for layer in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        cuts = rects(stack, layer)
        assert cuts
        size = {"TopVia1": rule("TV1.a"), "TopVia2": rule("TV2.a")}.get(layer, rule("V1.a"))
        assert all((box[1] - box[0] == size).all() for box in cuts)
    top = rects(stack, "TopMetal2")[0]
    assert top[1][0] - top[0][0] >= rule("TM2.a")
    with pytest.raises(TemplateError, match="must go up"):
        via.generate(params={"bottom": "Metal3", "top": "Metal2"})


def test_single_via_meets_metal_area():
    stack = via.generate(params={"bottom": "Metal1", "top": "Metal2"})
    for layer, area in (("Metal1", rule("M1.d")), ("Metal2", rule("Mn.d"))):
        box = rects(stack, layer)[0]
        assert np.prod(box[1] - box[0]) >= area


def ring_params(**changes):
    params = {"kind": "substrate", "width": 1000, "contact_pitch": 360, "inner_width": 8000, "inner_height": 6000}
    params.update(changes)
    return params


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_is_closed(kind):
    ring = guard_ring.generate(params=ring_params(kind=kind))
    for layer in ("Activ", "Metal1"):
        merged = region(rects(ring, layer))
        assert merged.count() == 1
        assert merged[0].holes() == 1
    assert region(rects(ring, "Cont")).not_inside(region(rects(ring, "Activ"))).is_empty()
    assert bool(rects(ring, "pSD")) == (kind == "substrate")
    assert bool(rects(ring, "NWell")) == (kind == "nwell")


def test_ring_contacts_keep_their_space():
    ring = guard_ring.generate(params=ring_params())
    contacts = region(rects(ring, "Cont"))
    assert contacts.count() == len(rects(ring, "Cont"))
    assert contacts.space_check(rule("Cnt.b1")).is_empty()


@pytest.mark.parametrize("changes, words", [
    ({"kind": "nwell", "width": 900}, "NBL.a"),
    ({"width": 200}, "Cnt.c"),
    ({"contact_pitch": 350}, "Cnt.b1"),
    ({"kind": "deep"}, "substrate or nwell"),
])
def test_ring_refuses_bad_parameters(changes, words):
    with pytest.raises(TemplateError, match=words):
        guard_ring.generate(params=ring_params(**changes))


def test_routing_grids_cover_every_metal():
    grids = routing_grids()
    layers = set()
    for grid in grids.values():
        layers.add(grid.vlayer[0][0])
        layers.add(grid.hlayer[0][0])
        wire, *vias = grid.route(mn=[[0, 0], [0, 2]], via_tag=[False, True])
        assert wire.layer[0] == grid.vlayer[0][0]
        assert len(vias) == 1
    assert layers == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    with pytest.raises(ValueError, match="neighbouring"):
        routing_grid("Metal1", "Metal3")


def test_metal1_tracks_sit_between_gates():
    grid = routing_grid("Metal1", "Metal2")
    assert grid[[0, 0]][0] == poly_pitch(130) // 2
