import hashlib
import os
import subprocess
import sys

import klayout.db as kdb
import pytest
import yaml

from galena_tank import netlist
from galena_tank.design import REFERENCE_KEYS, DesignError, load, parse
from galena_tank.primitives import tail_mirror
from galena_tank.tech.layers import gds_layer

from test_bank import build, flat, labels, transistors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LCVCO_PATH = os.path.join(ROOT, "design", "lcvco.yaml")
SLICES_PATH = os.path.join(ROOT, "tests", "cases", "tail", "slices.yaml")
SLICES = load(SLICES_PATH)

# T and R centred on 13.5, which leaves the slices 7 places of shift to share
SHIFTED = "TTTTTT{}R{}R{}TTTTTT{}"


def shifted(first, middle, last, end):
    return SHIFTED.format(first, middle, last, end)


@pytest.fixture
def data():
    with open(SLICES_PATH) as handle:
        return yaml.safe_load(handle)


@pytest.fixture
def lcvco_data():
    with open(LCVCO_PATH) as handle:
        return yaml.safe_load(handle)


@pytest.fixture(scope="module")
def layout():
    return build(tail_mirror.layout(SLICES, "tail_mirror"))


# loader

def test_slices_load():
    mirror = SLICES.tail_mirror
    assert mirror.slices == [0, 1, 2, 3]
    assert [mirror.units(str(bit)) for bit in range(4)] == [1, 2, 4, 8]
    assert not mirror.reference
    assert all(getattr(mirror, key) is None for key in REFERENCE_KEYS)


def test_reference_defaults_to_true(lcvco_data):
    assert parse(lcvco_data).tail_mirror.reference is True
    lcvco_data["tail_mirror"]["reference"] = True
    assert parse(lcvco_data) == load(LCVCO_PATH)


@pytest.mark.parametrize("value", ["no", "false", 0, 1, None, [False]])
def test_reference_garbled(data, value):
    data["tail_mirror"]["reference"] = value
    with pytest.raises(DesignError, match="tail_mirror.reference: expected true or false"):
        parse(data)


@pytest.mark.parametrize("key", REFERENCE_KEYS)
def test_reference_keys_refused_without_reference(data, lcvco_data, key):
    data["tail_mirror"][key] = lcvco_data["tail_mirror"][key]
    with pytest.raises(DesignError, match=f"tail_mirror.{key}: belongs to the reference branch"):
        parse(data)


@pytest.mark.parametrize("key", REFERENCE_KEYS)
def test_reference_keys_needed_with_reference(data, key, lcvco_data):
    data["tail_mirror"]["reference"] = True
    data["tail_mirror"].update({name: lcvco_data["tail_mirror"][name] for name in REFERENCE_KEYS if name != key})
    with pytest.raises(DesignError, match=f"missing key: tail_mirror.{key}"):
        parse(data)


def test_unknown_key_without_reference(data):
    data["tail_mirror"]["enable"] = True
    with pytest.raises(DesignError, match="unknown key: tail_mirror.enable"):
        parse(data)


def test_array_without_slices_or_reference_loads(data):
    data["tail_mirror"].update(pattern="TTTTTRTTTTTTTTTTRTTTTT", ratio=10)
    mirror = parse(data).tail_mirror
    assert mirror.slices == [] and not mirror.reference


@pytest.mark.parametrize("ratio, words", [
    (7, "times 2 reference units is 14 tail units, but the pattern holds 12"),
    (5, "10 tail units, but the pattern holds 12"),
    (13.5, "27 tail units, but the pattern holds 12"),
    (6.25, "no whole number of tail units"),
])
def test_ratio_counts_fixed_tail_units_only(data, ratio, words):
    data["tail_mirror"]["ratio"] = ratio
    with pytest.raises(DesignError, match=words):
        parse(data)


@pytest.mark.parametrize("pattern, words", [
    ("T3T2T3T1T3T2R333R2T3T1T3T2T3T", "slice 0 has 0 units where it needs exactly 1"),
    ("T3T2T3T1T3T2R303R2T3T1T3T2T3T0", "slice 0 has 2 units where it needs exactly 1"),
    ("T3T2T3T3T3T2R303R2T3T1T3T2T3T", "slice 1 has 1 units where it needs exactly 2"),
    ("T3T2T3T1T3T2R303R2T3T1T3T1T3T", "slice 1 has 3 units where it needs exactly 2"),
    ("T3T3T3T1T3T2R303R2T3T1T3T2T3T", "slice 2 has 3 units where it needs exactly 4"),
    ("T3T2T3T1T2T2R303R2T3T1T3T2T3T", "slice 2 has 5 units where it needs exactly 4"),
    ("T3T2T3T1T3T2R303R2T3T1T3T2TT", "slice 3 has 7 units where it needs exactly 8"),
    ("T3T2T3T1T3T2R303R2T3T1T3T2T3T3", "slice 3 has 9 units where it needs exactly 8"),
    ("TTTTTTR0RTTTTTT", "slice 1 has 0 units where it needs exactly 2"),
])
def test_slice_counts(data, pattern, words):
    data["tail_mirror"]["pattern"] = pattern
    with pytest.raises(DesignError, match=f"tail_mirror.pattern: {words}"):
        parse(data)


@pytest.mark.parametrize("pattern", ["T3T2T3T1T3T2R3O3R2T3T1T3T2T3T", "T3T2T3T1T3T2R343R2T3T1T3T2T3T",
                                     "t3t2t3t1t3t2r303r2t3t1t3t2t3t", "T3T2T3T1T3T2R3 3R2T3T1T3T2T3T", 3210])
def test_slice_pattern_garbled(data, pattern):
    data["tail_mirror"]["pattern"] = pattern
    with pytest.raises(DesignError, match="tail_mirror.pattern: expected a string of T"):
        parse(data)


def test_tail_and_reference_still_share_a_centroid(data):
    data["tail_mirror"]["pattern"] = "T3T2T3T1T3TR2303R2T3T1T3T2T3T"
    with pytest.raises(DesignError, match="the centroids of T and R are .* not common-centroid"):
        parse(data)


@pytest.mark.parametrize("pattern", [
    "T3T2T3T1T3T2R303R2T3T1T3T2T3T",
    # slices 1, 2 and 3 each half a unit off, one way and the other
    shifted("221333", "30", "323331", "2"),
    shifted("221333", "30", "323331", "2")[::-1],
])
def test_slices_within_half_a_unit_load(data, pattern):
    data["tail_mirror"]["pattern"] = pattern
    assert parse(data).tail_mirror.pattern == pattern


@pytest.mark.parametrize("pattern, bit, offset", [
    (shifted("212333", "30", "233331", "2"), 3, "+0.625"),
    (shifted("212333", "30", "323331", "2"), 2, "+0.75"),
    (shifted("223133", "30", "233331", "2"), 1, "+1"),
    ("T3T2T3T1T3T2R033R2T3T1T3T2T3T", 0, "-1"),
])
@pytest.mark.parametrize("reverse", [False, True], ids=["as_written", "reversed"])
def test_slice_off_centre(data, pattern, bit, offset, reverse):
    if reverse:
        pattern = pattern[::-1]
        offset = {"+": "-", "-": "+"}[offset[0]] + offset[1:]
    data["tail_mirror"]["pattern"] = pattern
    with pytest.raises(DesignError, match=rf"centroid of slice {bit} is \{offset} units from the centre of "
                                          rf"the array, more than half a unit"):
        parse(data)


@pytest.mark.parametrize("pattern, worst", [
    # slice 1 one unit off, slice 3 0.875
    (shifted("223133", "20", "333331", "2"), "slice 1 is \\+1 units"),
    # slice 1 one unit off, slice 3 1.375
    (shifted("122332", "30", "333313", "2"), "slice 3 is \\+1.38 units"),
])
def test_worst_slice_is_named(data, pattern, worst):
    data["tail_mirror"]["pattern"] = pattern
    with pytest.raises(DesignError, match=worst):
        parse(data)


# schematic

def test_schematic_of_the_slices():
    assert netlist.tail_mirror(SLICES).splitlines() == [
        "* tail mirror with binary slices",
        ".subckt tail_mirror TAIL BIAS G0 G1 G2 G3 VSS",
        "XT TAIL BIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24",
        "XR BIAS BIAS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4",
        "XS0 TAIL G0 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2",
        "XS1 TAIL G1 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4",
        "XS2 TAIL G2 VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8",
        "XS3 TAIL G3 VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16",
        ".ends",
    ]


def test_slices_with_reference_keep_the_enable(data, lcvco_data):
    del data["tail_mirror"]["reference"]
    data["tail_mirror"].update({key: lcvco_data["tail_mirror"][key] for key in REFERENCE_KEYS})
    lines = netlist.tail_mirror(parse(data)).splitlines()
    assert lines[1] == ".subckt tail_mirror TAIL EN G0 G1 G2 G3 VDD VSS"
    assert [line.split()[0] for line in lines if line.startswith("X")] == [
        "XT", "XR", "XS0", "XS1", "XS2", "XS3", "XSW", "XRREF", "XPD", "XIN", "XIP"]


def test_array_alone_has_bias_as_a_port(data):
    data["tail_mirror"].update(pattern="TTTTTRTTTTTTTTTTRTTTTT", ratio=10)
    lines = netlist.tail_mirror(parse(data)).splitlines()
    assert lines[1] == ".subckt tail_mirror TAIL BIAS VSS"
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["XT", "XR"]


# layout

def test_slice_ports_on_metal(layout):
    found = labels(layout, "tail_mirror")
    assert set(found) == {"TAIL", "BIAS", "G0", "G1", "G2", "G3", "VSS"}
    assert all(found.values())


def _region(area):
    return kdb.Region(kdb.Box(*(int(value) for value in (area[0][0], area[0][1], area[1][0], area[1][1]))))


def _row():
    # the cell draws the row where banded_row places it
    params = tail_mirror.array_params(SLICES.tail_mirror)
    return tail_mirror.banded_row(params, ("TAIL", "VSS", "BIAS"), lambda column: "VSS")


def _gate_pads():
    """Metal1 gate pad of every finger of the array, by slot."""
    return {int(name[1:]): _region(pin.xy) for name, pin in _row()["row"].pins.items() if name.startswith("G")}


def test_slice_gates_reach_only_their_track(layout):
    metal1 = flat(layout, "tail_mirror", "Metal1")
    metal2 = flat(layout, "tail_mirror", "Metal2")
    cuts = flat(layout, "tail_mirror", "Via1")
    top = layout.cell("tail_mirror")
    points = {text.text.string: text.text.trans.disp
              for text in top.shapes(layout.layer(*gds_layer("Metal2.text"))).each()}
    pads = _gate_pads()
    gates = tail_mirror.slice_gates(SLICES.tail_mirror)
    tracks = {}
    for bit in gates:
        point = points[f"G{bit}"]
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        tracks[bit] = metal2.interacting(probe)
        assert tracks[bit].count() == 1

    for bit, slots in gates.items():
        # the Metal1 that lands on this track by Via1, and the gates it holds
        landing = metal1.interacting(cuts & tracks[bit])
        reached = sorted(slot for slot, pad in pads.items() if not landing.interacting(pad).is_empty())
        assert reached == slots
        # none of it lands on another track or band
        others = metal2.interacting(landing & cuts) - tracks[bit]
        assert others.is_empty()

    # every slice gate is off the TAIL band, every other gate on BIAS
    bias = _region(_row()["bands"]["BIAS"])
    sliced = {slot for slots in gates.values() for slot in slots}
    for slot, pad in pads.items():
        on_via = not (cuts & pad).is_empty()
        assert on_via == (slot not in sliced)
        if on_via:
            assert (pad & bias).area() == pad.area()


def test_slice_units_in_one_row_with_dummies(layout):
    nmos, _ = transistors(layout, "tail_mirror")
    mirror = SLICES.tail_mirror
    assert nmos.count() == len(mirror.pattern) * mirror.unit_fingers + 2 * mirror.dummies
    assert len({gate.bbox().bottom for gate in nmos.each()}) == 1


def test_one_micron_fingers_cannot_be_drawn(data):
    data["tail_mirror"]["unit_finger_width"] = 1.0
    with pytest.raises(DesignError, match="tail_mirror.unit_finger_width: 1 um is under 1.74 um"):
        parse(data)


def _digest(layout, cell):
    top = layout.cell(cell)
    digest = hashlib.sha256()
    for index in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        digest.update(f"{info.layer}/{info.datatype}:{region.to_s(10 ** 9)}\n".encode())
        texts = sorted(f"{shape.text.string}@{shape.text.x},{shape.text.y}" for shape in top.shapes(index).each()
                       if shape.is_text())
        digest.update(" ".join(texts).encode())
    return digest.hexdigest()


def test_lcvco_mirror_unchanged():
    # the flat geometry and labels of lcvco's tail_mirror as drawn before the slices existed
    layout = build(tail_mirror.layout(load(LCVCO_PATH), "tail_mirror"))
    assert _digest(layout, "tail_mirror") == "3ae91fce3e01c4319e25d1c07f09bd3d6eda882d600439559f0bca1e6ee83ec0"


def test_slices_with_reference_have_every_port_on_metal(data, lcvco_data):
    del data["tail_mirror"]["reference"]
    data["tail_mirror"].update({key: lcvco_data["tail_mirror"][key] for key in REFERENCE_KEYS})
    found = labels(build(tail_mirror.layout(parse(data), "tail_mirror")), "tail_mirror")
    assert set(found) == {"TAIL", "EN", "G0", "G1", "G2", "G3", "VDD", "VSS"}
    assert all(found.values())


@pytest.mark.parametrize("key, value, message", [
    ("pattern", "T3T2T3T1T3T2R303R2T3T1T3T2TT", "tail_mirror.pattern: slice 3 has 7 units"),
    ("pattern", "T3T2T3T1T3T2R033R2T3T1T3T2T3T", "tail_mirror.pattern: the centroid of slice 0 is -1 units"),
    ("reference", "off", "tail_mirror.reference: expected true or false"),
    ("switch_fingers", 4, "tail_mirror.switch_fingers: belongs to the reference branch"),
])
def test_bad_slices_write_nothing(tmp_path, data, key, value, message):
    data["tail_mirror"][key] = value
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(data))
    out = tmp_path / "out"
    for view in ("gds", "netlist"):
        result = subprocess.run(
            [sys.executable, "-m", "galena_tank.build", view, "--design", str(bad), "--out", str(out), "tail_mirror"],
            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "src")},
        )
        assert result.returncode == 2
        assert message in result.stderr
        assert not out.exists()
