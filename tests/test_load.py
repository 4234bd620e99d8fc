import copy
import dataclasses
import os

import klayout.db as kdb
import pytest
import yaml

from galena_tank import build, netlist
from galena_tank.design import (GRID_SIZES, RPPD_LENGTHS, Bias, Design, DesignError, Load, load, nearest_slice_lengths,
                                parse, slices_drawn)
from galena_tank.primitives import bias as bias_layout
from galena_tank.primitives import load as load_layout
from galena_tank.tech import templates

from test_bank import build as build_layout
from test_bank import flat, labels, ring_openings, transistors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING_PATH = os.path.join(ROOT, "tests", "cases", "load", "ring.yaml")
DESIGN = load(RING_PATH)


@pytest.fixture
def data():
    with open(RING_PATH) as handle:
        return yaml.safe_load(handle)


def _write(tmp_path, data):
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def _refused(capsys, path, out, view, cells, lead):
    code = build.main([view, "--design", str(path), "--out", str(out), *cells])
    lines = capsys.readouterr().err.splitlines()
    assert code != 0
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"error: {path}: {lead}"), lines[0]
    assert not out.exists()


# loader

def test_ring_sections_load():
    assert DESIGN.load == Load(resistor_width=0.5, fixed_length=3.5, slice_length=40, switch_finger_width=0.5,
                               switch_length=0.13)
    assert [DESIGN.load.slice(bit) for bit in range(4)] == [40, 20, 10, 5]
    assert DESIGN.bias == Bias(resistor_width=1.0, resistor_length=12.5, switch_finger_width=4, switch_fingers=4)
    assert DESIGN.bias.switch_width == 16


def test_lcvco_leaves_them_out():
    design = load(os.path.join(ROOT, "design", "lcvco.yaml"))
    assert design.load is None and design.bias is None


SECTIONS = {"load": Load, "bias": Bias}
KEYS = [(section, field.name) for section, kind in SECTIONS.items() for field in dataclasses.fields(kind)]
KEY_IDS = [f"{section}.{key}" for section, key in KEYS]


@pytest.mark.parametrize("section, key", KEYS, ids=KEY_IDS)
def test_missing_key(data, section, key):
    del data[section][key]
    with pytest.raises(DesignError, match=f"missing key: {section}.{key}"):
        parse(data)


@pytest.mark.parametrize("section", SECTIONS)
def test_unknown_key(data, section):
    data[section]["colour"] = "red"
    with pytest.raises(DesignError, match=f"unknown key: {section}.colour"):
        parse(data)


@pytest.mark.parametrize("section", SECTIONS)
def test_section_not_a_mapping(data, section):
    data[section] = [1, 2]
    with pytest.raises(DesignError, match=f"{section}: expected a mapping of parameters"):
        parse(data)


@pytest.mark.parametrize("section, key", KEYS, ids=KEY_IDS)
@pytest.mark.parametrize("value, words", [("wide", "expected a number"), (True, "expected a number"),
                                          (0, "must be positive"), (-1, "must be positive"),
                                          (float("nan"), "expected a finite number")])
def test_garbled_value(data, section, key, value, words):
    data[section][key] = value
    with pytest.raises(DesignError, match=f"{section}.{key}: {words}"):
        parse(data)


def test_fractional_switch_fingers(data):
    data["bias"]["switch_fingers"] = 2.5
    with pytest.raises(DesignError, match="bias.switch_fingers: expected a whole number, got 2.5"):
        parse(data)


# the least value loads, one step past it is refused
LIMITS = [
    ("load", "resistor_width", 0.5, 0.49, "load.resistor_width: 0.49 um is under the kit's minimum rppd width"),
    ("load", "switch_finger_width", 0.3, 0.29, "load.switch_finger_width: 0.29 um is under 0.3 um"),
    ("load", "switch_length", 0.13, 0.12, "load.switch_length: 0.12 um is under 0.13 um"),
    ("load", "fixed_length", 1.0, 0.98, "load.fixed_length: 0.98 um is drawn as 2 bars of 0.49 um, under the "
                                        "kit's least SalBlock length of 0.5 um (Rppd.e)"),
    ("load", "slice_length", 8, 7.84, "load.slice_length: slice 3 (B3) is 7.84 / 8 = 0.98 um, drawn as 2 bars of "
                                      "0.49 um, under the kit's least SalBlock length of 0.5 um (Rppd.e). The "
                                      "nearest value that draws every slice exactly is 8 um"),
    ("bias", "resistor_width", 0.5, 0.49, "bias.resistor_width: 0.49 um is under the kit's minimum rppd width"),
    ("bias", "resistor_length", 1.0, 0.98, "bias.resistor_length: 0.98 um is drawn as 2 bars of 0.49 um, under"),
    ("bias", "switch_finger_width", 0.3, 0.29, "bias.switch_finger_width: 0.29 um is under 0.3 um"),
    ("bias", "switch_fingers", 1, 0, "bias.switch_fingers: must be positive, got 0"),
]
LIMIT_IDS = [f"{section}.{key}={under}" for section, key, _, under, _ in LIMITS]


@pytest.mark.parametrize("section, key, least, under, lead", LIMITS, ids=LIMIT_IDS)
def test_least_value_loads(data, section, key, least, under, lead):
    data[section][key] = least
    assert getattr(getattr(parse(data), section), key) == least


@pytest.mark.parametrize("section, key, least, under, lead", LIMITS, ids=LIMIT_IDS)
def test_step_past_refused(data, section, key, least, under, lead):
    data[section][key] = under
    with pytest.raises(DesignError) as error:
        parse(data)
    assert str(error.value).startswith(lead), str(error.value)


@pytest.mark.parametrize("section, key, least, under, lead", LIMITS, ids=LIMIT_IDS)
def test_least_value_builds(tmp_path, data, section, key, least, under, lead):
    data[section][key] = least
    out = tmp_path / "out"
    assert build.main(["gds", "--design", str(_write(tmp_path, data)), "--out", str(out), section]) == 0
    assert os.listdir(out) == [f"{section}.gds"]


@pytest.mark.parametrize("key, under", [("switch_finger_width", 0.29), ("switch_length", 0.12)])
def test_generator_refuses_step_under(key, under):
    # past the loader, so that the switch template's own checks are what refuses
    design = dataclasses.replace(DESIGN, load=dataclasses.replace(DESIGN.load, **{key: under}))
    with pytest.raises(templates.TemplateError):
        load_layout.layout(design)


# sizes off the layout grid, and rppd lengths whose bars would be

GRID_CASES = [
    ("load", "resistor_width", 0.51, 0.505),
    ("load", "switch_finger_width", 0.51, 0.505),
    ("load", "switch_length", 0.14, 0.135),
    ("bias", "resistor_width", 1.01, 1.005),
    ("bias", "switch_finger_width", 4.01, 4.005),
]
BAR_CASES = [
    ("load", "fixed_length", 2, 3.52, 3.51),
    ("load", "fixed_length", 2, 3.52, 3.515),
    ("bias", "resistor_length", 2, 12.52, 12.51),
    ("bias", "resistor_length", 4, 30.04, 30.02),
]


def test_every_size_is_checked_and_tested():
    sizes = {(name, item.name) for name, kind in SECTIONS.items() for item in dataclasses.fields(kind)
             if item.type is float}
    checked = {(name, key) for table in (GRID_SIZES, RPPD_LENGTHS) for name in SECTIONS
               for key in table.get(name, ())}
    tested = {(section, key) for section, key, *_ in GRID_CASES + BAR_CASES} | {("load", "slice_length")}
    assert checked == sizes
    assert tested == sizes
    assert {field.name for field in dataclasses.fields(Design)} >= set(SECTIONS)


@pytest.mark.parametrize("section, key, on_grid, off_grid", GRID_CASES)
def test_off_grid_size(data, section, key, on_grid, off_grid):
    data[section][key] = on_grid
    assert getattr(getattr(parse(data), section), key) == on_grid
    data[section][key] = off_grid
    with pytest.raises(DesignError, match=f"{section}.{key}: {off_grid} um is off the 10 nm layout grid"):
        parse(data)


@pytest.mark.parametrize("section, key, count, on_grid, off_grid", BAR_CASES)
def test_rppd_bars_off_grid(data, section, key, count, on_grid, off_grid):
    data[section][key] = on_grid
    assert getattr(getattr(parse(data), section), key) == on_grid
    data[section][key] = off_grid
    with pytest.raises(DesignError, match=f"{section}.{key}: {off_grid} um is drawn as {count} bars of "):
        parse(data)


@pytest.mark.parametrize("length, bit, words", [
    (40.01, 0, "slice 0 (B0) is 40.01 um, drawn as 4 bars of 10.0025 um"),
    (40.04, 2, "slice 2 (B2) is 40.04 / 4 = 10.01 um, drawn as 2 bars of 5.005 um"),
    (40.08, 3, "slice 3 (B3) is 40.08 / 8 = 5.01 um, drawn as 2 bars of 2.505 um"),
])
def test_slice_off_grid_names_the_slice_and_its_neighbours(data, length, bit, words):
    data["load"]["slice_length"] = length
    with pytest.raises(DesignError) as error:
        parse(data)
    message = str(error.value)
    assert message.startswith(f"load.slice_length: {words}, so each bar would be rounded to the 10 nm layout grid")
    below, above = nearest_slice_lengths(length)
    assert message.endswith(f"The nearest values that draw every slice exactly are {below:g} um and {above:g} um")
    assert below < length < above
    assert slices_drawn(below) and slices_drawn(above)


def test_nearest_slice_lengths():
    assert nearest_slice_lengths(40.04) == (40.0, 40.16)
    assert nearest_slice_lengths(41) == (40.96, 41.12)
    assert nearest_slice_lengths(7.9) == (None, 8.0)
    # each slice of a drawable length is a whole number of 10 nm in each of its bars
    assert [length for length in (39.84, 39.92, 40, 40.08, 40.16) if slices_drawn(length)] == [39.84, 40, 40.16]


# command line

@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("section, key, value, lead", [
    ("load", "slice_length", 40.04, "load.slice_length: slice 2 (B2)"),
    ("load", "resistor_width", 0.3, "load.resistor_width: 0.3 um is under"),
    ("bias", "switch_fingers", 1.5, "bias.switch_fingers: expected a whole number"),
])
def test_bad_section_writes_nothing(capsys, tmp_path, data, view, section, key, value, lead):
    data[section][key] = value
    _refused(capsys, _write(tmp_path, data), tmp_path / "out", view, [section], lead)


@pytest.mark.parametrize("cell", ["load", "bias"])
def test_cell_without_its_section_refused(capsys, tmp_path, cell):
    path = os.path.join(ROOT, "design", "lcvco.yaml")
    _refused(capsys, path, tmp_path / "out", "netlist", [cell], f"{cell}: the design has no {cell} section")


def test_default_cells_follow_the_sections(tmp_path):
    out = tmp_path / "out"
    assert build.main(["netlist", "--design", RING_PATH, "--out", str(out)]) == 0
    assert {"load.spice", "bias.spice"} <= set(os.listdir(out))
    out = tmp_path / "lcvco"
    assert build.main(["netlist", "--design", os.path.join(ROOT, "design", "lcvco.yaml"), "--out", str(out)]) == 0
    assert not {"load.spice", "bias.spice"} & set(os.listdir(out))


# schematics

def _lines(text):
    return [line for line in text.splitlines() if line.startswith(("X", ".subckt", "*"))]


def test_load_schematic():
    lines = _lines(netlist.load(DESIGN))
    assert lines[:2] == ["* switched rppd loads", ".subckt load OUTP OUTN B0 B1 B2 B3 VDD VSS"]
    body = []
    for side in "PN":
        body.append(f"XRF{side} VDD OUT{side} VSS rppd w=0.5u l=3.5u b=0")
        for bit, (width, length) in enumerate([("0.5u", "40u"), ("1u", "20u"), ("2u", "10u"), ("4u", "5u")]):
            body += [f"XS{side}{bit} X{side}{bit} B{bit} VDD VDD sg13_lv_pmos w={width} l=0.13u ng={2 ** bit}",
                     f"XR{side}{bit} X{side}{bit} OUT{side} VSS rppd w=0.5u l={length} b=0"]
    assert lines[2:] == body


def test_bias_schematic():
    lines = _lines(netlist.bias(DESIGN))
    assert lines[:7] == [
        "* ring bias with enable and slice gates",
        ".subckt bias BIAS G0 G1 G2 G3 EN B0 B1 B2 B3 VDD VSS",
        "XSW TOP ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4",
        "XRREF TOP BIAS VSS rppd w=1u l=12.5u b=0",
        "XPD BIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XIN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XIP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1",
    ]
    body = []
    for bit in range(4):
        body += [f"XNI{bit} NB{bit} B{bit} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
                 f"XPI{bit} NB{bit} B{bit} VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1",
                 f"XG{bit} G{bit} NB{bit} BIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
                 f"XQ{bit} G{bit} B{bit} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"]
    assert lines[7:] == body


@pytest.mark.parametrize("writer", [netlist.load, netlist.bias])
def test_no_multiplier(writer):
    assert " m=" not in writer(DESIGN)


def test_schematic_by_cell_name():
    assert netlist.schematic(DESIGN, "load") == netlist.load(DESIGN)
    assert netlist.schematic(DESIGN, "bias") == netlist.bias(DESIGN)


# layouts

@pytest.fixture(scope="module")
def load_cell():
    return build_layout(load_layout.layout(DESIGN, "load"))


@pytest.fixture(scope="module")
def bias_cell():
    return build_layout(bias_layout.layout(DESIGN, "bias"))


def test_load_ports_on_metal(load_cell):
    found = labels(load_cell, "load")
    assert set(found) == {"OUTP", "OUTN", "B0", "B1", "B2", "B3", "VDD", "VSS"}
    assert all(found.values())


def test_bias_ports_on_metal(bias_cell):
    found = labels(bias_cell, "bias")
    assert set(found) == set(netlist.BIAS_PORTS)
    assert all(found.values())


def test_load_switches_in_one_nwell_ring(load_cell):
    openings = ring_openings(load_cell, "load")
    nmos, pmos = transistors(load_cell, "load")
    assert nmos.is_empty()
    (nwell,) = list(openings["nwell"].each())
    assert pmos.count() == 2 * (1 + 2 + 4 + 8)
    assert (pmos - kdb.Region(nwell)).is_empty()
    # the resistors lie in the substrate ring that gives their body its VSS
    (substrate,) = list(openings["substrate"].each())
    assert (flat(load_cell, "load", "PolyRes") - kdb.Region(substrate)).is_empty()


def test_bias_devices_in_their_rings(bias_cell):
    openings = ring_openings(bias_cell, "bias")
    nmos, pmos = transistors(bias_cell, "bias")
    assert nmos.count() == 2 + 3 * 4
    assert pmos.count() == 1 + 4 + DESIGN.bias.switch_fingers
    assert (nmos - openings["substrate"]).is_empty()
    assert (pmos - openings["nwell"]).is_empty()
    counts = sorted((nmos & kdb.Region(opening)).count() for opening in openings["substrate"].each())
    assert counts == [4, 10]


def _bars(layout, cell):
    return sorted((polygon.bbox() for polygon in flat(layout, cell, "PolyRes").each()), key=lambda item: item.left)


def test_load_bars(load_cell):
    bars = _bars(load_cell, "load")
    lengths = sorted(item.height() for item in bars)
    # a side: the fixed load in 2 bars, slices 0 and 1 of 10 um bars, slices 2 and 3 in 2 bars each
    expected = sorted(2 * ([1750] * 2 + [10000] * 4 + [10000] * 2 + [5000] * 2 + [2500] * 2))
    assert lengths == expected
    assert all(item.width() == 500 for item in bars)


def test_load_sides_mirror(load_cell):
    bars = _bars(load_cell, "load")
    axis2 = bars[0].left + bars[-1].right
    mirrored = sorted((axis2 - item.right, item.bottom, item.top) for item in bars)
    assert mirrored == sorted((item.left, item.bottom, item.top) for item in bars)

    # the two outputs' wiring is alike
    metal = flat(load_cell, "load", "Metal2")
    sizes = {}
    for net in ("OUTP", "OUTN"):
        texts = load_cell.cell("load").shapes(load_cell.layer(*_text_layer("Metal2")))
        (point,) = [text.text.trans.disp for text in texts.each() if text.text.string == net]
        (track,) = list(metal.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                        .each())
        sizes[net] = (track.bbox().width(), track.bbox().height(), track.bbox().left + track.bbox().right)
    assert sizes["OUTP"][:2] == sizes["OUTN"][:2]
    assert sizes["OUTP"][2] + sizes["OUTN"][2] == 2 * axis2


def _text_layer(metal):
    from galena_tank.tech.layers import gds_layer
    return gds_layer(f"{metal}.text")


def test_bias_resistor_bars(bias_cell):
    bars = _bars(bias_cell, "bias")
    assert [(item.width(), item.height()) for item in bars] == [(1000, 6250)] * 2


def test_cells_listed():
    assert build.CELLS["load"] == "galena_tank.primitives.load"
    assert build.CELLS["bias"] == "galena_tank.primitives.bias"
