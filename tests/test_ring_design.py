import copy
import os
import re
import subprocess
import sys

import pytest
import yaml

from galena_tank import build
from galena_tank.design import (RING_MIN_STAGES, RING_SECTIONS, Design, DesignError, Ring, RingDesign, load,
                                parse)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = os.path.join(ROOT, "tests", "cases", "ring", "ringvco.yaml")
LCVCO = os.path.join(ROOT, "design", "lcvco.yaml")
BLOCKS = "expected one of lcvco, ringvco"

# the reference branch of design/lcvco.yaml, which a ring stage's mirror leaves out
REFERENCE = {"resistor_width": 1.0, "resistor_length": 19, "switch_finger_width": 4, "switch_fingers": 4}

# T and R units only, common-centroid and 12 to 1
NO_SLICES = "TTTTTTTTTTTTRRTTTTTTTTTTTT"


@pytest.fixture
def data():
    with open(RING) as handle:
        return yaml.safe_load(handle)


def _write(tmp_path, data, name="design.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def _refused(capsys, path, out, view, cells, lead):
    code = build.main([view, "--design", str(path), "--out", str(out), *cells])
    lines = capsys.readouterr().err.splitlines()
    assert code == 2
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"error: {path}: {lead}"), lines[0]
    assert not out.exists()


# changes to the ring design, each refused with the message's lead

def _block(value):
    def change(data):
        data["block"] = value
    return change


def _extra(section, values):
    def change(data):
        data[section] = values
    return change


def _without(section):
    def change(data):
        del data[section]
    return change


def _stages(value):
    def change(data):
        data["ring"]["stages"] = value
    return change


def _wiring(section, wiring, finger_width=None):
    def change(data):
        data[section]["wiring"] = wiring
        if finger_width is not None:
            data[section]["finger_width"] = finger_width
    return change


def _with_reference(data):
    data["tail_mirror"].update(reference=True, **REFERENCE)


def _without_slices(data):
    data["tail_mirror"].update(pattern=NO_SLICES, ratio=12)


MIRROR = "tail_mirror: a ring stage's mirror is the array alone (reference: false) with all 4 slices"

REFUSED = [
    ("word", _block("ringosc"), f"block: unknown block 'ringosc', {BLOCKS}"),
    ("capitals", _block("RingVCO"), f"block: unknown block 'RingVCO', {BLOCKS}"),
    ("number", _block(2), f"block: unknown block 2, {BLOCKS}"),
    ("list", _block(["ringvco"]), f"block: unknown block ['ringvco'], {BLOCKS}"),
    ("empty", _block(None), f"block: unknown block None, {BLOCKS}"),
    ("spiral", _extra("spiral", {"stack": "single", "style": "bridged", "width": 15, "spacing": 5,
                                 "inner_diameter": 90, "turns": 4}),
     "spiral: unknown section of a ringvco design, expected one of ring, pair_n"),
    ("cap_bank", _extra("cap_bank", {"bits": 4}), "cap_bank: unknown section of a ringvco design"),
    *[(f"no_{section}", _without(section), f"missing key: {section}") for section in RING_SECTIONS],
    ("stages_2", _stages(2), "ring.stages: 2 stages, a differential ring needs at least 3"),
    ("stages_2.5", _stages(2.5), "ring.stages: expected a whole number, got 2.5"),
    ("stages_three", _stages("three"), "ring.stages: expected a number, got 'three'"),
    ("stages_0", _stages(0), "ring.stages: must be positive, got 0"),
    ("stages_true", _stages(True), "ring.stages: expected a number, got True"),
    ("pair_n_cross", _wiring("pair_n", "cross"), "pair_n.wiring: a ring stage drives its pair_n from the stage "
                                                 "before, so it must be differential"),
    ("pair_p_differential", _wiring("pair_p", "differential", finger_width=5),
     "pair_p.wiring: a ring stage's pair_p sits across its outputs, so it must be cross"),
    ("mirror_reference", _with_reference, MIRROR),
    ("mirror_no_slices", _without_slices, MIRROR),
]
IDS = [name for name, _, _ in REFUSED]


def test_ring_design_loads():
    design = load(RING)
    assert isinstance(design, RingDesign)
    assert design.ring == Ring(stages=4)
    assert design.pair_n.wiring == "differential" and design.pair_p.wiring == "cross"
    assert design.tail_mirror.reference is False
    assert design.tail_mirror.slices == [0, 1, 2, 3]
    assert design.load is not None and design.bias is not None


def test_project_design_loads():
    design = load(os.path.join(ROOT, "design", "ringvco.yaml"))
    assert isinstance(design, RingDesign)
    assert design.ring.stages >= RING_MIN_STAGES


@pytest.mark.parametrize("name, change, lead", REFUSED, ids=IDS)
def test_refused(data, name, change, lead):
    change(data)
    with pytest.raises(DesignError, match=f"^{re.escape(lead)}"):
        parse(data)


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("name, change, lead", REFUSED, ids=IDS)
def test_refused_by_build(capsys, tmp_path, data, view, name, change, lead):
    change(data)
    _refused(capsys, _write(tmp_path, data), tmp_path / "out", view, [], lead)


# one case of each check through the command line, as make runs it
COMMAND_CASES = ["number", "list", "spiral", "no_load", "stages_2", "stages_2.5", "pair_n_cross",
                 "pair_p_differential", "mirror_reference"]


@pytest.mark.parametrize("name", COMMAND_CASES)
def test_command_line_exits_2_and_writes_nothing(tmp_path, data, name):
    _, change, lead = REFUSED[IDS.index(name)]
    change(data)
    path = _write(tmp_path, data)
    out = tmp_path / "out"
    view = "gds" if COMMAND_CASES.index(name) % 2 else "netlist"
    result = subprocess.run([sys.executable, "-m", "galena_tank.build", view, "--design", str(path), "--out", str(out)],
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode == 2
    assert result.stderr.startswith(f"error: {path}: {lead}"), result.stderr
    assert result.stdout == ""
    assert not out.exists()


@pytest.mark.parametrize("stages", [RING_MIN_STAGES, RING_MIN_STAGES + 2])
def test_stages_at_and_over_the_limit_load(data, stages):
    data["ring"]["stages"] = stages
    assert parse(data).ring.stages == stages


def test_whole_float_stages_load_as_a_count(data):
    data["ring"]["stages"] = 3.0
    stages = parse(data).ring.stages
    assert stages == 3 and isinstance(stages, int)


def test_stages_at_the_limit_build(tmp_path, data):
    data["ring"]["stages"] = RING_MIN_STAGES
    out = tmp_path / "out"
    assert build.main(["netlist", "--design", str(_write(tmp_path, data)), "--out", str(out), "ringvco"]) == 0
    text = (out / "ringvco.spice").read_text()
    assert len(re.findall(r"(?m)^XS\d+ .* ringvco_ring_stage$", text)) == RING_MIN_STAGES


@pytest.mark.parametrize("key, value, lead", [
    ("ring", 4, "ring: expected a mapping of parameters"),
    ("ring", {}, "missing key: ring.stages"),
    ("ring", {"stages": 4, "phases": 8}, "unknown key: ring.phases"),
])
def test_ring_section_garbled(data, key, value, lead):
    data[key] = value
    with pytest.raises(DesignError, match=f"^{re.escape(lead)}"):
        parse(data)


def test_pair_n_without_wiring_is_cross_and_refused(data):
    del data["pair_n"]["wiring"]
    with pytest.raises(DesignError, match="^pair_n.wiring: a ring stage drives its pair_n"):
        parse(data)


def test_mirror_without_reference_key_needs_the_branch(data):
    # reference defaults to true, so the branch's sizes are asked for before the ring's own check
    del data["tail_mirror"]["reference"]
    with pytest.raises(DesignError, match="^missing key: tail_mirror.resistor_width"):
        parse(data)


def test_mirror_with_a_reference_false_and_its_keys(data):
    data["tail_mirror"].update(REFERENCE)
    with pytest.raises(DesignError, match="^tail_mirror.resistor_width: belongs to the reference branch"):
        parse(data)


def test_ring_sections_without_block_read_as_lcvco(data):
    del data["block"]
    with pytest.raises(DesignError, match="^ring: unknown section, expected one of spiral"):
        parse(data)


def test_lcvco_block_loads_as_before(tmp_path):
    with open(LCVCO) as handle:
        text = handle.read()
    path = tmp_path / "lcvco.yaml"
    path.write_text("block: lcvco\n\n" + text)
    named, plain = load(str(path)), load(LCVCO)
    assert isinstance(named, Design)
    assert named == plain


def test_lcvco_block_refuses_the_ring_section(tmp_path):
    with open(LCVCO) as handle:
        data = yaml.safe_load(handle)
    data = {"block": "lcvco", **copy.deepcopy(data), "ring": {"stages": 4}}
    with pytest.raises(DesignError, match="^ring: unknown section, expected one of spiral"):
        parse(data)


def test_lcvco_block_netlist_as_before(tmp_path):
    with open(LCVCO) as handle:
        text = handle.read()
    path = tmp_path / "lcvco.yaml"
    path.write_text("block: lcvco\n\n" + text)
    for source, out in ((str(path), tmp_path / "named"), (LCVCO, tmp_path / "plain")):
        assert build.main(["netlist", "--design", source, "--out", str(out), "lcvco"]) == 0
    assert (tmp_path / "named" / "lcvco.spice").read_text() == (tmp_path / "plain" / "lcvco.spice").read_text()


def test_block_given_twice(capsys, tmp_path):
    with open(RING) as handle:
        text = handle.read()
    path = tmp_path / "twice.yaml"
    path.write_text(text + "\nblock: lcvco\n")
    _refused(capsys, path, tmp_path / "out", "netlist", [], "block: given twice, on lines 3 and")
