import copy
import dataclasses
import glob
import os
import re
import subprocess
import sys

import pytest
import yaml

from galena_tank import build
from galena_tank.design import GRID_SIZES, LAYOUT_GRID_NM, RPPD_LENGTHS, Design, DesignError, load, parse
from galena_tank.primitives.cap_bank import bars
from galena_tank.tech import templates

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "design", "lcvco.yaml")
CASES = os.path.join(ROOT, "tests", "cases", "design")


@pytest.fixture
def data():
    with open(DESIGN) as handle:
        return yaml.safe_load(handle)


def test_lcvco_loads():
    design = load(DESIGN)
    assert design.spiral.turns == 4
    assert design.pair_n.device == "sg13_lv_nmos"
    assert design.pair_p.device == "sg13_lv_pmos"


@pytest.mark.parametrize("section,key", [
    ("spiral", "width"), ("spiral", "turns"), ("pair_n", "fingers"), ("pair_p", "length"), ("guard_ring", "width"),
])
def test_missing_key(data, section, key):
    del data[section][key]
    with pytest.raises(DesignError, match=f"missing key: {section}.{key}"):
        parse(data)


def test_missing_section(data):
    del data["pair_p"]
    with pytest.raises(DesignError, match="missing key: pair_p"):
        parse(data)


@pytest.mark.parametrize("section,key,value", [
    ("spiral", "width", 0), ("spiral", "inner_diameter", -90), ("spiral", "turns", 0),
    ("pair_n", "finger_width", 0), ("pair_p", "length", -0.13), ("guard_ring", "contact_pitch", 0),
])
def test_size_not_positive(data, section, key, value):
    data[section][key] = value
    with pytest.raises(DesignError, match="must be positive"):
        parse(data)


def test_negative_dummies(data):
    data["pair_n"]["dummies"] = -1
    with pytest.raises(DesignError, match="must not be negative"):
        parse(data)


def test_fractional_turns(data):
    data["spiral"]["turns"] = 3.5
    with pytest.raises(DesignError, match="whole number"):
        parse(data)


def test_text_for_number(data):
    data["spiral"]["width"] = "wide"
    with pytest.raises(DesignError, match="expected a number"):
        parse(data)


def test_wide_line_spacing_just_under(data):
    data["spiral"]["width"] = 15
    data["spiral"]["spacing"] = 4.99
    with pytest.raises(DesignError, match="TopMetal2 wide-line space"):
        parse(data)


def test_wide_line_spacing_at_rule(data):
    data["spiral"]["spacing"] = 5.0
    assert parse(data).spiral.spacing == 5.0


def test_narrow_line_may_sit_closer(data):
    data["spiral"]["width"] = 5.0
    data["spiral"]["spacing"] = 2.0
    assert parse(data).spiral.spacing == 2.0


def test_line_just_past_wide_needs_space(data):
    data["spiral"]["width"] = 5.01
    data["spiral"]["spacing"] = 2.0
    with pytest.raises(DesignError, match="TopMetal2 wide-line space"):
        parse(data)


def test_unknown_stack(data):
    data["spiral"]["stack"] = "nokit_thick"
    with pytest.raises(DesignError, match="unknown stack"):
        parse(data)


def test_unknown_style(data):
    data["spiral"]["style"] = "octagon"
    with pytest.raises(DesignError, match="unknown style"):
        parse(data)


def test_unknown_key(data):
    data["spiral"]["colour"] = "gold"
    with pytest.raises(DesignError, match="unknown key: spiral.colour"):
        parse(data)


def test_swapped_pair_types(data):
    data["pair_n"]["type"], data["pair_p"]["type"] = "p", "n"
    with pytest.raises(DesignError, match="pair_n must be of type n"):
        parse(data)


# a pair's wiring: optional, cross where absent

def test_wiring_defaults_to_cross(data):
    assert "wiring" not in data["pair_n"] and "wiring" not in data["pair_p"]
    design = parse(data)
    assert design.pair_n.wiring == design.pair_p.wiring == "cross"


def test_designs_without_wiring_load_as_cross():
    # every design file of the project but ringvco's pair case and ring designs, none of which gives the key
    paths = [DESIGN] + sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "**", "*.yaml"), recursive=True))
    designs = []
    for path in paths:
        with open(path) as handle:
            try:
                data = yaml.safe_load(handle)
            except yaml.YAMLError:
                continue
        if (isinstance(data, dict) and "pair_n" in data and data.get("block") != "ringvco"
                and not path.endswith(os.path.join("pair", "ringvco.yaml"))):
            assert "wiring" not in data["pair_n"] and "wiring" not in data["pair_p"], path
            designs.append(load(path))
    assert len(designs) > 5
    assert all(design.pair_n.wiring == design.pair_p.wiring == "cross" for design in designs)


@pytest.mark.parametrize("section", ["pair_n", "pair_p"])
@pytest.mark.parametrize("wiring", ["cross", "differential"])
def test_wiring_loads(data, section, wiring):
    data[section]["wiring"] = wiring
    assert getattr(parse(data), section).wiring == wiring


@pytest.mark.parametrize("value, shown", [
    ("crossed", "'crossed'"), ("Differential", "'Differential'"), (1, "1"), (0.5, "0.5"), ("", "''"),
    (None, "None"), (True, "True"), (["cross"], "['cross']"),
])
def test_unknown_wiring(data, value, shown):
    data["pair_n"]["wiring"] = value
    with pytest.raises(DesignError, match=re.escape(f"pair_n.wiring: unknown wiring {shown}, expected cross or "
                                                    f"differential")):
        parse(data)


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("text, shown", [("straight", "'straight'"), ("2", "2"), ('""', "''"), ("", "None")])
def test_unknown_wiring_refused(capsys, tmp_path, view, text, shown):
    with open(DESIGN) as handle:
        design = handle.read()
    path = tmp_path / "wiring.yaml"
    path.write_text(design.replace("pair_p:\n  type: p\n", f"pair_p:\n  type: p\n  wiring: {text}\n"))
    _refused(capsys, path, tmp_path / "out", view, ["pair_p"], f"pair_p.wiring: unknown wiring {shown}")


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("cell", ["lcvco_core", "lcvco"])
def test_lcvco_refuses_a_differential_pair(capsys, tmp_path, data, view, cell):
    data["pair_n"]["wiring"] = "differential"
    path = _write(tmp_path, data)
    _refused(capsys, path, tmp_path / "out", view, [cell],
             "pair_n.wiring: lcvco_core cross-couples its pairs, so it needs wiring cross, got differential")


def test_not_yaml():
    with pytest.raises(DesignError, match="is not YAML"):
        load(os.path.join(CASES, "not_yaml.yaml"))


def test_not_a_mapping():
    with pytest.raises(DesignError, match="not a YAML mapping"):
        load(os.path.join(CASES, "a_list.yaml"))


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        load(str(tmp_path / "absent.yaml"))


@pytest.mark.parametrize("view", ["gds", "netlist"])
def test_bad_design_writes_nothing(tmp_path, data, view):
    data["spiral"]["stack"] = "nokit"
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(data))
    out = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, "-m", "galena_tank.build", view, "--design", str(bad), "--out", str(out)],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "src")},
    )
    assert result.returncode == 2
    assert "unknown stack" in result.stderr
    assert not out.exists()


def test_bank_and_varactor_load():
    design = load(DESIGN)
    assert design.cap_bank.bits == 4
    assert design.varactor.gate_area > 0


@pytest.mark.parametrize("bits", [3, 5])
def test_bank_bits_other_than_four(data, bits):
    data["cap_bank"]["bits"] = bits
    with pytest.raises(DesignError, match="exactly 4 bits"):
        parse(data)


@pytest.mark.parametrize("rows, message", [
    (0, "must be positive, got 0"),
    (3, "the bank is drawn in one row or in two, one turned over under the other, got 3"),
])
def test_bank_rows_other_than_one_or_two(data, rows, message):
    data["cap_bank"]["rows"] = rows
    with pytest.raises(DesignError, match=f"cap_bank.rows: {message}"):
        parse(data)


@pytest.mark.parametrize("rows, message", [(1.5, "expected a whole number"), ("two", "")])
def test_bank_rows_garbled(data, rows, message):
    data["cap_bank"]["rows"] = rows
    with pytest.raises(DesignError, match=f"cap_bank.rows: {message}"):
        parse(data)


def test_bank_rows_missing(data):
    del data["cap_bank"]["rows"]
    with pytest.raises(DesignError, match="missing key: cap_bank.rows"):
        parse(data)


@pytest.mark.parametrize("key", ["unit_width", "unit_length", "fixed_width", "fixed_length"])
def test_mim_just_under_minimum_width(data, key):
    data["cap_bank"][key] = 1.13
    with pytest.raises(DesignError, match=f"cap_bank.{key}: 1.13 um is under the kit's minimum MIM width"):
        parse(data)


def test_mim_at_minimum_width(data):
    data["cap_bank"]["unit_width"] = 1.14
    data["cap_bank"]["unit_length"] = 1.15
    assert parse(data).cap_bank.unit_width == 1.14


def test_mim_under_minimum_area(data):
    data["cap_bank"]["unit_width"] = 1.14
    data["cap_bank"]["unit_length"] = 1.14
    with pytest.raises(DesignError, match="minimum MIM area"):
        parse(data)


def test_bias_resistor_under_minimum_width(data):
    data["cap_bank"]["bias_width"] = 0.49
    with pytest.raises(DesignError, match="minimum rppd width"):
        parse(data)


@pytest.mark.parametrize("key", ["finger_width", "fingers", "length"])
def test_varactor_without_area(data, key):
    data["varactor"][key] = 0
    with pytest.raises(DesignError, match=f"varactor.{key}: is 0, so the varactor has no gate area"):
        parse(data)


def test_varactor_fractional_fingers(data):
    data["varactor"]["fingers"] = 10.5
    with pytest.raises(DesignError, match="whole number"):
        parse(data)


@pytest.mark.parametrize("section,key,value,message", [
    ("cap_bank", "bits", 5, "exactly 4 bits"),
    ("cap_bank", "unit_width", 1.0, "minimum MIM width"),
    ("varactor", "length", 0, "no gate area"),
])
def test_bad_bank_or_varactor_writes_nothing(tmp_path, data, section, key, value, message):
    data[section][key] = value
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(data))
    out = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, "-m", "galena_tank.build", "gds", "--design", str(bad), "--out", str(out)],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "src")},
    )
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


# one error line from the command line, naming the file and the field

def _write(tmp_path, data, name="design.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def _refused(capsys, path, out, view, cells, lead):
    code = build.main([view, "--design", str(path), "--out", str(out), *cells])
    lines = capsys.readouterr().err.splitlines()
    assert code != 0
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"error: {path}: {lead}"), lines[0]
    assert not out.exists()


@pytest.mark.parametrize("view", ["gds", "netlist"])
def test_unknown_section_refused(capsys, tmp_path, data, view):
    data["buffer"] = {"width": 1}
    path = _write(tmp_path, data)
    _refused(capsys, path, tmp_path / "out", view, ["spiral"], "buffer: unknown section, expected one of spiral")


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("width, spacing, lead", [
    (4, 1, "spiral.spacing: 1 um is under 2 um"),
    (1, 5, "spiral.width: 1 um is under 2 um"),
])
def test_narrow_spiral_refused(capsys, tmp_path, data, view, width, spacing, lead):
    data["spiral"].update(width=width, spacing=spacing)
    path = _write(tmp_path, data)
    _refused(capsys, path, tmp_path / "out", view, ["spiral"], lead)


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("case, lead", [
    ("empty.yaml", "the file is empty"),
    ("comments_only.yaml", "the file holds no sections"),
    ("not_yaml.yaml", "line 2, column 8 is not YAML"),
    ("a_list.yaml", "the file holds a list, not a YAML mapping"),
])
def test_unusable_file_refused(capsys, tmp_path, view, case, lead):
    _refused(capsys, os.path.join(CASES, case), tmp_path / "out", view, [], lead)


def test_missing_file_refused(capsys, tmp_path):
    path = tmp_path / "absent.yaml"
    _refused(capsys, path, tmp_path / "out", "gds", [], "cannot read the file")


def test_not_utf8_refused(capsys, tmp_path):
    path = tmp_path / "binary.yaml"
    path.write_bytes(b"spiral:\n  width: \xff\xfe\n")
    _refused(capsys, path, tmp_path / "out", "netlist", [], "is not UTF-8 text")


def test_section_given_twice(capsys, tmp_path):
    with open(DESIGN) as handle:
        text = handle.read()
    path = tmp_path / "twice.yaml"
    path.write_text(text + "\nspiral:\n  width: 1\n")
    _refused(capsys, path, tmp_path / "out", "gds", ["spiral"], "spiral: given twice, on lines")


def test_key_given_twice(capsys, tmp_path):
    with open(DESIGN) as handle:
        text = handle.read()
    path = tmp_path / "twice.yaml"
    path.write_text(text.replace("  turns: 4\n", "  turns: 4\n  turns: 5\n"))
    _refused(capsys, path, tmp_path / "out", "netlist", ["spiral"], "turns: given twice, on lines")


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan")])
def test_number_not_finite(data, value):
    data["spiral"]["turns"] = value
    with pytest.raises(DesignError, match="spiral.turns: expected a finite number"):
        parse(data)


# the loader's limits are the generators' own: the least value builds, one step under is refused by both

NARROW_SPIRAL = {"width": 3.0, "spacing": 4.0, "inner_diameter": 30.0}
SECTION_CELLS = {
    "spiral": ["spiral"],
    "pair_n": ["pair_n", "ring_sub"],
    "pair_p": ["pair_p", "ring_nwell"],
    "guard_ring": ["ring_sub", "ring_nwell"],
    "cap_bank": ["cap_bank"],
    "varactor": ["varactor"],
    "tail_mirror": ["tail_mirror"],
}
LIMITS = [
    ("spiral", "width", 2.0, 1.995, "spiral.width: 1.995 um is under 2 um"),
    ("spiral", "spacing", 2.0, 1.995, "spiral.spacing: 1.995 um is under 2 um"),
    ("spiral", "inner_diameter", 14.0, 13.995, "spiral.inner_diameter: 13.995 um leaves no room"),
    ("spiral", "width", 2.005, 2.001, "spiral.width: 2.001 um is off the 5 nm grid"),
    ("pair_n", "finger_width", 1.74, 1.73, "pair_n.finger_width: 1.73 um is under 1.74 um"),
    ("pair_p", "finger_width", 1.74, 1.73, "pair_p.finger_width: 1.73 um is under 1.74 um"),
    ("pair_n", "length", 0.13, 0.12, "pair_n.length: 0.12 um is under 0.13 um"),
    ("pair_p", "length", 0.13, 0.12, "pair_p.length: 0.12 um is under 0.13 um"),
    ("pair_n", "fingers", 2, 3, "pair_n.fingers: 3 is odd"),
    ("pair_p", "fingers", 2, 1, "pair_p.fingers: 1 is odd"),
    ("guard_ring", "width", 1.0, 0.99, "guard_ring.width: 0.99 um is under 1 um"),
    ("guard_ring", "contact_pitch", 0.36, 0.35, "guard_ring.contact_pitch: 0.35 um is under 0.36 um"),
    ("cap_bank", "switch_finger_width", 0.3, 0.29, "cap_bank.switch_finger_width: 0.29 um is under 0.3 um"),
    ("cap_bank", "switch_length", 0.13, 0.12, "cap_bank.switch_length: 0.12 um is under 0.13 um"),
    ("varactor", "finger_width", 0.3, 0.29, "varactor.finger_width: 0.29 um is under 0.3 um"),
    ("varactor", "length", 0.13, 0.12, "varactor.length: 0.12 um is under 0.13 um"),
    ("tail_mirror", "unit_finger_width", 1.74, 1.73, "tail_mirror.unit_finger_width: 1.73 um is under 1.74 um"),
    ("tail_mirror", "switch_finger_width", 0.3, 0.29, "tail_mirror.switch_finger_width: 0.29 um is under 0.3 um"),
]
LIMIT_IDS = [f"{section}.{key}={under}" for section, key, _, under, _ in LIMITS]

# a differential pair's fingers, under three bands and beside the two gate bands
DIFFERENTIAL_LIMITS = [
    ("pair_n", "finger_width", 2.1, 2.09, "pair_n.finger_width: 2.09 um is under 2.1 um"),
    ("pair_p", "finger_width", 2.1, 2.09, "pair_p.finger_width: 2.09 um is under 2.1 um"),
]
DIFFERENTIAL_IDS = [f"{section}.{key}={under}" for section, key, _, under, _ in DIFFERENTIAL_LIMITS]


def _limit_data(data, section, key, value):
    if section == "spiral":
        data["spiral"].update(NARROW_SPIRAL)
    data[section][key] = value
    return data


@pytest.mark.parametrize("section, key, least, under, lead", LIMITS, ids=LIMIT_IDS)
def test_least_value_builds(tmp_path, data, section, key, least, under, lead):
    path = _write(tmp_path, _limit_data(data, section, key, least))
    out = tmp_path / "out"
    assert build.main(["gds", "--design", str(path), "--out", str(out), *SECTION_CELLS[section]]) == 0
    assert sorted(os.listdir(out)) == sorted(f"{cell}.gds" for cell in SECTION_CELLS[section])


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("section, key, least, under, lead", LIMITS, ids=LIMIT_IDS)
def test_step_under_refused(capsys, tmp_path, data, view, section, key, least, under, lead):
    path = _write(tmp_path, _limit_data(data, section, key, under))
    _refused(capsys, path, tmp_path / "out", view, SECTION_CELLS[section], lead)


@pytest.mark.parametrize("section, key, least, under, lead", LIMITS, ids=LIMIT_IDS)
def test_generator_refuses_step_under(data, section, key, least, under, lead):
    # past the loader, so that the generators' own checks are what refuses
    design = load(DESIGN)
    changes = dict(NARROW_SPIRAL) if section == "spiral" else {}
    changes[key] = under
    design = dataclasses.replace(design, **{section: dataclasses.replace(getattr(design, section), **changes)})
    refused = []
    for cell in SECTION_CELLS[section]:
        try:
            build._layout(design, cell)
        except build.GENERATOR_ERRORS as error:
            refused.append(str(error))
    assert refused


def _differential(data, section, key, value):
    data[section].update({"wiring": "differential", key: value})
    return data


@pytest.mark.parametrize("section, key, least, under, lead", DIFFERENTIAL_LIMITS, ids=DIFFERENTIAL_IDS)
def test_least_differential_value_builds(tmp_path, data, section, key, least, under, lead):
    path = _write(tmp_path, _differential(data, section, key, least))
    out = tmp_path / "out"
    assert build.main(["gds", "--design", str(path), "--out", str(out), *SECTION_CELLS[section]]) == 0
    assert sorted(os.listdir(out)) == sorted(f"{cell}.gds" for cell in SECTION_CELLS[section])


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("section, key, least, under, lead", DIFFERENTIAL_LIMITS, ids=DIFFERENTIAL_IDS)
def test_differential_step_under_refused(capsys, tmp_path, data, view, section, key, least, under, lead):
    path = _write(tmp_path, _differential(data, section, key, under))
    _refused(capsys, path, tmp_path / "out", view, SECTION_CELLS[section], lead)


@pytest.mark.parametrize("section, key, least, under, lead", DIFFERENTIAL_LIMITS, ids=DIFFERENTIAL_IDS)
def test_generator_refuses_differential_step_under(section, key, least, under, lead):
    design = load(DESIGN)
    changes = {"wiring": "differential", key: under}
    design = dataclasses.replace(design, **{section: dataclasses.replace(getattr(design, section), **changes)})
    refused = []
    for cell in SECTION_CELLS[section]:
        try:
            build._layout(design, cell)
        except build.GENERATOR_ERRORS as error:
            refused.append(str(error))
    assert refused


def test_cross_coupled_pair_may_be_narrower(data):
    # 1.74 um fingers are too narrow for a differential pair only
    data["pair_n"]["finger_width"] = 1.74
    assert parse(data).pair_n.finger_width == 1.74
    data["pair_n"]["wiring"] = "differential"
    with pytest.raises(DesignError, match="pair_n.finger_width: 1.74 um is under 2.1 um"):
        parse(data)


# sizes off the 10 nm layout grid, which the layout would round up while the netlist keeps them as given

GRID_CASES = [
    ("pair_n", "finger_width", 5.01, 5.005),
    ("pair_p", "finger_width", 5.01, 5.015),
    ("pair_n", "length", 0.14, 0.135),
    ("pair_p", "length", 0.14, 0.145),
    ("guard_ring", "width", 1.01, 1.005),
    ("guard_ring", "contact_pitch", 0.37, 0.365),
    ("cap_bank", "unit_width", 9.51, 9.505),
    ("cap_bank", "unit_length", 9.51, 9.515),
    ("cap_bank", "switch_finger_width", 4.01, 4.005),
    ("cap_bank", "switch_length", 0.14, 0.135),
    ("cap_bank", "bias_width", 0.51, 0.505),
    ("cap_bank", "fixed_width", 6.61, 6.605),
    ("cap_bank", "fixed_length", 6.61, 6.615),
    ("varactor", "finger_width", 4.01, 4.005),
    ("varactor", "length", 0.51, 0.505),
    ("tail_mirror", "unit_finger_width", 5.01, 5.005),
    ("tail_mirror", "length", 0.51, 0.505),
    ("tail_mirror", "resistor_width", 1.01, 1.005),
    ("tail_mirror", "switch_finger_width", 4.01, 4.005),
]
GRID_IDS = [f"{section}.{key}" for section, key, _, _ in GRID_CASES]

# rppd lengths with their bar count, a length whose bars land on the grid and one 10 nm or 5 nm past it
BAR_CASES = [
    ("cap_bank", "bias_length", 6, 60.06, 60.01),
    ("cap_bank", "bias_length", 6, 60.06, 60.005),
    ("tail_mirror", "resistor_length", 2, 19.02, 19.01),
    ("tail_mirror", "resistor_length", 2, 19.02, 19.015),
]
BAR_IDS = [f"{section}.{key}={off}" for section, key, _, _, off in BAR_CASES]


def test_loader_grid_is_the_layout_grid():
    assert LAYOUT_GRID_NM == templates.GRID


def test_every_size_is_checked_and_tested():
    # every length in um but the spiral's, which has its own 5 nm grid, and the mirror's ratio; the sections
    # that a design may leave out are tested with their primitives
    required = [section for section in dataclasses.fields(Design) if section.default is dataclasses.MISSING]
    sizes = {(section.name, item.name) for section in required
             for item in dataclasses.fields(section.type) if item.type is float}
    sizes -= {(section, key) for section, key in sizes if section == "spiral"} | {("tail_mirror", "ratio")}
    checked = {(section, key) for table in (GRID_SIZES, RPPD_LENGTHS) for section, keys in table.items()
               for key in keys if section in {item.name for item in required}}
    tested = {(section, key) for section, key, *_ in GRID_CASES + BAR_CASES}
    assert checked == sizes
    assert tested == sizes


@pytest.mark.parametrize("section, key, on_grid, off_grid", GRID_CASES, ids=GRID_IDS)
def test_layout_rounds_only_what_is_refused(section, key, on_grid, off_grid):
    assert templates.snap(on_grid * 1000) == round(on_grid * 1000)
    assert templates.snap(off_grid * 1000) != round(off_grid * 1000)


@pytest.mark.parametrize("section, key, count, on_grid, off_grid", BAR_CASES, ids=BAR_IDS)
def test_bars_round_only_what_is_refused(section, key, count, on_grid, off_grid):
    assert bars(on_grid) == (count, round(on_grid * 1000) // count)
    off_count, bar = bars(off_grid)
    assert off_count == count
    assert bar * count != round(off_grid * 1000)


@pytest.mark.parametrize("section, key, value", [
    ("pair_n", "finger_width", 5.0), ("pair_p", "length", 0.13), ("cap_bank", "unit_width", 9.5),
    ("cap_bank", "fixed_length", 6.6), ("guard_ring", "contact_pitch", 0.36),
    ("cap_bank", "switch_finger_width", 0.57), ("varactor", "length", 0.29), ("tail_mirror", "resistor_width", 1.15),
    ("cap_bank", "bias_length", 6.6), ("tail_mirror", "resistor_length", 0.58),
    ("tail_mirror", "resistor_length", 44.04),
])
def test_float_sizes_on_grid_load(data, section, key, value):
    data[section][key] = value
    assert getattr(getattr(parse(data), section), key) == value


@pytest.mark.parametrize("section, key, on_grid, off_grid", GRID_CASES, ids=GRID_IDS)
def test_on_grid_size_builds(tmp_path, data, section, key, on_grid, off_grid):
    data[section][key] = on_grid
    path = _write(tmp_path, data)
    out = tmp_path / "out"
    assert build.main(["gds", "--design", str(path), "--out", str(out), *SECTION_CELLS[section]]) == 0
    assert sorted(os.listdir(out)) == sorted(f"{cell}.gds" for cell in SECTION_CELLS[section])


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("section, key, on_grid, off_grid", GRID_CASES, ids=GRID_IDS)
def test_off_grid_size_refused(capsys, tmp_path, data, view, section, key, on_grid, off_grid):
    data[section][key] = off_grid
    path = _write(tmp_path, data)
    _refused(capsys, path, tmp_path / "out", view, SECTION_CELLS[section],
             f"{section}.{key}: {off_grid} um is off the 10 nm layout grid")


@pytest.mark.parametrize("section, key, count, on_grid, off_grid", BAR_CASES[::2],
                         ids=[f"{section}.{key}={on}" for section, key, _, on, _ in BAR_CASES[::2]])
def test_rppd_on_grid_builds(tmp_path, data, section, key, count, on_grid, off_grid):
    data[section][key] = on_grid
    path = _write(tmp_path, data)
    out = tmp_path / "out"
    assert build.main(["gds", "--design", str(path), "--out", str(out), section]) == 0
    assert os.listdir(out) == [f"{section}.gds"]


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("section, key, count, on_grid, off_grid", BAR_CASES, ids=BAR_IDS)
def test_rppd_bars_off_grid_refused(capsys, tmp_path, data, view, section, key, count, on_grid, off_grid):
    data[section][key] = off_grid
    path = _write(tmp_path, data)
    _refused(capsys, path, tmp_path / "out", view, [section],
             f"{section}.{key}: {off_grid} um is drawn as {count} bars of {off_grid / count:.6g} um, "
             f"so each of the {count} bars would be rounded to the 10 nm layout grid")


# errors raised while generating, after the loader has passed the file

def test_generator_error_writes_no_cell(capsys, tmp_path, data):
    data["tail_mirror"].update(ratio=1, pattern="TRRT")
    path = _write(tmp_path, data)
    _refused(capsys, path, tmp_path / "out", "gds", ["spiral", "varactor", "tail_mirror"],
             "tail_mirror.resistor_length, switch_fingers and resistor_width: the reference branch")


def test_generator_design_error_is_one_line(capsys, tmp_path, monkeypatch):
    from galena_tank.primitives import spiral
    monkeypatch.setattr(spiral, "TOPMETAL2_MIN_WIDTH", 20000)
    _refused(capsys, DESIGN, tmp_path / "out", "gds", ["pair_n", "spiral"], "spiral.width: 15.0 um is under")


def _build_cell(path, out, cell):
    return subprocess.run(
        [sys.executable, "-m", "galena_tank.build", "gds", "--design", str(path), "--out", str(out), cell],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "src")},
    )


@pytest.mark.parametrize("changes, parts", [
    ({"switch_fingers": 40}, "its 40-finger switch and 2 rppd bars 1 um wide, reaches 48.46 um"),
    ({"resistor_length": 154}, "its 4-finger switch and 14 rppd bars 1 um wide, reaches 53.74 um"),
    ({"ratio": 1, "pattern": "TRRT"}, "its 4-finger switch and 2 rppd bars 1 um wide, reaches 29.74 um"),
])
def test_reference_wider_than_array_names_fields(tmp_path, data, changes, parts):
    data["tail_mirror"].update(changes)
    path = _write(tmp_path, data)
    out = tmp_path / "out"
    result = _build_cell(path, out, "tail_mirror")
    lines = result.stderr.splitlines()
    assert result.returncode == 2
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"error: {path}: tail_mirror.resistor_length, switch_fingers and resistor_width: "
                               f"the reference branch, with {parts} from the array's left edge, wider than the "
                               f"array"), lines[0]
    assert "(set by tail_mirror.pattern, unit_fingers, length and dummies)" in lines[0]
    assert not out.exists()


@pytest.mark.parametrize("changes, plate", [
    ({"unit_width": 10.6}, "92.63 to 102.71 um"),
    ({"switch_fingers": 6}, "105.98 to 114.8 um"),
])
def test_bank_plate_in_crossing_names_fields(tmp_path, data, changes, plate):
    data["cap_bank"].update(changes)
    path = _write(tmp_path, data)
    out = tmp_path / "out"
    result = _build_cell(path, out, "lcvco_core")
    lines = result.stderr.splitlines()
    assert result.returncode == 2
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"error: {path}: cap_bank.unit_width, switch_fingers, switch_length, bias_width "
                               f"and bias_length: "), lines[0]
    assert f"a top plate at x = {plate} of the bank now meets the OUTN crossing" in lines[0]
    assert lines[0].endswith("needs TopMetal1 clear from 102.7 to 108.98 um")
    assert not out.exists()


@pytest.mark.parametrize("section, changes, words", [
    ("pair_n", {"finger_width": 5.11, "fingers": 32}, "w=163.52u l=0.13u ng=32"),
    ("cap_bank", {"bias_length": 132.16}, "rppd w=0.5u l=132.16u"),
    ("tail_mirror", {"resistor_length": 123.48}, "rppd w=1u l=123.48u"),
])
def test_netlist_writes_on_grid_sizes_exactly(tmp_path, data, section, changes, words):
    # five significant digits, where a shorter format would round what the layout draws exactly
    data[section].update(changes)
    path = _write(tmp_path, data)
    out = tmp_path / "out"
    assert build.main(["netlist", "--design", str(path), "--out", str(out), section]) == 0
    assert words in (out / f"{section}.spice").read_text()
