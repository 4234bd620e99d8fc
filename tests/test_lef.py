import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from galena_tank.tech import gds
from galena_tank.tech.layers import LAYERS, METALS
from galena_tank.tech.rules import RULES
from galena_tank.views import lef

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "lef"
NETLIST = CASES / "block.spice"
ORDER = ["VDD", "VSS", "EN", "VTUNE", "B0", "B1", "B2", "B3", "OUTP", "OUTN"]
KINDS = {
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "EN": ("INPUT", "SIGNAL"), "VTUNE": ("INPUT", "ANALOG"),
    **{f"B{bit}": ("INPUT", "SIGNAL") for bit in range(4)}, "OUTP": ("OUTPUT", "ANALOG"), "OUTN": ("OUTPUT", "ANALOG"),
}

# test block, nm; the core is placed 1 um to the right, so its shapes are given here in the top cell's frame
CORE_SHIFT = 1000
MARKER = (40000, 20000, 80000, 60000)
TOP_SHAPES = [
    ("Metal1", (0, 0, 2000, 20000)),
    ("Metal2", (0, 22000, 2000, 40000)),
    ("Metal2", (4000, 24000, 8000, 24400)),
    ("Metal2", (10000, 24000, 14000, 24400)),
    *[("Metal4", (0, 42000 + 1000 * bit, 20000, 42400 + 1000 * bit)) for bit in range(4)],
    ("Metal4.pin", (0, 42000, 1000, 42400)),
    # OUTP's lead runs up into the coil, OUTN's stops short of the marker
    ("TopMetal2", (45000, 5000, 48000, 25000)),
    ("TopMetal2", (45000, 25000, 75000, 28000)),
    ("TopMetal2", (72000, 25000, 75000, 55000)),
    ("TopMetal2", (45000, 52000, 75000, 55000)),
    ("TopMetal2", (45000, 30000, 48000, 55000)),
    ("TopMetal2", (55000, 5000, 58000, 15000)),
    ("IND", MARKER),
]
CORE_SHAPES = [
    ("Metal1", (2000, 0, 30000, 1000)),
    ("Metal1", (3000, 1500, 30000, 2000)),
    ("Metal2", (2000, 38000, 30000, 40000)),
    ("Metal2", (4000, 24700, 8000, 25000)),
    ("Metal3", (4000, 30000, 6000, 31000)),
    ("TopMetal1", (16000, 30000, 18000, 36000)),
    ("TopMetal1", (60000, 35000, 62000, 50000)),
]
SLANTED = ("Metal5", [(20000, 24000), (24000, 24000), (24000, 28000)])
LABELS = {
    "VDD": ("Metal2.text", (1000, 30000)),
    "VSS": ("Metal1.text", (1000, 10000)),
    "EN": ("Metal2.text", (6000, 24200)),
    "VTUNE": ("Metal2.text", (12000, 24200)),
    "B0": ("Metal4.pin", (500, 42200)),
    **{f"B{bit}": ("Metal4.text", (500, 42200 + 1000 * bit)) for bit in range(1, 4)},
    "OUTP": ("TopMetal2.text", (46500, 10000)),
    "OUTN": ("TopMetal2.text", (56500, 10000)),
}


def draw(path, labels=None, extra=(), more_labels=(), core_labels=(), boundary=None):
    """The test block as GDS: top cell lcvco with one subcell, core."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lcvco")
    core = layout.create_cell("core")
    top.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans(kdb.Vector(CORE_SHIFT, 0))))

    def put(cell, name, shape, shift=0):
        index = layout.layer(*LAYERS[name])
        if isinstance(shape, tuple):
            cell.shapes(index).insert(kdb.Box(shape[0] - shift, shape[1], shape[2] - shift, shape[3]))
        else:
            cell.shapes(index).insert(kdb.Polygon([kdb.Point(x - shift, y) for x, y in shape]))

    for name, shape in [*TOP_SHAPES, *extra]:
        put(top, name, shape)
    for name, shape in [*CORE_SHAPES, SLANTED]:
        put(core, name, shape, CORE_SHIFT)
    if boundary:
        put(top, "prBoundary", boundary)

    spots = [(port, spot) for port, spot in ({**LABELS, **(labels or {})}).items() if spot]
    for port, (name, (x, y)) in [*spots, *more_labels]:
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.Text(port, kdb.Trans(kdb.Vector(x, y))))
    for port, (name, (x, y)) in core_labels:
        core.shapes(layout.layer(*LAYERS[name])).insert(kdb.Text(port, kdb.Trans(kdb.Vector(x - CORE_SHIFT, y))))
    layout.write(str(path))
    return path


def nm(text):
    return round(float(text) * 1000)


def read_lef(text):
    """The macro's fields, its pins in order and its obstructions, shapes as regions in nm by layer."""
    found = {"pins": {}, "obs": {}}
    pin = target = layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key in ("MACRO", "CLASS", "FOREIGN", "SYMMETRY"):
            found[key] = " ".join(rest)
        elif key == "ORIGIN":
            found[key] = tuple(nm(value) for value in rest)
        elif key == "SIZE":
            found[key] = (nm(rest[0]), nm(rest[2]))
        elif key == "PIN":
            pin = found["pins"][rest[0]] = {"shapes": {}}
        elif key in ("DIRECTION", "USE"):
            pin[key] = rest[0]
        elif key == "PORT":
            target = pin["shapes"]
        elif key == "OBS":
            target = found["obs"]
        elif key == "LAYER":
            layer = rest[0]
        elif key == "RECT":
            target.setdefault(layer, kdb.Region()).insert(kdb.Box(*map(nm, rest)))
        elif key == "POLYGON":
            points = [kdb.Point(nm(x), nm(y)) for x, y in zip(rest[::2], rest[1::2])]
            target.setdefault(layer, kdb.Region()).insert(kdb.Polygon(points))
    return found


def abstract(path, netlist=NETLIST):
    return read_lef(lef.abstract(path, "lcvco", netlist))


def flat(path, name, cell="lcvco"):
    layout = kdb.Layout()
    layout.read(str(path))
    return gds.region(layout, layout.cell(cell), name).merged()


def run(*arguments):
    return lef.main([str(argument) for argument in arguments])


# pins

def test_pins_in_schematic_order_with_directions(tmp_path):
    found = abstract(draw(tmp_path / "block.gds"))
    assert list(found["pins"]) == ORDER
    assert {port: (pin["DIRECTION"], pin["USE"]) for port, pin in found["pins"].items()} == KINDS


def test_pin_order_follows_the_netlist(tmp_path):
    found = abstract(draw(tmp_path / "block.gds"), CASES / "reversed.spice")
    assert list(found["pins"]) == ORDER[::-1]


def test_pins_on_their_labels_metal(tmp_path):
    pins = abstract(draw(tmp_path / "block.gds"))["pins"]
    layers = {port: pin["shapes"].keys() for port, pin in pins.items()}
    assert layers == {port: {name.split(".")[0]} for port, (name, _) in LABELS.items()}


def test_pin_is_the_whole_shape_under_the_label_across_cells(tmp_path):
    pins = abstract(draw(tmp_path / "block.gds"))["pins"]
    vss = kdb.Region([kdb.Box(0, 0, 2000, 20000), kdb.Box(2000, 0, 30000, 1000)])
    vdd = kdb.Region([kdb.Box(0, 22000, 2000, 40000), kdb.Box(2000, 38000, 30000, 40000)])
    assert (pins["VSS"]["shapes"]["Metal1"] ^ vss).is_empty()
    assert (pins["VDD"]["shapes"]["Metal2"] ^ vdd).is_empty()


def test_pin_leaves_out_a_neighbour_on_another_net(tmp_path):
    pins = abstract(draw(tmp_path / "block.gds"))["pins"]
    assert (pins["EN"]["shapes"]["Metal2"] ^ kdb.Region(kdb.Box(4000, 24000, 8000, 24400))).is_empty()


def test_pin_stops_at_the_inductor_marker(tmp_path):
    found = abstract(draw(tmp_path / "block.gds"))
    outp = found["pins"]["OUTP"]["shapes"]["TopMetal2"]
    assert (outp ^ kdb.Region(kdb.Box(45000, 5000, 48000, 20000))).is_empty()
    coil = flat(tmp_path / "block.gds", "TopMetal2") & kdb.Region(kdb.Box(*MARKER))
    assert (coil - found["obs"]["TopMetal2"]).is_empty()


def test_labels_on_two_metals_give_both(tmp_path):
    path = draw(tmp_path / "block.gds", extra=[("Metal3", (0, 0, 2000, 5000))],
                more_labels=[("VSS", ("Metal3.text", (1000, 2000)))])
    shapes = abstract(path)["pins"]["VSS"]["shapes"]
    assert set(shapes) == {"Metal1", "Metal3"}
    assert (shapes["Metal3"] ^ kdb.Region(kdb.Box(0, 0, 2000, 5000))).is_empty()


# cover

def test_all_metal_under_a_pin_or_an_obstruction(tmp_path):
    path = draw(tmp_path / "block.gds")
    found = abstract(path)
    for metal in METALS:
        drawn = flat(path, metal)
        pins = kdb.Region()
        for pin in found["pins"].values():
            pins += pin["shapes"].get(metal, kdb.Region())
        blocked = found["obs"].get(metal, kdb.Region())
        assert not drawn.is_empty()
        assert (drawn - pins - blocked).is_empty(), metal
        assert (pins - drawn).is_empty(), metal
        assert (pins & blocked).is_empty(), metal


def test_slanted_metal_written_as_a_polygon(tmp_path):
    text = lef.abstract(draw(tmp_path / "block.gds"), "lcvco", NETLIST)
    assert len(re.findall(r"^\s+POLYGON ", text, re.MULTILINE)) == 1
    triangle = kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in SLANTED[1]]))
    near = kdb.Region(kdb.Box(19000, 23000, 25000, 29000))
    assert ((read_lef(text)["obs"]["Metal5"] & near) ^ triangle).is_empty()


def test_marker_obstructs_every_metal(tmp_path):
    blocked = abstract(draw(tmp_path / "block.gds"))["obs"]
    for metal in METALS:
        assert (kdb.Region(kdb.Box(*MARKER)) - blocked[metal]).is_empty(), metal


@pytest.mark.parametrize("metal", METALS)
# gaps one step of the 5 nm manufacturing grid either side of a wire and two spaces
@pytest.mark.parametrize("past, closed", [(-5, True), (0, False)])
def test_gap_closed_only_where_no_wire_fits(tmp_path, metal, past, closed):
    width, space = (RULES[rule][0] for rule in lef.TRACKS[metal])
    gap = width + 2 * space + past
    left = (0, 100000, 10000, 110000)
    right = (10000 + gap, 100000, 20000 + gap, 110000)
    found = abstract(draw(tmp_path / "block.gds", extra=[(metal, left), (metal, right)]))
    between = kdb.Region(kdb.Box(10000, 101000, 10000 + gap, 109000))
    assert (between - found["obs"][metal]).is_empty() == closed


# size

def test_size_is_the_bounding_box(tmp_path):
    path = draw(tmp_path / "block.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    box = layout.cell("lcvco").bbox()
    found = abstract(path)
    assert found["SIZE"] == (box.width(), box.height())
    assert found["ORIGIN"] == (-box.left, -box.bottom)
    assert found["CLASS"] == "BLOCK" and found["FOREIGN"] == "lcvco 0 0" and found["MACRO"] == "lcvco"
    assert found["SYMMETRY"] == "X Y R90"


def test_size_is_the_boundary_where_drawn(tmp_path):
    found = abstract(draw(tmp_path / "block.gds", boundary=(-5000, -5000, 90000, 70000)))
    assert found["SIZE"] == (95000, 75000)
    assert found["ORIGIN"] == (5000, 5000)


def test_boundary_may_just_hold_the_marker(tmp_path):
    found = abstract(draw(tmp_path / "block.gds", boundary=(0, 0, 80000, 60000)))
    assert found["SIZE"] == (80000, 60000)


@pytest.mark.parametrize("boundary", [(0, 0, 80000, 59995), (0, 0, 79995, 60000), (5, 0, 80000, 60000),
                                      (0, 5, 80000, 60000)], ids=["top", "right", "left", "bottom"])
def test_boundary_that_cuts_the_block_fails(tmp_path, boundary):
    with pytest.raises(lef.LefError, match="leaves out metal or the inductor marker"):
        abstract(draw(tmp_path / "block.gds", boundary=boundary))


# failures

def test_port_without_a_label_fails(tmp_path):
    with pytest.raises(lef.LefError, match="the port EN has no label on metal in the top cell"):
        abstract(draw(tmp_path / "block.gds", labels={"EN": None}))


def test_label_only_in_a_subcell_fails(tmp_path):
    path = draw(tmp_path / "block.gds", labels={"EN": None}, core_labels=[("EN", LABELS["EN"])])
    with pytest.raises(lef.LefError, match="the port EN has no label"):
        abstract(path)


def test_label_on_no_metal_layer_fails(tmp_path):
    with pytest.raises(lef.LefError, match="the port VTUNE has no label on metal"):
        abstract(draw(tmp_path / "block.gds", labels={"VTUNE": ("TEXT", (12000, 24200))}))


def test_label_off_its_metal_fails(tmp_path):
    with pytest.raises(lef.LefError, match=r"the label VTUNE at \(12, 26\) um is on no Metal2"):
        abstract(draw(tmp_path / "block.gds", labels={"VTUNE": ("Metal2.text", (12000, 26000))}))


def test_label_on_the_coil_fails(tmp_path):
    with pytest.raises(lef.LefError, match="lies on the spiral inside its IND marker"):
        abstract(draw(tmp_path / "block.gds", labels={"OUTP": ("TopMetal2.text", (60000, 26500))}))


@pytest.mark.parametrize("netlist, first, second", [("block.spice", "EN", "VTUNE"), ("reversed.spice", "VTUNE", "EN")])
def test_ports_on_one_piece_of_metal_fail(tmp_path, netlist, first, second):
    path = draw(tmp_path / "block.gds", extra=[("Metal2", (8000, 24000, 10000, 24400))])
    with pytest.raises(lef.LefError, match=rf"the ports {first} and {second} share Metal2 at \(4,24;14,24.4\) um"):
        abstract(path, CASES / netlist)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no GDS .*; run make gds"):
        abstract(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 cut off")
    with pytest.raises(lef.LefError, match="cannot read GDS"):
        abstract(path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(lef.LefError, match="has no cell nocell"):
        lef.abstract(draw(tmp_path / "block.gds"), "nocell", NETLIST)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no schematic netlist .*; run make netlist"):
        abstract(draw(tmp_path / "block.gds"), tmp_path / "absent.spice")


def test_netlist_without_the_block_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no .subckt lcvco"):
        abstract(draw(tmp_path / "block.gds"), CASES / "core_only.spice")


def test_netlist_without_ports_fails(tmp_path):
    with pytest.raises(lef.LefError, match=".subckt lcvco has no ports"):
        abstract(draw(tmp_path / "block.gds"), CASES / "no_ports.spice")


def test_port_of_unknown_kind_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no DIRECTION or USE is known for the port VBIAS"):
        abstract(draw(tmp_path / "block.gds"), CASES / "extra_port.spice")


# command line

def test_command_writes_the_file(tmp_path):
    out = tmp_path / "lef" / "lcvco.lef"
    result = subprocess.run([sys.executable, "-m", "galena_tank.views.lef", "--gds", draw(tmp_path / "block.gds"),
                             "--cell", "lcvco", "--netlist", NETLIST, "--out", out],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode == 0, result.stderr
    assert list(read_lef(out.read_text())["pins"]) == ORDER
    assert os.listdir(out.parent) == ["lcvco.lef"]


@pytest.mark.parametrize("case", ["gds", "cell", "label"])
def test_command_failure_writes_nothing(tmp_path, capsys, case):
    path = draw(tmp_path / "block.gds", labels={"B2": None} if case == "label" else None)
    gds_path = tmp_path / "absent.gds" if case == "gds" else path
    cell = "nocell" if case == "cell" else "lcvco"
    out = tmp_path / "lef" / f"{cell}.lef"
    assert run("--gds", gds_path, "--cell", cell, "--netlist", NETLIST, "--out", out) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not out.parent.exists()


# the built block

def test_built_block():
    built = ROOT / os.environ.get("BUILD", "build")
    path, netlist = built / "gds" / "lcvco.gds", built / "netlist" / "lcvco.spice"
    assert path.is_file(), f"{path} is missing; run make gds"
    assert netlist.is_file(), f"{netlist} is missing; run make netlist"
    found = abstract(path, netlist)
    assert list(found["pins"]) == ORDER
    layout = kdb.Layout()
    layout.read(str(path))
    box = layout.cell("lcvco").bbox()
    assert found["SIZE"] == (box.width(), box.height())
    for metal in METALS:
        drawn = flat(path, metal)
        pins = kdb.Region()
        for pin in found["pins"].values():
            pins += pin["shapes"].get(metal, kdb.Region())
        assert (drawn - pins - found["obs"].get(metal, kdb.Region())).is_empty(), metal
        assert (pins - drawn).is_empty(), metal


def test_layer_names_are_the_kits_routing_layers():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
    technology = sorted(path.glob("*tech*.lef"))
    assert technology, f"no technology LEF under {path}"
    routing = re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING", technology[0].read_text(), re.MULTILINE)
    assert set(METALS) <= set(routing)
