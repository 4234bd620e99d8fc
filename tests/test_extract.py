from pathlib import Path

import klayout.db as kdb
import pytest

from galena_tank.design import load
from galena_tank.inductor import extract
from galena_tank.netlist import schematic
from galena_tank.primitives import spiral
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import LAYERS

DESIGN = Path(__file__).parents[1] / "design" / "lcvco.yaml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    design = load(DESIGN)
    writer = Writer()
    for item in spiral.layout(design, "spiral"):
        writer.add_design(item)
    writer.write(str(folder / "spiral.gds"), "spiral")
    (folder / "spiral.spice").write_text(schematic(design, "spiral"))
    return folder


def test_spiral_extraction(built, tmp_path):
    text = extract.extract(str(built / "spiral.gds"), str(built / "spiral.spice"), "spiral", str(tmp_path))
    lines = text.splitlines()
    assert ".subckt spiral LA LB VSS" in lines
    assert "XL1 LA LB VSS inductor2 w=15u s=5u d=90u nr_r=4" in lines
    assert sum(line.startswith("Cspiral_ox_") for line in lines) == 2
    assert sum(line.startswith("Rspiral_si_") and line.split()[2] == "VSS" for line in lines) == 2


def test_no_spiral_metal_left_under_marker(built, tmp_path):
    target = tmp_path / "stripped.gds"
    extract.strip_spiral(str(built / "spiral.gds"), str(target), "spiral")
    layout = kdb.Layout()
    layout.read(str(target))
    cell = layout.cell("spiral")
    marker = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["IND"])))
    for name in extract.SPIRAL_LAYERS:
        metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        assert (metal & marker).is_empty(), name
    leads = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["TopMetal2"])))
    assert not leads.is_empty()


def test_cell_without_marker_fails(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(*LAYERS["TopMetal2"])).insert(kdb.Box(0, 0, 10000, 10000))
    layout.write(str(tmp_path / "plain.gds"))
    with pytest.raises(extract.ExtractionError, match="no IND marker"):
        extract.strip_spiral(str(tmp_path / "plain.gds"), str(tmp_path / "out.gds"), "plain")


def test_schematic_without_inductor_fails():
    with pytest.raises(extract.ExtractionError, match="has no inductor2"):
        extract.schematic_parts(".subckt spiral LA LB VSS\nR1 LA LB 1\n.ends\n", "spiral")


def test_schematic_with_two_inductors_fails():
    text = ".subckt spiral LA LB VSS\nX1 LA m VSS inductor2\nX2 m LB VSS inductor2\n.ends\n"
    with pytest.raises(extract.ExtractionError, match="2 inductor2 instances"):
        extract.schematic_parts(text, "spiral")


def test_schematic_of_other_cell_fails():
    with pytest.raises(extract.ExtractionError, match="no subcircuit spiral"):
        extract.schematic_parts(".subckt other A B\n.ends\n", "spiral")


def test_garbled_magic_line_fails():
    with pytest.raises(extract.ExtractionError, match="unexpected line"):
        extract.magic_body("C0 LA VSS 3f\n?? garbled\n")


def test_magic_missing_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractionError, match="magic is not on the PATH"):
        extract.run_magic(str(built / "spiral.gds"), "spiral", str(tmp_path))
