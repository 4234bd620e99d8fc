import math
import os
import re

import pytest

from galena_tank import netlist
from galena_tank.design import load
from galena_tank.lcvco import characterise as ch
from galena_tank.osc import ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = load(os.path.join(ROOT, "design", "lcvco.yaml"))

# kit's cmim area and perimeter capacitance, typical
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18


def _lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_bank_ports():
    text = netlist.cap_bank(DESIGN)
    assert ".subckt cap_bank OUTP OUTN B0 B1 B2 B3 VDD VSS" in text


@pytest.mark.parametrize("bit", range(4))
def test_bit_has_binary_weight(bit):
    switches = [line for line in _lines(netlist.cap_bank(DESIGN)) if re.match(rf"XS{bit}_\d+ ", line)]
    assert len(switches) == 2 ** bit
    assert all(f" B{bit} " in line for line in switches)


def test_unit_cell_is_series_and_biased_from_inverse_bit():
    lines = _lines(netlist.cap_bank(DESIGN, bits=[2], fixed=False))
    unit = [line for line in lines if "2_3 " in line or line.endswith("2_3")]
    assert any(line.startswith("XCP2_3 OUTP SP2_3 cap_cmim") for line in unit)
    assert any(line.startswith("XCN2_3 OUTN SN2_3 cap_cmim") for line in unit)
    assert any(line.startswith("XS2_3 SP2_3 B2 SN2_3 VSS sg13_lv_nmos") for line in unit)
    assert any(line.startswith("XRP2_3 SP2_3 NB2 VSS rppd") for line in unit)
    assert any(line.startswith("XRN2_3 SN2_3 NB2 VSS rppd") for line in unit)
    assert "XIN2 NB2 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "XIP2 NB2 B2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1" in lines


def test_fixed_mim_halves_run_each_way():
    lines = _lines(netlist.cap_bank(DESIGN))
    assert [line.split()[1:3] for line in lines if line.startswith("XF")] == [["OUTP", "OUTN"], ["OUTN", "OUTP"]]


def test_no_multiplier_on_own_cells():
    assert " m=" not in netlist.cap_bank(DESIGN)


def test_cmim_hand_check(tmp_path):
    # one unit cmim at tt against its drawn area and perimeter
    width, length = DESIGN.cap_bank.unit_width, DESIGN.cap_bank.unit_length
    expected = CMIM_AREA_F_PER_UM2 * width * length + CMIM_PERIMETER_F_PER_UM * 2 * (width + length)
    corner = ngspice.corners(os.path.join(ROOT, "signoff", "lcvco.limits.toml"))["tt"]
    text = "\n".join([
        "* one cmim", ngspice.models(corner),
        "VP p 0 dc 0 ac 1",
        f"XC p 0 cap_cmim w={width}u l={length}u",
        ".control", "set num_threads=1", "ac lin 1 100e6 100e6",
        "let re_c_0 = real(-i(vp))", "let im_c_0 = imag(-i(vp))", "print re_c_0 im_c_0",
        "quit", ".endc", ".end", "",
    ])
    log = ngspice.run(str(tmp_path / "cmim"), text)
    admittance = ch.parse_admittances(log, ["c"], 1)["c"][0]
    simulated = admittance.imag / (2 * math.pi * 100e6)
    assert simulated == pytest.approx(expected, rel=0.005)
    assert expected == pytest.approx(CMIM_AREA_F_PER_UM2 * width * length, rel=0.02)


# layout

import klayout.db as kdb

from galena_tank.primitives import cap_bank as bank_layout
from galena_tank.tech.export import Writer
from galena_tank.tech.layers import gds_layer


def build(designs):
    writer = Writer()
    for item in designs:
        writer.add_design(item)
    writer.layout.update()
    return writer.layout


def flat(layout, cell, layer):
    return kdb.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*gds_layer(layer)))).merged()


def labels(layout, cell):
    found = {}
    top = layout.cell(cell)
    for metal in ("Metal1", "Metal2", "Metal4", "TopMetal2"):
        for text in top.shapes(layout.layer(*gds_layer(f"{metal}.text"))).each():
            point = kdb.Region(kdb.Box(text.text.trans.disp.x - 1, text.text.trans.disp.y - 1,
                                       text.text.trans.disp.x + 1, text.text.trans.disp.y + 1))
            found[text.text.string] = not flat(layout, cell, metal).interacting(point).is_empty()
    return found


def ring_openings(layout, cell):
    """Openings of every closed Activ ring, split by whether NWell covers the ring."""
    nwell = flat(layout, cell, "NWell")
    openings = {"substrate": kdb.Region(), "nwell": kdb.Region()}
    for polygon in flat(layout, cell, "Activ").each():
        if polygon.holes():
            ring = kdb.Region(polygon)
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - ring
            kind = "nwell" if (ring - nwell).is_empty() else "substrate"
            openings[kind] += inside
    return openings


def transistors(layout, cell):
    """Gate areas, split into NMOS and PMOS by NWell."""
    gates = flat(layout, cell, "GatPoly") & flat(layout, cell, "Activ")
    nwell = flat(layout, cell, "NWell")
    return gates - nwell, gates & nwell


@pytest.fixture(scope="module")
def bank():
    designs = bank_layout.layout(DESIGN, "cap_bank")
    return build(designs)


def test_bank_ports_on_metal(bank):
    found = labels(bank, "cap_bank")
    assert set(found) == {"OUTP", "OUTN", "B0", "B1", "B2", "B3", "VDD", "VSS"}
    assert all(found.values())


def test_every_transistor_is_ringed(bank):
    openings = ring_openings(bank, "cap_bank")
    nmos, pmos = transistors(bank, "cap_bank")
    assert nmos.count() > 0 and pmos.count() > 0
    assert (nmos - openings["substrate"]).is_empty()
    assert (pmos - openings["nwell"]).is_empty()


def test_mim_count_and_size(bank):
    mims = flat(bank, "cap_bank", "MIM")
    assert mims.count() == 2 * 15 + 2
    unit = (round(DESIGN.cap_bank.unit_width * 1000), round(DESIGN.cap_bank.unit_length * 1000))
    sizes = sorted((polygon.bbox().width(), polygon.bbox().height()) for polygon in mims.each())
    assert sizes.count(unit) == 30


def test_vmim_enclosed_by_mim(bank):
    mims = flat(bank, "cap_bank", "MIM")
    cuts = flat(bank, "cap_bank", "Vmim")
    assert cuts.count() > 0
    assert (cuts - mims.sized(-360)).is_empty()


def test_bias_resistor_bars(bank):
    count, length = bank_layout.bars(DESIGN.cap_bank.bias_length)
    assert count % 2 == 0
    bars = flat(bank, "cap_bank", "PolyRes")
    assert bars.count() == 2 * 15 * count
    assert count * length == pytest.approx(DESIGN.cap_bank.bias_length * 1000, abs=10 * count)
    assert (bars - flat(bank, "cap_bank", "SalBlock")).is_empty()
    assert (bars - flat(bank, "cap_bank", "EXTBlock")).is_empty()
    assert (bars - flat(bank, "cap_bank", "pSD")).is_empty()


def _row_axes(mims):
    """Each row's axis, from the top: the lower row is turned over about the midline between the rows."""
    if DESIGN.cap_bank.rows == 1:
        return [0]
    top = max(item.top for item in mims)
    bottom = min(item.bottom for item in mims)
    assert top + bottom < 0
    return [0, top + bottom]


def test_bank_halves_mirror(bank):
    # each row's MIMs sit in mirrored rows about the row's axis, OUTP's above OUTN's in the top row
    mims = [polygon.bbox() for polygon in flat(bank, "cap_bank", "MIM").each()]
    axes = _row_axes(mims)
    counts = [len(bits) for bits in bank_layout.row_bits(DESIGN.cap_bank.bits, DESIGN.cap_bank.rows)]
    counts[-1] += 1
    middle = axes[-1] // 2
    for axis, count in zip(axes, counts):
        own = [item for item in mims if (item.center().y > middle) == (axis == 0)] if len(axes) > 1 else mims
        upper = sorted((item.left, item.bottom - axis, item.top - axis) for item in own if item.bottom > axis)
        lower = sorted((item.left, axis - item.top, axis - item.bottom) for item in own if item.top < axis)
        assert len(upper) == len(lower) == count
        assert [row[0] for row in upper] == [row[0] for row in lower]
        assert [row[1:] for row in upper] == [row[1:] for row in lower]


@pytest.mark.parametrize("rows, expected", [
    (1, [{3: 8, 2: 4, 1: 2, 0: 1}]),
    (2, [{3: 4, 2: 2, 1: 1}, {3: 4, 2: 2, 1: 1, 0: 1}]),
])
def test_row_bits_split_every_bit_but_the_lsb(rows, expected):
    plan = bank_layout.row_bits(4, rows)
    assert [{bit: row.count(bit) for bit in set(row)} for row in plan] == expected
    assert [row == sorted(row, reverse=True) for row in plan] == [True] * rows


def test_lower_row_is_off_the_via_grid_fails():
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        bank_layout.Flipped(bank_layout.Canvas("x"), -12345)


def test_lower_row_boxes_come_back_in_its_own_coordinates():
    canvas = bank_layout.Canvas("x")
    lower = bank_layout.Flipped(canvas, -40000)
    area = lower.rect("Metal1", [[1000, 2000], [3000, 5000]])
    assert area.tolist() == [[1000, 2000], [3000, 5000]]
    drawn = list(canvas.design.rects.values())
    assert [list(map(list, item.xy)) for item in drawn] == [[[1000, -45000], [3000, -42000]]]
    pins = lower.mos({"type": "n", "finger_width": 4000, "length": 130, "fingers": 2}, (0, -2000))
    upright = bank_layout.Canvas("y").mos({"type": "n", "finger_width": 4000, "length": 130, "fingers": 2},
                                          (0, -2000))
    assert {name: area.tolist() for name, area in pins.items()} == \
        {name: area.tolist() for name, area in upright.items()}
