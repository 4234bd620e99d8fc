import math
import os

import numpy as np
import pytest

from galena_tank.lcvco import characterise as ch
from galena_tank.osc import ngspice
from galena_tank.osc.ngspice import CharacteriseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "bank")


def _log(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_unit_q_just_under_limit_is_flagged():
    assert ch.unit_q_misses({0: 29.9, 1: 30.1}) == [0]
    assert ch.unit_q_misses({0: 30.1, 1: 29.9}) == [1]


def test_unit_q_at_limit_passes():
    assert ch.unit_q_misses({0: 30.0, 3: 45.0}) == []


@pytest.mark.parametrize("values,least,greatest", [
    ({"a": 1.0, "b": 2.0}, "a", "b"),
    ({"a": 2.0, "b": 1.0}, "b", "a"),
])
def test_least_and_greatest_in_both_orders(values, least, greatest):
    assert ch.least(values)[0] == least
    assert ch.greatest(values)[0] == greatest


def test_nothing_to_compare_fails():
    with pytest.raises(CharacteriseError):
        ch.least({})


def _budget(top_total, bottom_total, lsb=40e-15, tt_range=100e-15, other=None):
    # the top total is made of pairs plus bank code 0, the bottom of pairs plus bank code 15
    pairs = {"tt": 0.0, "ss_hot": 0.0, "ss_cold": 0.0}
    small = {name: [0.0, tt_range] for name in pairs}
    large = {name: [0.0, tt_range] for name in pairs}
    bank = {}
    for name in pairs:
        top = other.get(name, top_total) if other else top_total
        bank[(name, "wcs")] = {"code0": top, "cell_step": {0: lsb}}
        bank[(name, "bcs")] = {"code15": bottom_total - tt_range, "cell_step": {0: lsb}}
    return ch.budget(pairs, bank, small, large, extra_fixed=0.0)


def test_top_edge_just_past_limit():
    limit = ch.tank_capacitance(ch.F_TOP)
    assert _budget(limit * 0.999, 2e-12)["top"]["met"]
    assert not _budget(limit * 1.001, 2e-12)["top"]["met"]


def test_bottom_edge_just_past_limit():
    limit = ch.tank_capacitance(ch.F_BOTTOM)
    assert _budget(0.5e-12, limit * 1.001)["bottom"]["met"]
    assert not _budget(0.5e-12, limit * 0.999)["bottom"]["met"]


@pytest.mark.parametrize("hot,cold,worst", [(0.90e-12, 0.91e-12, "ss_cold"), (0.91e-12, 0.90e-12, "ss_hot")])
def test_top_edge_takes_the_greatest_corner(hot, cold, worst):
    result = _budget(0.5e-12, 2e-12, other={"ss_hot": hot, "ss_cold": cold})
    assert result["top"]["worst"] == worst


def test_lsb_share_just_past_limit():
    assert _budget(0.5e-12, 2e-12, lsb=44.9e-15)["lsb"]["met"]
    assert not _budget(0.5e-12, 2e-12, lsb=45.1e-15)["lsb"]["met"]


def test_lsb_takes_the_greater_slow_corner():
    pairs = {"tt": 0.0, "ss_hot": 0.0, "ss_cold": 0.0}
    curves = {name: [0.0, 100e-15] for name in pairs}
    for first, second, worst in ((40e-15, 41e-15, "ss_cold"), (41e-15, 40e-15, "ss_hot")):
        bank = {(name, cap): {"code0": 0.0, "code15": 2e-12, "cell_step": {0: 30e-15}}
                for name in pairs for cap in ("bcs", "wcs")}
        bank[("ss_hot", "wcs")]["cell_step"] = {0: first}
        bank[("ss_cold", "wcs")]["cell_step"] = {0: second}
        assert ch.budget(pairs, bank, curves, curves, extra_fixed=0.0)["lsb"]["worst"] == worst


def test_varactor_edge_takes_the_worse_curve():
    names = ("tt", "ss_hot", "ss_cold")
    pairs = {name: 0.0 for name in names}
    bank = {(name, cap): {"code0": 0.0, "code15": 0.0, "cell_step": {0: 1e-15}} for name in names for cap in ("bcs", "wcs")}
    small = {name: [30e-15, 170e-15] for name in names}
    large = {name: [32e-15, 160e-15] for name in names}
    for first, second in ((small, large), (large, small)):
        result = ch.budget(pairs, bank, first, second, extra_fixed=0.0)
        assert result["top"]["value"] == pytest.approx(32e-15)
        assert result["bottom"]["value"] == pytest.approx(160e-15)


def test_budget_without_slow_corners_fails():
    bank = {("tt", cap): {"code0": 0.0, "code15": 0.0, "cell_step": {0: 1e-15}} for cap in ("bcs", "wcs")}
    with pytest.raises(CharacteriseError, match="nothing to compare"):
        ch.budget({"tt": 0.0}, bank, {"tt": [0.0, 1e-13]}, {"tt": [0.0, 1e-13]})


def test_admittances_read():
    table = ch.parse_admittances(_log("ngspice_good.txt"), ["b0on"], 2)
    assert table["b0on"][1] == complex(1.2e-4, 9e-4)
    assert ch.quality(table["b0on"][0]) == pytest.approx(8.0)


def test_missing_admittance_fails():
    with pytest.raises(CharacteriseError, match="no admittance b1on_0"):
        ch.parse_admittances(_log("ngspice_good.txt"), ["b0on", "b1on"], 2)


def test_garbled_admittance_fails():
    with pytest.raises(CharacteriseError, match="not a number"):
        ch.parse_admittances(_log("ngspice_garbled.txt"), ["b0on"], 2)


def test_ngspice_error_fails():
    with pytest.raises(CharacteriseError, match="unknown subckt"):
        ch.parse_admittances(_log("ngspice_error.txt"), ["b0on"], 1)


def test_empty_output_fails():
    with pytest.raises(CharacteriseError):
        ch.parse_admittances("", ["b0on"], 1)


def test_lossless_admittance_has_no_q():
    with pytest.raises(CharacteriseError, match="no loss"):
        ch.quality(complex(0.0, 1e-3))


def test_missing_currents_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="no ngspice output"):
        ch.read_currents(str(tmp_path / "currents.txt"), 13)


def test_garbled_currents_fail():
    with pytest.raises(CharacteriseError, match="cannot be read"):
        ch.read_currents(os.path.join(CASES, "garbled_currents.txt"), 2)


def test_currents_of_wrong_width_fail(tmp_path):
    path = tmp_path / "currents.txt"
    np.savetxt(path, np.zeros((10, 3)))
    with pytest.raises(CharacteriseError, match="expected time and 13 currents"):
        ch.read_currents(str(path), 13)


def test_fundamental_of_a_capacitor_current():
    frequency = 2.4e9
    time = np.arange(0, 12 / frequency, 1e-12)
    capacitance = 100e-15
    peak = 0.8
    current = capacitance * peak * 2 * math.pi * frequency * np.cos(2 * math.pi * frequency * time)
    amplitude = ch.fundamental(time, current, frequency, 8)
    assert ch.large_signal_capacitance(amplitude, frequency, peak) == pytest.approx(capacitance, rel=2e-3)


def test_fundamental_of_a_short_run_fails():
    frequency = 2.4e9
    time = np.arange(0, 4 / frequency, 1e-12)
    with pytest.raises(CharacteriseError, match="too short"):
        ch.fundamental(time, np.zeros_like(time), frequency, 8)


def test_deck_with_unfilled_value_fails():
    with pytest.raises(CharacteriseError, match="no value for @NETLIST@"):
        ngspice.deck(os.path.join(ngspice.BENCH, "lcvco", "char_varactor.sp"), {"MODELS": "", "VDD": 1.2})


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(CharacteriseError, match="no corner ss_hot"):
        ngspice.corners(str(limits))


def _shares(steps):
    curve = [0.0, 60e-15]
    return ch.overlap_min(500e-15, steps, curve)


def test_overlap_of_steps_smaller_than_the_range():
    codes, share = _shares({0: 30e-15, 1: 60e-15, 2: 120e-15, 3: 240e-15})
    assert 0.4 < share < 0.6


def test_overlap_gone_when_step_passes_the_range():
    _, share = _shares({0: 30e-15, 1: 61e-15, 2: 120e-15, 3: 240e-15})
    _, wide = _shares({0: 30e-15, 1: 59e-15, 2: 120e-15, 3: 240e-15})
    assert share < 0.5 and wide < 0.5
    _, gap = _shares({0: 61e-15, 1: 122e-15, 2: 244e-15, 3: 488e-15})
    assert gap < 0


def test_overlap_names_the_worst_pair():
    # codes 1 and 2 are 60 fF apart here, every other neighbour 30 fF
    codes, _ = _shares({0: 30e-15, 1: 90e-15})
    assert codes == (2, 1)
    # and here codes 1 and 2 are the closest, 20 fF against 50 fF
    codes, _ = _shares({0: 50e-15, 1: 70e-15})
    assert codes in ((3, 2), (1, 0))


def test_overlap_without_curve_fails():
    with pytest.raises(CharacteriseError):
        ch.overlap_min(500e-15, {0: 1e-15}, [])


def test_model_inductance_read(tmp_path):
    path = tmp_path / "inductor2.lib"
    path.write_text(".subckt inductor2 LA LB SUB w=15u\nL1 LA mid 3.24608e-09\nR1 mid LB 2.7 tc1=0.003\n.ends\n")
    assert ch.model_inductance(str(path)) == pytest.approx(3.24608e-9)


def test_model_inductance_missing(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the spiral model"):
        ch.model_inductance(str(tmp_path / "inductor2.lib"))


def test_model_inductance_garbled(tmp_path):
    path = tmp_path / "inductor2.lib"
    path.write_text(".subckt inductor2 LA LB SUB\nL1 LA mid three\n.ends\n")
    with pytest.raises(CharacteriseError, match="expected one inductor line"):
        ch.model_inductance(str(path))


def test_model_inductance_out_of_range(tmp_path):
    path = tmp_path / "inductor2.lib"
    path.write_text("L1 LA mid 3.2\n")
    with pytest.raises(CharacteriseError, match="is not a spiral's"):
        ch.model_inductance(str(path))


def test_smaller_inductance_needs_more_capacitance():
    assert ch.tank_capacitance(2.15e9, 3.246e-9) == pytest.approx(1688.2e-15, rel=1e-3)
    assert ch.tank_capacitance(2.15e9, 3.4e-9) == pytest.approx(1611.7e-15, rel=1e-3)
