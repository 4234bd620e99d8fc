import os

import pytest

from galena_tank import netlist
from galena_tank.design import load
from galena_tank.primitives import varactor

from test_bank import build, flat, labels, ring_openings, transistors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = load(os.path.join(ROOT, "design", "lcvco.yaml"))


@pytest.fixture(scope="module")
def layout():
    return build(varactor.layout(DESIGN, "varactor"))


def test_netlist_keeps_fingers_in_one_device():
    params = DESIGN.varactor
    lines = [line for line in netlist.varactor(DESIGN).splitlines() if line.startswith("X")]
    assert lines == [
        f"XV1 VTUNE OUTP VTUNE VSS sg13_lv_nmos w={params.total_width:.4g}u l={params.length:.4g}u ng={params.fingers}",
        f"XV2 VTUNE OUTN VTUNE VSS sg13_lv_nmos w={params.total_width:.4g}u l={params.length:.4g}u ng={params.fingers}",
    ]


def test_ports_on_metal(layout):
    found = labels(layout, "varactor")
    assert set(found) == {"OUTP", "OUTN", "VTUNE", "VSS"}
    assert all(found.values())


def test_each_varactor_in_a_substrate_ring(layout):
    openings = ring_openings(layout, "varactor")
    nmos, pmos = transistors(layout, "varactor")
    assert pmos.is_empty()
    assert openings["substrate"].count() == 2
    for opening in openings["substrate"].each():
        inside = nmos & opening.to_simple_polygon().bbox()
        assert inside.count() == DESIGN.varactor.fingers


def test_gate_area(layout):
    nmos, _ = transistors(layout, "varactor")
    expected = 2 * DESIGN.varactor.gate_area * 1e6
    assert nmos.area() == pytest.approx(expected, rel=0.01)


def test_halves_mirror(layout):
    nmos, _ = transistors(layout, "varactor")
    box = nmos.bbox()
    axis2 = box.left + box.right
    lefts = sorted(polygon.bbox().left for polygon in nmos.each())
    mirrored = sorted(axis2 - polygon.bbox().right for polygon in nmos.each())
    assert lefts == mirrored
