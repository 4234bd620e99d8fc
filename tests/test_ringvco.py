import os
import re

import klayout.db as kdb
import pytest
import yaml

from galena_tank import build, netlist
from galena_tank.design import load, parse
from galena_tank.lcvco.block import BlockError, Placement
from galena_tank.osc import blocks
from galena_tank.primitives.cap_bank import box
from galena_tank.ringvco import block
from galena_tank.ringvco import cells as ring_cells
from galena_tank.tech.layers import gds_layer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = os.path.join(ROOT, "tests", "cases", "ring", "ringvco.yaml")
PROJECT = os.path.join(ROOT, "design", "ringvco.yaml")
LCVCO = os.path.join(ROOT, "design", "lcvco.yaml")
GATES_AND_BITS = "VTUNE BIAS G0 G1 G2 G3 B0 B1 B2 B3 VDD VSS ringvco_ring_stage"
LCVCO_CELLS = ("spiral", "spiral_strapped", "cap_bank", "lcvco_core", "lcvco")


def _ring(stages):
    with open(RING) as handle:
        data = yaml.safe_load(handle)
    data["ring"]["stages"] = stages
    return parse(data)


def _subckts(text):
    """Each subcircuit's ports and body lines, by name."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and not line.startswith("*"):
            found[name][1].append(line)
    return found


# netlist

@pytest.mark.parametrize("stages", [3, 4, 7])
def test_ring_outputs(stages):
    outputs = netlist.ring_outputs(stages)
    assert len(outputs) == stages
    assert outputs[:-1] == [(f"P{index}", f"N{index}") for index in range(stages - 1)]
    assert outputs[-1] == ("OUTP", "OUTN")


@pytest.mark.parametrize("stages", [3, 4, 5])
def test_stage_count_follows_the_design(stages):
    body = _subckts(netlist.ringvco(_ring(stages)))["ringvco"][1]
    instances = [line for line in body if line.endswith(" ringvco_ring_stage")]
    assert [line.split()[0] for line in instances] == [f"XS{index}" for index in range(stages)]


def test_project_design_stage_count():
    design = load(PROJECT)
    body = _subckts(netlist.ringvco(design))["ringvco"][1]
    assert len([line for line in body if line.endswith(" ringvco_ring_stage")]) == design.ring.stages


@pytest.mark.parametrize("stages", [3, 4, 5])
def test_each_stage_drives_the_next(stages):
    body = _subckts(netlist.ringvco(_ring(stages)))["ringvco"][1]
    lines = {line.split()[0]: line for line in body}
    names = [f"P{index}" for index in range(stages - 1)] + ["OUTP"]
    negatives = [f"N{index}" for index in range(stages - 1)] + ["OUTN"]
    # the first stage takes the last stage's outputs crossed
    assert lines["XS0"] == f"XS0 OUTN OUTP {names[0]} {negatives[0]} {GATES_AND_BITS}"
    for index in range(1, stages):
        expected = (f"XS{index} {names[index - 1]} {negatives[index - 1]} {names[index]} {negatives[index]} "
                    f"{GATES_AND_BITS}")
        assert lines[f"XS{index}"] == expected
    assert lines[f"XS{stages - 1}"].split()[3:5] == ["OUTP", "OUTN"]
    assert lines["XBIAS"] == "XBIAS BIAS G0 G1 G2 G3 EN B0 B1 B2 B3 VDD VSS ringvco_bias"


@pytest.mark.parametrize("stages", [3, 5])
def test_every_inner_net_has_one_driver_and_one_load(stages):
    body = _subckts(netlist.ringvco(_ring(stages)))["ringvco"][1]
    stage_lines = [line.split() for line in body if line.endswith(" ringvco_ring_stage")]
    for index in range(stages - 1):
        for net in (f"P{index}", f"N{index}"):
            places = [(words[0], words.index(net)) for words in stage_lines if net in words]
            # an output of stage k (places 3 and 4) and an input of stage k + 1 (places 1 and 2)
            assert sorted(places) == sorted([(f"XS{index}", 3 if net[0] == "P" else 4),
                                             (f"XS{index + 1}", 1 if net[0] == "P" else 2)])


def test_block_ports_in_the_common_order():
    subckts = _subckts(netlist.ringvco(_ring(4)))
    assert subckts["ringvco"][0] == list(blocks.PORTS)
    lcvco = _subckts(netlist.lcvco(load(LCVCO)))
    assert subckts["ringvco"][0] == lcvco["lcvco"][0]


def test_stage_instances():
    subckts = _subckts(netlist.ring_stage(_ring(4)))
    ports, body = subckts["ringvco_ring_stage"]
    assert ports == netlist.STAGE_PORTS
    assert body == [
        "XPN OUTP OUTN INP INN TAIL VSS ringvco_pair_n",
        "XPP OUTP OUTN VDD ringvco_pair_p",
        "XVAR OUTP OUTN VTUNE VSS ringvco_varactor",
        "XLOAD OUTP OUTN B0 B1 B2 B3 VDD VSS ringvco_load",
        "XTM TAIL BIAS G0 G1 G2 G3 VSS ringvco_tail_mirror",
    ]


@pytest.mark.parametrize("stages", [3, 4])
def test_every_instance_has_its_subcircuits_ports(stages):
    subckts = _subckts(netlist.ringvco(_ring(stages)))
    assert set(subckts) == {"ringvco_pair_n", "ringvco_pair_p", "ringvco_varactor", "ringvco_load",
                            "ringvco_tail_mirror", "ringvco_ring_stage", "ringvco_bias", "ringvco"}
    for name, (_, body) in subckts.items():
        for line in body:
            words = line.split()
            if words[-1] in subckts:
                assert len(words) - 2 == len(subckts[words[-1]][0]), (name, line)


def test_each_subcircuit_written_once():
    text = netlist.ringvco(_ring(4))
    names = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert sorted(names) == sorted(set(names))


def test_schematic_by_cell_name():
    design = _ring(4)
    assert netlist.schematic(design, "ringvco_ring_stage") == netlist.ring_stage(design)
    assert netlist.schematic(design, "ringvco") == netlist.ringvco(design)


# cells that build.py makes of each design

def _written(folder):
    return sorted(os.path.splitext(name)[0] for name in os.listdir(folder))


def test_ring_design_builds_its_cells_by_default(tmp_path):
    assert build.main(["netlist", "--design", RING, "--out", str(tmp_path / "out")]) == 0
    assert _written(tmp_path / "out") == sorted(build.RING_CELLS)


def test_ring_cells_leave_out_the_lcvco_cells():
    assert not set(build.RING_CELLS) & set(LCVCO_CELLS)
    assert {"ringvco_ring_stage", "ringvco"} <= set(build.RING_CELLS)


def test_lcvco_design_builds_no_ring_cell_by_default(tmp_path):
    assert build.main(["netlist", "--design", LCVCO, "--out", str(tmp_path / "out")]) == 0
    written = _written(tmp_path / "out")
    assert not set(written) & {"ring_stage", *build.RING_CELLS}
    assert set(LCVCO_CELLS) <= set(written)


def _refused(capsys, design, out, view, cells, message):
    code = build.main([view, "--design", design, "--out", str(out), *cells])
    lines = capsys.readouterr().err.splitlines()
    assert code == 2
    assert lines == [f"error: {design}: {message}"]
    assert not out.exists()


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("cell", LCVCO_CELLS)
def test_ring_design_refuses_lcvco_cells(capsys, tmp_path, view, cell):
    _refused(capsys, RING, tmp_path / "out", view, [cell], f"{cell}: a ringvco design has no {cell}")


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("cell", ["ring_stage", "ringvco", "ringvco_ring_stage", "ringvco_pair_n"])
def test_lcvco_design_refuses_ring_cells(capsys, tmp_path, view, cell):
    _refused(capsys, LCVCO, tmp_path / "out", view, [cell], f"{cell}: the design is not a ringvco design")


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("cell", ["pair_n", "ring_sub", "ring_stage"])
def test_ring_design_names_its_cells_with_the_prefix(capsys, tmp_path, view, cell):
    _refused(capsys, RING, tmp_path / "out", view, [cell], f"{cell}: a ringvco design names this cell ringvco_{cell}")


def test_ring_cell_names_map_to_the_generators():
    assert ring_cells.name("pair_n") == "ringvco_pair_n"
    assert ring_cells.name("varactor_ring") == "ringvco_varactor_ring"
    assert ring_cells.name("ringvco") == "ringvco"
    assert [ring_cells.generated(cell) for cell in ring_cells.CELLS] == list(ring_cells.GENERATED)
    assert ring_cells.generated("pair_n") is None
    assert ring_cells.generated("ringvco_cap_bank") is None


@pytest.mark.parametrize("cells", [["ringvco_ring_stage", "cap_bank"], ["cap_bank", "ringvco_ring_stage"]])
def test_a_refused_cell_among_good_ones_writes_nothing(capsys, tmp_path, cells):
    _refused(capsys, RING, tmp_path / "out", "netlist", cells, "cap_bank: a ringvco design has no cap_bank")


@pytest.mark.parametrize("cells", [["lcvco", "ringvco"], ["ringvco", "lcvco"]])
def test_a_ring_cell_among_lcvco_cells_writes_nothing(capsys, tmp_path, cells):
    _refused(capsys, LCVCO, tmp_path / "out", "netlist", cells, "ringvco: the design is not a ringvco design")


# layouts of the project's design

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("ringvco")
    assert build.main(["gds", "--design", PROJECT, "--out", str(out), "ringvco_ring_stage", "ringvco"]) == 0
    found = {}
    for cell in ("ringvco_ring_stage", "ringvco"):
        layout = kdb.Layout()
        layout.read(str(out / f"{cell}.gds"))
        found[cell] = layout
    return found


def _layer(layout, name):
    return layout.layer(*gds_layer(name))


def _flat(layout, cell, name):
    return kdb.Region(layout.cell(cell).begin_shapes_rec(_layer(layout, name))).merged()


def _spot(point):
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def _top_labels(layout, cell):
    """Every label of the cell itself, with whether it stands on the cell's own drawing of its metal."""
    found = {}
    top = layout.cell(cell)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        drawn = kdb.Region(top.shapes(_layer(layout, metal)))
        for shape in top.shapes(_layer(layout, f"{metal}.text")).each():
            on_metal = not drawn.interacting(_spot(shape.text.trans.disp)).is_empty()
            found.setdefault(shape.text.string, []).append(on_metal)
    return found


def _labels_below(layout, cell, name):
    """Labels on a layer anywhere under the cell, moved into its coordinates."""
    found = []
    shapes = layout.cell(cell).begin_shapes_rec(_layer(layout, name))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, text.trans.disp))
        shapes.next()
    return found


def test_every_cell_below_the_top_carries_the_prefix(layouts):
    for top, layout in layouts.items():
        names = {cell.name for cell in layout.each_cell()}
        assert top in names
        assert all(name == "ringvco" or name.startswith("ringvco_") for name in names), names
    assert {"ringvco_ring_sub", "ringvco_varactor_ring", "ringvco_tail_mirror_ring_array"} <= {
        cell.name for cell in layouts["ringvco"].each_cell()}


def test_every_subcircuit_carries_the_prefix():
    names = re.findall(r"(?m)^\.subckt (\S+)", netlist.ringvco(_ring(3)))
    assert all(name == "ringvco" or name.startswith("ringvco_") for name in names), names


def test_block_ports_labelled_on_metal(layouts):
    found = _top_labels(layouts["ringvco"], "ringvco")
    assert set(found) == set(blocks.PORTS)
    assert all(len(marks) == 1 and marks[0] for marks in found.values()), found


def test_stage_ports_labelled_on_metal(layouts):
    found = _top_labels(layouts["ringvco_ring_stage"], "ringvco_ring_stage")
    assert set(found) == set(netlist.STAGE_PORTS)
    assert all(len(marks) == 1 and marks[0] for marks in found.values()), found


class Wiring:
    """The block's Metal3 risers and Metal4 lines, flat, with the stages' riser labels in stage order."""

    def __init__(self, layout):
        self.metal3 = _flat(layout, "ringvco", "Metal3")
        self.via3 = kdb.Region(layout.cell("ringvco").begin_shapes_rec(_layer(layout, "Via3")))
        self.metal4 = _flat(layout, "ringvco", "Metal4")
        self.risers = {}
        for net, point in sorted(_labels_below(layout, "ringvco", "Metal3.text"), key=lambda item: item[1].x):
            self.risers.setdefault(net, []).append(self.metal3.interacting(_spot(point)))
        self.vtune = self.metal4.interacting(
            _spot([point for net, point in _labels_below(layout, "ringvco", "Metal4.text") if net == "VTUNE"][0]))

    def lines(self, riser):
        """Metal4 polygons that a Via3 joins to the riser."""
        return self.metal4.interacting(self.via3.interacting(riser))


@pytest.fixture(scope="module")
def wiring(layouts):
    return Wiring(layouts["ringvco"])


def test_every_stage_has_its_risers(wiring):
    stages = load(PROJECT).ring.stages
    for net in ("OUTP", "OUTN", "INP", "INN", "VTUNE"):
        assert len(wiring.risers[net]) == stages, net
    assert wiring.vtune.count() == 1


def test_p_lines_above_vtune_and_n_lines_below(wiring):
    stages = load(PROJECT).ring.stages
    vtune = wiring.vtune.bbox()
    positive = kdb.Region()
    negative = kdb.Region()
    for riser in wiring.risers["OUTP"]:
        positive += wiring.lines(riser)
    for riser in wiring.risers["OUTN"]:
        negative += wiring.lines(riser)
    positive, negative = positive.merged(), negative.merged()
    # each stage's own line and the line to the next stage, on either side
    assert positive.count() == 2 * stages
    assert negative.count() == 2 * stages
    assert all(line.bbox().bottom > vtune.top for line in positive.each())
    assert all(line.bbox().top < vtune.bottom for line in negative.each())


def test_lines_join_each_stage_to_the_next(wiring):
    stages = load(PROJECT).ring.stages
    for index in range(stages):
        following = (index + 1) % stages
        for output, same, crossed in (("OUTP", "INP", "INN"), ("OUTN", "INN", "INP")):
            target = crossed if following == 0 else same
            reached = wiring.lines(wiring.risers[target][following])
            assert reached.count() == 1, (index, output)
            assert not reached.interacting(wiring.lines(wiring.risers[output][index])).is_empty(), (index, output)


def test_vtune_line_meets_every_stage(wiring):
    for riser in wiring.risers["VTUNE"]:
        assert (wiring.lines(riser) ^ wiring.vtune).is_empty()


def test_line_order_puts_vtune_between_the_sides():
    middle = block.LINES.index("VTUNE")
    assert all(name.endswith("_N") for name in block.LINES[:middle])
    assert all(name.endswith("_P") for name in block.LINES[middle + 1:])
    assert len(set(block.LINES)) == len(block.LINES)


# via spots on a track

class Drawn:
    """A cell that is only its shapes, by layer, in its own coordinates."""

    name = "probe"

    def __init__(self, shapes):
        self.shapes = shapes

    def region(self, layer):
        region = kdb.Region()
        for area in self.shapes.get(layer, []):
            region.insert(area)
        return region


# a track from x = 1000 to 11000 nm of a cell placed at (1000, 2000), 400 nm high
XY = (1000, 2000)
TRACK = box(1000, 2000, 11000, 2400)
WIDTH = 300
KEEP = 500
# the first x that _free_x tries: the track's left end plus half the via and 100 nm
FIRST = 1000 + WIDTH // 2 + 100


def _free(shapes, layers=("Metal3",)):
    return block._free_x(Placement(Drawn(shapes), XY), layers, TRACK, WIDTH, keep=KEEP)


def test_clear_track_takes_its_first_spot():
    assert _free({}) == FIRST


@pytest.mark.parametrize("right, expected", [(5000, 6650), (5010, 6700)])
def test_spot_clears_a_shape_by_the_keep(right, expected):
    # a via at x keeps KEEP from the shape's right edge (cell x + 1000 nm): x >= right + 1000 + 150 + 500,
    # on the 50 nm steps from FIRST
    spot = _free({"Metal3": [kdb.Box(0, 0, right, 400)]})
    assert spot == expected
    assert spot - WIDTH // 2 - KEEP - XY[0] >= right


@pytest.mark.parametrize("bottom, free", [(900, True), (890, False)])
def test_shape_beside_the_track_within_the_keep(bottom, free):
    shapes = {"Metal3": [kdb.Box(-1000, bottom, 12000, bottom + 500)]}
    if free:
        assert _free(shapes) == FIRST
    else:
        with pytest.raises(BlockError, match="probe: no room on its track from 1000 to 11000 nm for a via past Metal3"):
            _free(shapes)


def test_blocked_track_raises():
    with pytest.raises(BlockError, match="no room on its track from 1000 to 11000 nm for a via past Metal3$"):
        _free({"Metal3": [kdb.Box(-1000, 0, 12000, 400)]})


def test_other_layers_do_not_block_unless_named():
    shapes = {"Metal2": [kdb.Box(-1000, 0, 12000, 400)]}
    assert _free(shapes) == FIRST
    with pytest.raises(BlockError, match="for a via past Metal2 and Metal3$"):
        _free(shapes, ("Metal2", "Metal3"))


@pytest.mark.parametrize("gap, free", [(WIDTH + 2 * KEEP, True), (WIDTH + 2 * KEEP - 10, False)])
def test_gap_just_wide_enough(gap, free):
    # a gap between two shapes whose left edge lets a via sit at 6650 nm
    left = 6650 - WIDTH // 2 - KEEP - XY[0]
    shapes = {"Metal3": [kdb.Box(-1000, 0, left, 400), kdb.Box(left + gap, 0, 12000, 400)]}
    if free:
        assert _free(shapes) == 6650
    else:
        with pytest.raises(BlockError, match="no room on its track"):
            _free(shapes)


def test_spot_on_a_built_load_cell():
    from galena_tank.lcvco.block import Cell
    from galena_tank.primitives import load as load_layout

    cell = Cell(load_layout.layout(load(PROJECT), "load"), "load")
    placed = Placement(cell, (3000, 7000))
    for net in ("OUTP", "OUTN"):
        track = block._track(placed, net)
        x = int(block._free_x(placed, ("Metal3",), track, WIDTH))
        assert track[0][0] < x < track[1][0]
        bottom, top = int(track[0][1]), int(track[1][1])
        probe = kdb.Box(x - WIDTH // 2 - KEEP - 3000, bottom - KEEP - 7000, x + WIDTH // 2 + KEEP - 3000,
                        top + KEEP - 7000)
        assert (cell.region("Metal3") & kdb.Region(probe)).is_empty()
