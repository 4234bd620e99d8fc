import copy
import os
import subprocess
import sys

import pytest
import yaml

from galena_tank.design import DesignError, load, parse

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
