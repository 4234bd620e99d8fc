from pathlib import Path

import klayout.db as kdb
import pytest

from galena_tank import merged
from galena_tank.design import load
from galena_tank.inductor import extract
from galena_tank.inductor.extract import ExtractionError
from galena_tank.netlist import schematic
from galena_tank.primitives import pair, spiral
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import LAYERS

CASES = Path(__file__).parent / "cases" / "merged"
DESIGN = Path(__file__).parents[1] / "design" / "lcvco.yaml"
PAIR = (CASES / "pair.spice").read_text()
HEADER = "* SPICE3 file created from pair.ext - technology: ihp-sg13g2\n"
FINGER = "X{n} {d} {g} {s} {b} {model} ad=0.975p pd=5.39u as=0.975p ps=5.39u w={w} l={l}\n"


def body(magic, schematic_text=PAIR, cell="pair"):
    return merged.merged_netlist(magic, schematic_text, cell)[2]


def devices(lines):
    """(nets, model, parameters) of each transistor line."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5] in merged.MOS_MODELS:
            found.append((tuple(words[1:5]), words[5], tuple(words[6:])))
    return sorted(found)


def fingers(*rows):
    text = HEADER
    for number, row in enumerate(rows):
        d, g, s, b, model, w, l = row
        text += FINGER.format(n=number, d=d, g=g, s=s, b=b, model=model, w=w, l=l)
    return text + "C0 OUTP OUTN 4.36622f\nC1 TAIL VSS 2.5f\n"


def test_swapped_fingers_merge_in_schematic_order():
    lines = body((CASES / "swapped.magic.spice").read_text())
    assert devices(lines) == [
        (("OUTN", "OUTP", "TAIL", "VSS"), "sg13_lv_nmos", ("w=10u", "l=0.13u", "ng=2")),
        (("OUTP", "OUTN", "TAIL", "VSS"), "sg13_lv_nmos", ("w=15u", "l=0.13u", "ng=3")),
    ]


def test_diffusion_is_left_to_the_model():
    lines = body((CASES / "swapped.magic.spice").read_text())
    assert not any(key + "=" in line for line in lines for key in merged.DIFFUSION)


def test_shorted_dummies_dropped():
    lines = body((CASES / "swapped.magic.spice").read_text())
    assert not any(line.split()[1:5] == ["VSS"] * 4 for line in lines)
    assert len(devices(lines)) == 2


def test_capacitors_kept_as_they_are():
    lines = body((CASES / "swapped.magic.spice").read_text())
    assert [line for line in lines if line.startswith("C")] == [
        "C0 OUTP OUTN 4.36622f", "C1 OUTP TAIL 31.0487f", "C2 OUTN TAIL 31.0487f", "C3 TAIL VSS 2.55335f"]


@pytest.mark.parametrize("second", [
    ("TAIL", "VSS", "OUTP", "VSS", "sg13_lv_nmos", "5u", "0.13u"),
    ("TAIL", "OUTN", "OUTP", "TAIL", "sg13_lv_nmos", "5u", "0.13u"),
    ("TAIL", "OUTN", "OUTP", "VSS", "sg13_lv_nmos", "5u", "0.5u"),
    ("TAIL", "OUTN", "OUTP", "VSS", "sg13_lv_nmos", "4u", "0.13u"),
    ("TAIL", "OUTN", "OUTP", "VSS", "sg13_lv_pmos", "5u", "0.13u"),
    ("TAIL", "OUTN", "VSS", "VSS", "sg13_lv_nmos", "5u", "0.13u"),
], ids=["gate", "bulk", "length", "finger_width", "model", "nets"])
def test_different_fingers_do_not_merge(second):
    lines = body(fingers(("OUTP", "OUTN", "TAIL", "VSS", "sg13_lv_nmos", "5u", "0.13u"), second))
    assert [entry[2][-1] for entry in devices(lines)] == ["ng=1", "ng=1"]


@pytest.mark.parametrize("reverse", [False, True], ids=["as_drawn", "reversed"])
def test_unequal_widths_stay_apart(reverse):
    header, *rows = (CASES / "unequal.magic.spice").read_text().splitlines(keepends=True)
    elements = [row for row in rows if row.startswith("X")]
    capacitors = [row for row in rows if row.startswith("C")]
    text = header + "".join((elements[::-1] if reverse else elements) + capacitors)
    assert devices(body(text)) == [
        (("OUTN", "OUTP", "TAIL", "VSS"), "sg13_lv_nmos", ("w=10u", "l=0.13u", "ng=2")),
        (("OUTP", "OUTN", "TAIL", "VSS"), "sg13_lv_nmos", ("w=10u", "l=0.13u", "ng=2")),
        (("OUTP", "OUTN", "TAIL", "VSS"), "sg13_lv_nmos", ("w=4u", "l=0.13u", "ng=1")),
    ]


def test_majority_order_off_the_schematic():
    text = fingers(("n2", "B", "n1", "VSS", "sg13_lv_nmos", "4u", "0.13u"),
                   ("n1", "B", "n2", "VSS", "sg13_lv_nmos", "4u", "0.13u"),
                   ("n1", "B", "n2", "VSS", "sg13_lv_nmos", "4u", "0.13u"),
                   ("OUTP", "OUTN", "TAIL", "VSS", "sg13_lv_nmos", "5u", "0.13u"))
    text += "C2 B VSS 1f\n"
    assert (("n1", "B", "n2", "VSS"), "sg13_lv_nmos", ("w=12u", "l=0.13u", "ng=3")) in devices(body(text))


def test_bank_unit():
    lines = body((CASES / "bank_unit.magic.spice").read_text(), (CASES / "bank_unit.spice").read_text(), "unit")
    assert devices(lines) == [
        (("a_10_n400#", "B", "a_20_n400#", "VSS"), "sg13_lv_nmos", ("w=8u", "l=0.13u", "ng=2"))]
    assert sum("rppd" in line.split() for line in lines) == 4
    assert sum("cap_cmim" in line.split() for line in lines) == 2
    assert "C3 a_30_3310# VSS 0.21677f" in lines
    assert "Rsubstrate sub 0 1m" in lines
    assert [line for line in lines if line.startswith("Rfloat")] == [
        "Rfloat0 a_30_1110# 0 1e+09", "Rfloat1 a_40_1110# 0 1e+09"]


def test_magic_case_follows_the_schematic():
    lines = body((CASES / "swapped.magic.spice").read_text())
    assert not any("tail" in line.split() for line in lines)


@pytest.mark.parametrize("line", [
    "?? garbled",
    "C7 OUTP 3f",
    "C7 OUTP OUTN 3q",
    "X7 OUTP OUTN",
    "X7 OUTP OUTN TAIL VSS sg13_lv_nmos w=5u l=0.13u m=2",
    "X7 OUTP OUTN TAIL sg13_lv_nmos w=5u l=0.13u",
    "X7 OUTP OUTN TAIL VSS sg13_lv_nmos w=5u l=0.13u nodes_after TAIL",
    "X7 OUTP OUTN TAIL VSS sg13_lv_nmos w=five l=0.13u",
    "R7 OUTP OUTN 10",
], ids=["unknown", "capacitor_nodes", "capacitor_value", "no_model", "multiplier", "three_terminals",
        "node_after_parameter", "width", "resistor"])
def test_garbled_magic_line_fails(line):
    text = fingers(("OUTP", "OUTN", "TAIL", "VSS", "sg13_lv_nmos", "5u", "0.13u")) + line + "\n"
    with pytest.raises(ExtractionError):
        body(text)


def test_garbled_case_file_fails():
    with pytest.raises(ExtractionError, match="unexpected line"):
        body((CASES / "garbled.magic.spice").read_text())


def test_missing_port_fails():
    text = HEADER + FINGER.format(n=0, d="OUTP", g="OUTN", s="n1", b="VSS", model="sg13_lv_nmos", w="5u", l="0.13u")
    with pytest.raises(ExtractionError, match="port TAIL of the schematic"):
        body(text)


def test_schematic_of_other_cell_fails():
    with pytest.raises(ExtractionError, match="no subcircuit other"):
        body((CASES / "swapped.magic.spice").read_text(), PAIR, "other")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no file"):
        merged.extract(str(tmp_path / "pair.gds"), str(CASES / "pair.spice"), "pair", str(tmp_path))


def test_missing_schematic_fails(tmp_path):
    gds = plain_gds(tmp_path)
    with pytest.raises(ExtractionError, match="no file"):
        merged.extract(gds, str(tmp_path / "pair.spice"), "pair", str(tmp_path))


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / "pair.gds").write_text("not a layout\n")
    with pytest.raises(ExtractionError, match="cannot read GDS"):
        merged.extract(str(tmp_path / "pair.gds"), str(CASES / "pair.spice"), "pair", str(tmp_path))


def test_gds_without_the_cell_fails(tmp_path):
    gds = plain_gds(tmp_path)
    with pytest.raises(ExtractionError, match="has no cell other"):
        merged.extract(gds, str(CASES / "pair.spice"), "other", str(tmp_path))


def test_magic_missing_fails(tmp_path, monkeypatch):
    gds = plain_gds(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractionError, match="magic is not on the PATH"):
        merged.extract(gds, str(CASES / "pair.spice"), "pair", str(tmp_path))


def test_cli_fails_without_output(tmp_path):
    out = tmp_path / "out" / "pair.spice"
    assert merged.main(["--gds", str(tmp_path / "pair.gds"), "--schematic", str(CASES / "pair.spice"),
                        "--out", str(out), "pair"]) == 1
    assert not out.exists()


def plain_gds(folder):
    layout = kdb.Layout()
    cell = layout.create_cell("pair")
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(folder / "pair.gds"))
    return str(folder / "pair.gds")


# live extractions

def built(folder, module, cell):
    design = load(DESIGN)
    writer = Writer()
    for item in module.layout(design, cell):
        writer.add_design(item)
    writer.write(str(folder / f"{cell}.gds"), cell)
    (folder / f"{cell}.spice").write_text(schematic(design, cell))
    return str(folder / f"{cell}.gds"), str(folder / f"{cell}.spice")


def test_pair_n_merges_to_its_schematic(tmp_path):
    gds, schematic_path = built(tmp_path, pair, "pair_n")
    text = merged.extract(gds, schematic_path, "pair_n", str(tmp_path))
    wanted = devices(Path(schematic_path).read_text().splitlines())
    assert devices(text.splitlines()) == wanted
    assert len(wanted) == 2
    assert ".subckt pair_n OUTP OUTN TAIL VSS" in text.splitlines()


def test_spiral_is_put_back(tmp_path):
    gds, schematic_path = built(tmp_path, spiral, "spiral")
    for name in ("merged", "own"):
        (tmp_path / name).mkdir()
    ours = merged.extract(gds, schematic_path, "spiral", str(tmp_path / "merged")).splitlines()
    theirs = extract.extract(gds, schematic_path, "spiral", str(tmp_path / "own")).splitlines()
    assert ".subckt spiral LA LB VSS" in ours
    assert [line for line in ours if line.startswith(("X", "Cspiral", "Rspiral"))] == \
        [line for line in theirs if line.startswith(("X", "Cspiral", "Rspiral"))]
    assert sorted(line.split(maxsplit=1)[1] for line in ours if line.startswith("C") and "spiral_" not in line) == \
        sorted(line.split(maxsplit=1)[1] for line in theirs if line.startswith("C") and "spiral_" not in line)
