import math
import os

import pytest

from galena_tank.vco import crossings
from galena_tank.vco.crossings import CrossingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
LIMITS = os.path.join(ROOT, "signoff", "lcvco.limits.toml")

SPEC_LIMITS = {"startup_time": 200, "swing": 400, "core_current": 4, "band_low": 2.2, "band_high": 2.7}
GOOD = {"startup_ns": 10.0, "swing_mv": 900.0, "i_core_ma": 1.5, "f_low_ghz": 2.0, "f_high_ghz": 2.8}


def _case(name):
    return os.path.join(CASES, f"{name}.limits.toml")


def _result(name, errors=(), **figures):
    crossing = {"name": name, "process": "ss", "temp": -40, "cap": "wcs", "res": "bcs", "vdd": 1.2,
                "lists": [crossings.SLOW_COLD], "corner": None}
    return {"crossing": crossing, "figures": {**GOOD, **figures}, "cpu_s": 10.0, "errors": list(errors)}


# the crossing list

def test_list_has_each_crossing_once():
    found = crossings.crossing_list(LIMITS)
    names = [entry["name"] for entry in found]
    assert len(found) == 26
    assert len(set(names)) == len(names)
    assert len({(entry["process"], entry["temp"], entry["cap"], entry["res"]) for entry in found}) == 26
    assert {entry["vdd"] for entry in found} == {1.2}


def test_list_sizes():
    found = crossings.crossing_list(LIMITS)
    sizes = {group: sum(group in entry["lists"] for entry in found)
             for group in (crossings.SLOW_COLD, crossings.FAST_HOT, crossings.PASSIVES, crossings.SKEWED)}
    assert sizes == {crossings.SLOW_COLD: 9, crossings.FAST_HOT: 9, crossings.PASSIVES: 4, crossings.SKEWED: 6}


def test_passives_against_transistors():
    by_name = {entry["name"]: entry for entry in crossings.crossing_list(LIMITS)}
    expected = {
        "ss_m40_capbcs_resbcs": [crossings.SLOW_COLD, crossings.PASSIVES],
        "ss_125_capbcs_resbcs": [crossings.PASSIVES],
        "ff_m40_capwcs_reswcs": [crossings.PASSIVES],
        "ff_125_capwcs_reswcs": [crossings.FAST_HOT, crossings.PASSIVES],
    }
    for name, lists in expected.items():
        assert by_name[name]["lists"] == lists


def test_spec_corners_marked():
    marked = {entry["name"]: entry["corner"] for entry in crossings.crossing_list(LIMITS) if entry["corner"]}
    assert marked == {"ss_m40_capwcs_reswcs": "ss_cold", "ff_125_capbcs_resbcs": "ff_hot",
                      "sf_27_captyp_restyp": "sf", "fs_27_captyp_restyp": "fs"}


def test_case_file_matches_the_specification():
    assert crossings.crossing_list(_case("good")) == crossings.crossing_list(LIMITS)
    assert crossings.spec_limits(_case("good")) == crossings.spec_limits(LIMITS) == SPEC_LIMITS


# the judge

JUST_PAST = [
    ("startup_time", "startup_ns", 199.9, 200.1),
    ("swing", "swing_mv", 400.1, 399.9),
    ("core_current", "i_core_ma", 3.999, 4.001),
    ("band_low", "f_low_ghz", 2.1999, 2.2001),
    ("band_high", "f_high_ghz", 2.7001, 2.6999),
]


@pytest.mark.parametrize("row, figure, inside, outside", JUST_PAST)
def test_judge_either_side_of_each_limit(row, figure, inside, outside):
    assert crossings.judge({**GOOD, figure: inside}, SPEC_LIMITS) == []
    assert crossings.judge({**GOOD, figure: outside}, SPEC_LIMITS) == [row]


def test_judge_on_the_limit_meets_it():
    at = {"startup_ns": 200, "swing_mv": 400, "i_core_ma": 4, "f_low_ghz": 2.2, "f_high_ghz": 2.7}
    assert crossings.judge(at, SPEC_LIMITS) == []


def test_judge_names_every_row_missed():
    missed = {"startup_ns": 255.0, "swing_mv": 12.0, "i_core_ma": 5.0, "f_low_ghz": 2.3, "f_high_ghz": 2.6}
    assert crossings.judge(missed, SPEC_LIMITS) == list(crossings.ROWS)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "900", True])
def test_judge_refuses_a_figure_that_is_not_a_number(value):
    with pytest.raises(CrossingError, match="swing"):
        crossings.judge({**GOOD, "swing_mv": value}, SPEC_LIMITS)


def test_judge_refuses_a_missing_figure():
    figures = dict(GOOD)
    del figures["f_high_ghz"]
    with pytest.raises(CrossingError, match="band_high"):
        crossings.judge(figures, SPEC_LIMITS)


def test_failed_run_never_passes():
    passed, words = crossings.verdict(_result("a", errors=["band: ngspice exited with 1"]), SPEC_LIMITS)
    assert not passed
    assert words.startswith("failed")


def test_verdict_names_the_rows_missed():
    assert crossings.verdict(_result("a", f_high_ghz=2.69), SPEC_LIMITS) == (False, "missed band_high")
    assert crossings.verdict(_result("a"), SPEC_LIMITS) == (True, "met")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_either_order(order):
    results = [_result("a", swing_mv=700.0, f_high_ghz=2.75), _result("b", swing_mv=800.0, f_high_ghz=2.73)][::order]
    worst = crossings.worst_cases(results, SPEC_LIMITS)
    assert worst["swing"] == ("a", 700.0, pytest.approx(300.0))
    assert worst["band_high"] == ("b", 2.73, pytest.approx(0.03))


def test_worst_case_skips_failed_runs():
    results = [_result("a", errors=["startup: no waveform"], swing_mv=0.0), _result("b")]
    assert crossings.worst_cases(results, SPEC_LIMITS)["swing"][0] == "b"


def test_report_row():
    results = [_result("ss_m40_capwcs_resbcs", f_low_ghz=2.25)]
    text = crossings.report(results, SPEC_LIMITS, "test")
    assert ("| ss_m40_capwcs_resbcs | slow and cold | mos_ss | -40 | cap_wcs | res_bcs | 10.0 | 900.0 | 1.500 | "
            "2.2500 | 2.8000 | missed band_low | 10 |") in text
    assert "0 of 1 crossings meet every row" in text


# garbled and missing inputs

@pytest.mark.parametrize("case, words", [
    ("no_temp", "ss_hot has no temp"),
    ("text_temp", "ff_hot has temp = 'hot', not a number"),
    ("no_fs", "no corner fs"),
    ("two_supplies", "2 supplies"),
    ("garbled", "is not TOML"),
])
def test_bad_corners_fail(case, words):
    with pytest.raises(CrossingError, match=words):
        crossings.crossing_list(_case(case))


@pytest.mark.parametrize("case, words", [
    ("text_limit", "swing has min = '400', not a number"),
    ("no_swing", "0 rows named swing"),
    ("garbled", "is not TOML"),
])
def test_bad_rows_fail(case, words):
    with pytest.raises(CrossingError, match=words):
        crossings.spec_limits(_case(case))


def test_missing_limits_file_fails():
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.crossing_list(_case("absent"))


def test_command_fails_on_bad_limits_without_running(tmp_path, capsys):
    assert crossings.main(["--limits", _case("text_limit"), "--out", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "crossings.md")
