import math
import os

import pytest

from galena_tank.lcvco import frequency_hand
from galena_tank.osc.ngspice import CharacteriseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_lc_frequency():
    # 3.246 nH with 1.35 pF rings at 2.4 GHz
    assert frequency_hand.hand_frequency(3.246e-9, 1.3548e-12) == pytest.approx(2.4e9, rel=1e-3)
    # a factor of 4 in C halves the frequency
    assert frequency_hand.hand_frequency(3.246e-9, 4 * 1.3548e-12) == pytest.approx(1.2e9, rel=1e-3)


def test_no_capacitance_fails():
    with pytest.raises(CharacteriseError, match="no frequency"):
        frequency_hand.hand_frequency(3.246e-9, -1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_either_side_of_5_percent(sign):
    simulated = {0: 2.7e9, 7: 2.3e9}
    inside = {0: 2.7e9 * (1 + sign * 0.0499), 7: 2.3e9}
    outside = {0: 2.7e9 * (1 + sign * 0.0501), 7: 2.3e9}
    assert all(row[4] for row in frequency_hand.compare(simulated, inside))
    assert [row[4] for row in frequency_hand.compare(simulated, outside)] == [False, True]


def test_missing_code_fails():
    with pytest.raises(CharacteriseError, match="no hand figure for code 15"):
        frequency_hand.compare({0: 2.7e9, 15: 2.0e9}, {0: 2.7e9})


def test_spiral_parts_land_on_the_tank(tmp_path):
    path = tmp_path / "spiral.spice"
    path.write_text("\n".join([
        ".subckt spiral LA LB VSS", "XL1 LA LB VSS inductor2",
        "Cspiral_ox_a LA spiral_sub_a 1e-13", "Cspiral_si_a spiral_sub_a VSS 2e-14", "Rspiral_si_a spiral_sub_a VSS 2700",
        "Cspiral_ox_b LB spiral_sub_b 1e-13", "Cspiral_si_b spiral_sub_b VSS 2e-14", "Rspiral_si_b spiral_sub_b VSS 2700",
        ".ends", ""]))
    lines = frequency_hand.spiral_parts(str(path))
    assert lines[0] == "Cspiral_ox_a outp spiral_sub_a 1e-13"
    assert lines[3] == "Cspiral_ox_b outn spiral_sub_b 1e-13"
    assert lines[2] == "Rspiral_si_a spiral_sub_a 0 2700"


def test_spiral_without_shunt_fails(tmp_path):
    path = tmp_path / "spiral.spice"
    path.write_text(".subckt spiral LA LB VSS\nXL1 LA LB VSS inductor2\n.ends\n")
    with pytest.raises(CharacteriseError, match="six shunt elements"):
        frequency_hand.spiral_parts(str(path))


def test_series_capacitance_read(tmp_path):
    path = tmp_path / "inductor2.lib"
    path.write_text(".subckt inductor2 LA LB SUB\nL1 LA mid 3.246e-09\nR1 mid LB 1.1\nC1 LA LB 1.5e-15\n.ends\n")
    assert frequency_hand.series_capacitance(str(path)) == pytest.approx(1.5e-15)
    path.write_text(".subckt inductor2 LA LB SUB\nL1 LA mid 3.246e-09\n.ends\n")
    with pytest.raises(CharacteriseError, match="one series capacitor"):
        frequency_hand.series_capacitance(str(path))
