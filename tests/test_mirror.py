import os
import subprocess
import sys

import klayout.db as kdb
import pytest
import yaml

from galena_tank import netlist
from galena_tank.design import DesignError, centroid_offset, load, parse
from galena_tank.primitives import tail_mirror

from test_bank import build, flat, labels, ring_openings, transistors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_PATH = os.path.join(ROOT, "design", "lcvco.yaml")
DESIGN = load(DESIGN_PATH)


@pytest.fixture
def data():
    with open(DESIGN_PATH) as handle:
        return yaml.safe_load(handle)


@pytest.fixture(scope="module")
def layout():
    return build(tail_mirror.layout(DESIGN, "tail_mirror"))


# loader

def test_mirror_loads():
    mirror = DESIGN.tail_mirror
    assert mirror.units("T") == mirror.ratio * mirror.units("R")
    assert mirror.length >= 0.5


@pytest.mark.parametrize("ratio, words", [
    (10.5, "10.5 times 2 reference units is 21 tail units, but the pattern holds 20"),
    (10.25, "no whole number of tail units"),
    (9, "18 tail units, but the pattern holds 20"),
])
def test_ratio_must_be_whole_units_of_the_pattern(data, ratio, words):
    data["tail_mirror"]["ratio"] = ratio
    with pytest.raises(DesignError, match=words):
        parse(data)


@pytest.mark.parametrize("pattern", ["TTTTTTTTTTTTTTTTTTTTRR", "RRTTTTTTTTTTTTTTTTTTTT", "TTTTRTTTTTTTTTTTRTTTTT"])
def test_pattern_off_centre(data, pattern):
    data["tail_mirror"]["pattern"] = pattern
    with pytest.raises(DesignError, match="not common-centroid"):
        parse(data)


@pytest.mark.parametrize("pattern", ["TTTTTTTTTTRRTTTTTTTTTT", "TTTTTRTTTTTTTTTTRTTTTT"])
def test_centred_patterns_load(data, pattern):
    data["tail_mirror"]["pattern"] = pattern
    assert parse(data).tail_mirror.pattern == pattern


@pytest.mark.parametrize("pattern", ["", "TTXTT", 12, "TTTT"])
def test_pattern_garbled(data, pattern):
    data["tail_mirror"]["pattern"] = pattern
    with pytest.raises(DesignError, match="tail_mirror.pattern"):
        parse(data)


def test_centroid_offset_sign():
    assert centroid_offset("RTT") == pytest.approx(1.5)
    assert centroid_offset("TTR") == pytest.approx(-1.5)


@pytest.mark.parametrize("key", ["unit_fingers", "switch_fingers"])
def test_zero_fingers(data, key):
    data["tail_mirror"][key] = 0
    with pytest.raises(DesignError, match=f"tail_mirror.{key}: is 0"):
        parse(data)


def test_odd_unit_fingers(data):
    data["tail_mirror"]["unit_fingers"] = 3
    with pytest.raises(DesignError, match="is odd"):
        parse(data)


@pytest.mark.parametrize("dummies", [0, -1])
def test_dummies_under_one(data, dummies):
    data["tail_mirror"]["dummies"] = dummies
    with pytest.raises(DesignError, match="at least one dummy at each end"):
        parse(data)


def test_one_dummy_loads(data):
    data["tail_mirror"]["dummies"] = 1
    assert parse(data).tail_mirror.dummies == 1


def test_resistor_under_minimum_width(data):
    data["tail_mirror"]["resistor_width"] = 0.49
    with pytest.raises(DesignError, match="minimum rppd width"):
        parse(data)


def test_resistor_at_minimum_width(data):
    data["tail_mirror"]["resistor_width"] = 0.5
    assert parse(data).tail_mirror.resistor_width == 0.5


def test_length_under_half_a_micron(data):
    data["tail_mirror"]["length"] = 0.49
    with pytest.raises(DesignError, match="tail_mirror.length: 0.49 um is under 0.5 um"):
        parse(data)


@pytest.mark.parametrize("key, value, message", [
    ("ratio", 10.25, "no whole number of tail units"),
    ("pattern", "TTTTTTTTTTTTTTTTTTTTRR", "not common-centroid"),
    ("unit_fingers", 0, "is 0"),
    ("dummies", 0, "at least one dummy"),
    ("resistor_width", 0.3, "minimum rppd width"),
])
def test_bad_mirror_writes_nothing(tmp_path, data, key, value, message):
    data["tail_mirror"][key] = value
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(data))
    out = tmp_path / "out"
    for view in ("gds", "netlist"):
        result = subprocess.run(
            [sys.executable, "-m", "galena_tank.build", view, "--design", str(bad), "--out", str(out)],
            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "src")},
        )
        assert result.returncode == 2
        assert message in result.stderr
        assert not out.exists()


# schematic

def test_schematic():
    lines = [line for line in netlist.tail_mirror(DESIGN).splitlines() if line.startswith(("X", ".subckt"))]
    assert lines == [
        ".subckt tail_mirror TAIL EN VDD VSS",
        "XT TAIL BIAS VSS VSS sg13_lv_nmos w=200u l=0.5u ng=40",
        "XR BIAS BIAS VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4",
        "XSW TOP ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4",
        "XRREF TOP BIAS VSS rppd w=1u l=19u b=0",
        "XPD BIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XIN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XIP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1",
    ]
    assert " m=" not in netlist.tail_mirror(DESIGN)


# layout

def test_ports_on_metal(layout):
    found = labels(layout, "tail_mirror")
    assert set(found) == {"TAIL", "EN", "VDD", "VSS"}
    assert all(found.values())


def test_every_device_in_its_ring(layout):
    openings = ring_openings(layout, "tail_mirror")
    nmos, pmos = transistors(layout, "tail_mirror")
    mirror = DESIGN.tail_mirror
    array_gates = len(mirror.pattern) * mirror.unit_fingers + 2 * mirror.dummies
    counts = sorted((nmos & opening.to_simple_polygon().bbox()).count() for opening in openings["substrate"].each())
    assert counts == [2, array_gates]
    (nwell,) = list(openings["nwell"].each())
    assert (pmos & nwell.to_simple_polygon().bbox()).count() == 1 + mirror.switch_fingers


def _array_drains(layout):
    """x of the drain columns that land on the TAIL and on the BIAS band."""
    params = tail_mirror.array_params(DESIGN.tail_mirror)
    parts = tail_mirror.banded_row(params, ("TAIL", "VSS", "BIAS"), lambda column: "VSS")
    strips = sorted((pin.xy for name, pin in parts["row"].pins.items() if name.startswith("SD")),
                    key=lambda area: area[0][0])
    bands = {}
    for net in ("TAIL", "BIAS"):
        area = parts["bands"][net]
        bands[net] = kdb.Region(kdb.Box(*(int(value) for value in (area[0][0], area[0][1], area[1][0], area[1][1]))))
    cuts = flat(layout, "tail_mirror", "Via1")
    found = {"TAIL": [], "BIAS": []}
    for area in strips:
        strip = kdb.Region(kdb.Box(*(int(value) for value in (area[0][0], area[0][1], area[1][0], area[1][1]))))
        for net, band in bands.items():
            if not (cuts & strip & band).is_empty():
                found[net].append((area[0][0] + area[1][0]) / 2)
    return found


def test_tail_and_reference_share_a_centroid(layout):
    found = _array_drains(layout)
    mirror = DESIGN.tail_mirror
    assert len(found["TAIL"]) == mirror.fingers("T") // 2
    assert len(found["BIAS"]) == mirror.fingers("R") // 2
    tail = sum(found["TAIL"]) / len(found["TAIL"])
    reference = sum(found["BIAS"]) / len(found["BIAS"])
    assert tail == pytest.approx(reference, abs=5)


def test_dummies_at_both_ends(layout):
    nmos, _ = transistors(layout, "tail_mirror")
    activ = flat(layout, "tail_mirror", "Activ")
    mirror = DESIGN.tail_mirror
    height = round(mirror.unit_finger_width * 1000)
    islands = sorted((island for island in activ.each() if not island.holes() and island.bbox().height() == height),
                     key=lambda island: island.bbox().left)
    assert [(nmos & island.bbox()).count() for island in islands] == [
        mirror.dummies, len(mirror.pattern) * mirror.unit_fingers, mirror.dummies]


def test_reference_branch_wider_than_array_fails(data):
    data["tail_mirror"]["switch_fingers"] = 40
    with pytest.raises(tail_mirror.MirrorError, match="wider than the array"):
        tail_mirror.layout(parse(data))
