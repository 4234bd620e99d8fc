import math
import os
import re

import pytest

from galena_tank import netlist
from galena_tank.design import load
from galena_tank.vco import characterise as ch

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
    corner = ch.corners(os.path.join(ROOT, "signoff", "lcvco.limits.toml"))["tt"]
    text = "\n".join([
        "* one cmim", ch.models(corner),
        "VP p 0 dc 0 ac 1",
        f"XC p 0 cap_cmim w={width}u l={length}u",
        ".control", "set num_threads=1", "ac lin 1 100e6 100e6",
        "let re_c_0 = real(-i(vp))", "let im_c_0 = imag(-i(vp))", "print re_c_0 im_c_0",
        "quit", ".endc", ".end", "",
    ])
    log = ch.run(str(tmp_path / "cmim"), text)
    admittance = ch.parse_admittances(log, ["c"], 1)["c"][0]
    simulated = admittance.imag / (2 * math.pi * 100e6)
    assert simulated == pytest.approx(expected, rel=0.005)
    assert expected == pytest.approx(CMIM_AREA_F_PER_UM2 * width * length, rel=0.02)
