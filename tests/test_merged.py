from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from galena_tank import merged
from galena_tank.design import load
from galena_tank.inductor import extract
from galena_tank.inductor.extract import ExtractionError
from galena_tank.netlist import schematic
from galena_tank.primitives import cap_bank, pair, spiral, tail_mirror
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import LAYERS

CASES = Path(__file__).parent / "cases" / "merged"
DESIGN = Path(__file__).parents[1] / "design" / "lcvco.yaml"
PAIR = (CASES / "pair.spice").read_text()
HEADER = "* SPICE3 file created from pair.ext - technology: ihp-sg13g2\n"
FINGER = "X{n} {d} {g} {s} {b} {model} ad=0.975p pd=5.39u as=0.975p ps=5.39u w={w} l={l}\n"


def body(magic, schematic_text=PAIR, cell="pair", most=merged.BARS, rf_bars=merged.RF_BARS):
    return merged.merged_netlist(magic, schematic_text, cell, most=most, rf_bars=rf_bars)[2]


def devices(lines):
    """(nets, model, parameters) of each transistor line."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5] in merged.MOS_MODELS:
            found.append((tuple(words[1:5]), words[5], tuple(words[6:])))
    return sorted(found)


def resistors(lines):
    """(ends, body, l, w) of each rppd line."""
    return sorted((*line.split()[1:4], *line.split()[5:]) for line in lines if line.split()[4:5] == ["rppd"])


def capacitance(lines):
    """Total capacitance of the capacitor lines, in fF."""
    return sum(merged.value(line.split()[3]) for line in lines if line.startswith("C")) * 1e15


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


def test_bank_unit_as_magic_gives_it():
    lines = body((CASES / "bank_unit.magic.spice").read_text(), (CASES / "bank_unit.spice").read_text(), "unit")
    assert sum("rppd" in line.split() for line in lines) == 4
    assert "C3 a_30_3310# VSS 0.21677f" in lines
    assert [line for line in lines if line.startswith("Rfloat")] == [
        "Rfloat0 a_30_1110# 0 1e+09", "Rfloat1 a_40_1110# 0 1e+09"]


def test_bank_unit():
    lines = body((CASES / "bank_unit.magic.spice").read_text(), (CASES / "bank_unit.spice").read_text(), "unit",
                 most=None, rf_bars=0)
    assert devices(lines) == [
        (("a_10_n400#", "B", "a_20_n400#", "VSS"), "sg13_lv_nmos", ("w=8u", "l=0.13u", "ng=2"))]
    # read from the switch node, which the MIM reaches, whatever the ends are named
    assert resistors(lines) == [("X4_heads", "NB", "VSS", "l=22u", "w=0.5u"),
                                ("X6_heads", "NB", "VSS", "l=22u", "w=0.5u")]
    assert "RX4_heads a_10_n400# X4_heads 140 tc1=-0.00095 tc2=0" in lines
    assert sum("cap_cmim" in line.split() for line in lines) == 2
    assert "C3_0 VSS a_10_n400# 0.108385f" in lines
    assert "C3_1 NB VSS 0.108385f" in lines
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


@pytest.mark.parametrize("bars", ["2", "all"])
def test_cli_takes_most_bars(tmp_path, bars):
    out = tmp_path / "pair.spice"
    assert merged.main(["--bars", bars, "--gds", str(tmp_path / "pair.gds"), "--schematic", str(CASES / "pair.spice"),
                        "--out", str(out), "pair"]) == 1
    assert not out.exists()


@pytest.mark.parametrize("bars", ["0", "two", "-1"])
def test_cli_refuses_other_bars(tmp_path, bars):
    with pytest.raises(SystemExit):
        merged.main(["--bars", bars, "--gds", str(tmp_path / "pair.gds"), "--schematic", str(CASES / "pair.spice"),
                     "--out", str(tmp_path / "pair.spice"), "pair"])


def plain_gds(folder):
    layout = kdb.Layout()
    cell = layout.create_cell("pair")
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(folder / "pair.gds"))
    return str(folder / "pair.gds")


# series rppd bars

KIT = merged.Rppd((CASES / "rppd.lib").read_text())
CHAIN = (CASES / "chain.magic.spice").read_text()
BIAS = (CASES / "chain.spice").read_text()
MIDDLE = "X1 a_10_20# a_30_20# VSS rppd l=10u w=0.5u"


def chain(text=CHAIN, most=None):
    return merged.merged_netlist(text, BIAS, "bias", kit=KIT, most=most)[2]


def reordered(text, order):
    header, *rows = text.splitlines(keepends=True)
    bars = [row for row in rows if " rppd " in row]
    return header + "".join([bars[number] for number in order] + [row for row in rows if " rppd " not in row])


def test_chain_of_three_bars_is_one_device():
    lines = chain()
    assert resistors(lines) == [("X2_heads", "P", "VSS", "l=30u", "w=0.5u")]
    # six contacts of 200 ohm less the merged device's two
    assert "RX2_heads N X2_heads 800 tc1=-0.001 tc2=0" in lines
    # end capacitance of 6 x 0.355 fF less 2 x 1.055 fF, half at each end
    assert "CX2_body1 N VSS 0.01f" in lines
    assert "CX2_body2 P VSS 0.01f" in lines


def test_kit_heads_by_hand():
    heads = KIT.heads(0.5e-6, 10e-6)
    assert heads.ohms == pytest.approx((200.0, 200.0))
    assert heads.farads == pytest.approx((0.355e-15, 0.355e-15))
    assert (heads.tc1, heads.tc2) == (-1e-3, 0.0)


def test_kit_rppd_of_the_machine():
    # rzspec/w per contact, and ca * (leff + lhead) * w / 2 + cp * (leff + lhead + w) per end
    heads = merged.kit_rppd().heads(0.5e-6, 11e-6)
    assert heads.ohms == pytest.approx((70.0, 70.0))
    assert heads.farads == pytest.approx((0.57585e-15, 0.57585e-15))
    assert heads.tc1 == pytest.approx(-950e-6)


def test_reversed_chain_merges_the_same():
    assert chain(reordered(CHAIN, [2, 1, 0])) == chain()
    assert chain(reordered(CHAIN, [1, 2, 0])) == chain()


def test_reversed_bars_merge_the_same():
    flipped = CHAIN.replace(MIDDLE, "X1 a_30_20# a_10_20# VSS rppd l=10u w=0.5u")
    assert chain(flipped) == chain()


def test_capacitance_moves_to_the_ends():
    lines = chain()
    assert not any(node in line.split() for line in lines for node in ("a_10_20#", "a_30_20#"))
    # a_30_20# sits a third of the way from N, a_10_20# two thirds
    for line in ("C0_0 N VSS 0.1f", "C0_1 P VSS 0.2f", "C1_0 N VSS 0.4f", "C1_1 P VSS 0.2f",
                 "C2_0 N a_50_40# 0.04f", "C2_1 P a_50_40# 0.08f", "C5_0 N OUTP 0.02f", "C5_1 OUTP P 0.01f"):
        assert line in lines
    assert capacitance(lines) == pytest.approx(capacitance(CHAIN.splitlines()) + 0.02)
    assert "Rfloat0 OUTP 0 1e+09" in lines
    assert "Rfloat1 a_50_40# 0 1e+09" in lines


def test_capacitor_across_its_own_chain():
    lines = chain(CHAIN + "C7 a_30_20# P 0.06f\nC8 a_10_20# a_30_20# 0.09f\n")
    # the shares that land on one node are shorted by the merge and dropped
    assert "C7_0 N P 0.04f" in lines
    assert "C8_0 N P 0.05f" in lines
    assert len([line for line in lines if line.startswith(("C7", "C8"))]) == 2


def test_third_device_at_inner_node_stops_the_merge():
    text = CHAIN + "X3 a_10_20# G VSS VSS sg13_lv_nmos w=1u l=0.13u\nC9 G VSS 1f\n"
    lines = chain(text)
    assert resistors(lines) == [("P", "a_10_20#", "VSS", "l=10u", "w=0.5u"),
                                ("X2_heads", "a_10_20#", "VSS", "l=20u", "w=0.5u")]
    assert "RX2_heads N X2_heads 400 tc1=-0.001 tc2=0" in lines
    assert "C0 a_10_20# VSS 0.3f" in lines


@pytest.mark.parametrize("element", ["X3 OUTP a_30_20# cap_cmim l=9.5u w=9.5u",
                                     "X3 a_30_20# N VSS rppd l=10u w=0.5u"], ids=["mim", "third_bar"])
def test_two_bars_with_a_third_device_stay(element):
    text = CHAIN.replace("X0 P a_10_20# VSS rppd l=10u w=0.5u\n", "") + element + "\nC9 P VSS 1f\n"
    text = text.replace("C0 a_10_20# VSS 0.3f\n", "").replace("C2 a_10_20# a_50_40# 0.12f\n", "")
    assert len(resistors(chain(text))) == len(resistors(text.splitlines()))


@pytest.mark.parametrize("width", ["0.51u", "0.501u"])
def test_bars_of_other_width_stay(width):
    lines = chain(CHAIN.replace(MIDDLE, MIDDLE.replace("w=0.5u", f"w={width}")))
    assert len(resistors(lines)) == 3
    assert "C0 a_10_20# VSS 0.3f" in lines


def test_same_width_written_otherwise_merges():
    lines = chain(CHAIN.replace(MIDDLE, MIDDLE.replace("w=0.5u", "w=500n")))
    assert [entry[3] for entry in resistors(lines)] == ["l=30u"]


def test_bars_on_other_bodies_stay():
    lines = chain(CHAIN.replace("X2 a_30_20# N VSS rppd", "X2 a_30_20# N a_50_40# rppd"))
    assert sorted(entry[3] for entry in resistors(lines)) == ["l=10u", "l=20u"]


def test_chain_through_a_port_stops_there():
    text = CHAIN.replace("a_10_20#", "N2")
    lines = merged.merged_netlist(text, BIAS.replace("P N VSS\n", "P N N2 VSS\n"), "bias", kit=KIT, most=None)[2]
    assert sorted(entry[3] for entry in resistors(lines)) == ["l=10u", "l=20u"]


def test_bars_with_other_parameters_stay():
    lines = chain(CHAIN.replace(MIDDLE, MIDDLE + " b=1"))
    assert len(resistors(lines)) == 3


def test_ring_of_bars_stays():
    text = HEADER + "X0 a_1# a_2# VSS rppd l=10u w=0.5u\nX1 a_2# a_1# VSS rppd l=10u w=0.5u\n"
    text += "X2 P N VSS rppd l=10u w=0.5u\nC0 a_1# VSS 1f\n"
    assert len(resistors(chain(text))) == 3


def test_most_bars_per_device():
    text = CHAIN.replace("X2 a_30_20# N VSS", "X2 a_30_20# a_70_20# VSS") + "X4 a_70_20# N VSS rppd l=10u w=0.5u\n"
    lines = chain(text, most=2)
    assert resistors(lines) == [("X1_heads", "P", "VSS", "l=20u", "w=0.5u"),
                                ("X4_heads", "a_30_20#", "VSS", "l=20u", "w=0.5u")]
    assert "C1 a_30_20# VSS 0.6f" in lines
    assert resistors(chain(text, most=1)) == resistors(text.splitlines())
    with pytest.raises(ExtractionError, match="at least one bar"):
        chain(text, most=0)


@pytest.mark.parametrize("line", [
    "X7 P N rppd l=10u w=0.5u",
    "X7 P N VSS rppd l=ten w=0.5u",
    "X7 P N VSS rppd l=10u w=",
    "C7 a_10_20# VSS",
], ids=["no_body", "length", "empty_width", "capacitor"])
def test_garbled_bar_line_fails(line):
    with pytest.raises(ExtractionError):
        chain(CHAIN + line + "\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ExtractionError, match="cannot read the kit's rppd model"):
        merged.merged_netlist(CHAIN, BIAS, "bias", most=None)


@pytest.mark.parametrize("text, match", [
    ("* no resistors here\n", "no subcircuit rppd"),
    ((CASES / "rppd.lib").read_text().replace("+rz=100e-6/w\n", ""), "no value for rz"),
    ((CASES / "rppd.lib").read_text().replace("+rz=100e-6/w", "+rz=100e-6/w+__import__"), "cannot read"),
    ((CASES / "rppd.lib").read_text().replace(".model res_rppd", ".model res_other"), "model card"),
    ((CASES / "rppd.lib").read_text().replace("+rc=rz\n", ""), "no rc"),
    ((CASES / "rppd.lib").read_text().replace(".model res_rppd", "RHEAD 2 3 100\n.model res_rppd"), "more than one"),
], ids=["no_subcircuit", "unknown_name", "expression", "no_card", "no_contact", "second_device"])
def test_garbled_kit_fails(text, match):
    with pytest.raises(ExtractionError, match=match):
        merged.merged_netlist(CHAIN, BIAS, "bias", kit=merged.Rppd(text), most=None)


# bars at the RF end

LEG = (CASES / "leg.magic.spice").read_text()
LEG_SCHEMATIC = (CASES / "leg.spice").read_text()
LEG_BARS = ["X2 a_10_n400# a_10_20# VSS rppd l=10u w=0.5u", "X3 a_10_20# a_20_20# VSS rppd l=10u w=0.5u",
            "X4 a_20_20# a_30_20# VSS rppd l=10u w=0.5u", "X5 a_30_20# a_40_20# VSS rppd l=10u w=0.5u",
            "X6 a_40_20# a_50_n400# VSS rppd l=10u w=0.5u"]


def leg(rf_bars, text=LEG, most=None):
    return merged.merged_netlist(text, LEG_SCHEMATIC, "leg", kit=KIT, most=most, rf_bars=rf_bars)[2]


def totals(lines):
    """Summed rppd length in um, contact and series ohms, and capacitance in fF with the kit's own at the bars' ends."""
    length = ohms = farads = 0.0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[4:5] == ["rppd"]:
            width, bar = (merged.value(words[index].partition("=")[2]) for index in (6, 5))
            heads = KIT.heads(width, bar)
            length += bar * 1e6
            ohms += sum(heads.ohms)
            farads += sum(heads.farads) * 1e15
        elif words[0].startswith("R") and "_heads" in words[0]:
            ohms += merged.value(words[3])
    return length, ohms, farads + capacitance(lines)


def unordered(lines):
    """Lines in sorted order, each rppd with its ends sorted, as a bar drawn either way round is the same."""
    found = []
    for line in lines:
        words = line.split()
        if words[4:5] == ["rppd"]:
            words[1:3] = sorted(words[1:3])
        found.append(" ".join(words))
    return sorted(found)


def test_rf_end_stays_as_drawn():
    lines = leg(2)
    assert [line in lines for line in LEG_BARS] == [True, True, False, False, False]
    assert resistors(lines) == [("X4_heads", "a_50_n400#", "VSS", "l=30u", "w=0.5u"),
                                ("a_10_20#", "a_20_20#", "VSS", "l=10u", "w=0.5u"),
                                ("a_10_n400#", "a_10_20#", "VSS", "l=10u", "w=0.5u")]
    assert "RX4_heads a_20_20# X4_heads 800 tc1=-0.001 tc2=0" in lines
    assert "CX4_body1 a_20_20# VSS 0.01f" in lines
    assert "CX4_body2 a_50_n400# VSS 0.01f" in lines
    assert "C0 a_10_20# VSS 0.2f" in lines
    # a_30_20# sits a third of the way from a_20_20#, a_40_20# two thirds
    for line in ("C2_0 VSS a_20_20# 0.2f", "C2_1 VSS a_50_n400# 0.1f", "C4_0 OUTP a_20_20# 0.0333333f",
                 "C4_1 OUTP a_50_n400# 0.0166667f"):
        assert line in lines


@pytest.mark.parametrize("rf_bars, lengths", [
    (0, ["l=50u"]),
    (1, ["l=10u", "l=40u"]),
    (3, ["l=10u", "l=10u", "l=10u", "l=20u"]),
    (4, ["l=10u"] * 5),
    (5, ["l=10u"] * 5),
    (9, ["l=10u"] * 5),
], ids=["none", "one", "two_left", "one_left", "all", "more_than_the_chain"])
def test_bars_kept_at_the_rf_end(rf_bars, lengths):
    assert sorted(entry[3] for entry in resistors(leg(rf_bars))) == lengths


def test_rf_end_with_most_bars_per_device():
    lines = leg(1, most=2)
    assert sorted(entry[3] for entry in resistors(lines)) == ["l=10u", "l=20u", "l=20u"]
    assert "C2 a_30_20# VSS 0.3f" in lines


@pytest.mark.parametrize("rf_bars", [1, 2, 3])
def test_rf_end_of_reversed_chain_the_same(rf_bars):
    header, *rows = LEG.splitlines(keepends=True)
    bars = [row for row in rows if " rppd " in row]
    flipped = ["{0} {2} {1} {3} {4} {5} {6}\n".format(*row.split()) for row in bars[::-1]]
    text = header + "".join(flipped + [row for row in rows if " rppd " not in row])
    assert unordered(leg(rf_bars, text)) == unordered(leg(rf_bars))


@pytest.mark.parametrize("rf_bars", [1, 2])
def test_rf_end_last_in_the_chain(rf_bars):
    # the bias end's name sorts first, so the chain is read from it
    text = LEG.replace("a_50_n400#", "a_05_n400#")
    assert leg(rf_bars, text) == [line.replace("a_50_n400#", "a_05_n400#") for line in leg(rf_bars)]


@pytest.mark.parametrize("rf_bars", [0, 1, 2, 3, 4])
def test_rf_end_keeps_resistance_and_capacitance(rf_bars):
    assert totals(leg(rf_bars)) == pytest.approx(totals(LEG.splitlines()))
    assert totals(leg(rf_bars)) == pytest.approx((50.0, 2000.0, 2 * 5 * 0.355 + 7.65))


@pytest.mark.parametrize("element", ["X1 OUTP a_10_n400# cap_rfcmim l=9.5u w=9.5u",
                                     "X1 OUTP a_10_n400# VTUNE VSS sg13_hv_svaricap l=0.3u w=3.74u"],
                         ids=["rfcmim", "varactor"])
def test_other_capacitors_mark_the_rf_end(element):
    lines = leg(2, LEG.replace("X1 OUTP a_10_n400# cap_cmim l=9.5u w=9.5u", element))
    assert sorted(entry[3] for entry in resistors(lines)) == ["l=10u", "l=10u", "l=30u"]


def test_drains_alone_make_no_rf_end():
    # the bank's switch and the bias driver both reach the chain with a drain, only the MIM tells them apart
    lines = leg(2, LEG.replace("X1 OUTP a_10_n400# cap_cmim l=9.5u w=9.5u\n", ""))
    assert [entry[3] for entry in resistors(lines)] == ["l=50u"]


@pytest.mark.parametrize("rf_bars, lengths", [(1, ["l=10u", "l=10u", "l=30u"]), (2, ["l=10u"] * 5)],
                         ids=["middle_merged", "one_left_in_the_middle"])
def test_rf_at_both_ends(rf_bars, lengths):
    text = LEG + "X8 OUTP a_50_n400# cap_cmim l=9.5u w=9.5u\n"
    assert sorted(entry[3] for entry in resistors(leg(rf_bars, text))) == lengths


def test_negative_rf_bars_fail():
    with pytest.raises(ExtractionError, match="cannot keep -1 bars"):
        leg(-1)


@pytest.mark.parametrize("count", ["0", "3"])
def test_cli_takes_rf_bars(tmp_path, count):
    out = tmp_path / "pair.spice"
    assert merged.main(["--rf-bars", count, "--gds", str(tmp_path / "pair.gds"), "--schematic",
                        str(CASES / "pair.spice"), "--out", str(out), "pair"]) == 1
    assert not out.exists()


@pytest.mark.parametrize("count", ["-1", "two", ""])
def test_cli_refuses_other_rf_bars(tmp_path, count):
    with pytest.raises(SystemExit):
        merged.main(["--rf-bars", count, "--gds", str(tmp_path / "pair.gds"), "--schematic", str(CASES / "pair.spice"),
                     "--out", str(tmp_path / "pair.spice"), "pair"])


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


@pytest.mark.parametrize("options", [{"most": None, "rf_bars": 0}, {}], ids=["whole", "default"])
def test_tail_mirror_reference_is_one_rppd(tmp_path, options):
    gds, schematic_path = built(tmp_path, tail_mirror, "tail_mirror")
    lines = merged.extract(gds, schematic_path, "tail_mirror", str(tmp_path), **options).splitlines()
    found = [line.split() for line in lines if line.split()[4:5] == ["rppd"]]
    assert [words[5:] for words in found] == [["l=19u", "w=1u"]]
    # two bars of 1 um: two contacts of 35 ohm go in series
    heads = [line.split() for line in lines if line.startswith("R") and line.split()[2] == found[0][1]]
    assert [words[3:] for words in heads] == [["70", "tc1=-0.00095", "tc2=0"]]


def test_cap_bank_keeps_the_switch_end(tmp_path):
    gds, schematic_path = built(tmp_path, cap_bank, "cap_bank")
    lines = merged.extract(gds, schematic_path, "cap_bank", str(tmp_path)).splitlines()
    mims = {node for line in lines if line.split()[3:4] == ["cap_cmim"] for node in line.split()[1:3]}
    bars = [line.split() for line in lines if line.split()[4:5] == ["rppd"]]
    # each of the 30 bias resistors is drawn as six bars of 11 um
    assert Counter(words[5] for words in bars) == {"l=11u": 60, "l=44u": 30}
    assert sum(bool(mims & set(words[1:3])) for words in bars if words[5] == "l=11u") == 30
    assert not any(mims & set(words[1:3]) for words in bars if words[5] == "l=44u")
    # eight contacts of 70 ohm less the merged device's two
    assert [line.split()[3] for line in lines if line.startswith("R") and "_heads" in line] == ["420"] * 30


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
