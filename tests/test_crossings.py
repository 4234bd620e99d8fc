import math
import os

import pytest

from galena_tank import paths
from galena_tank.lcvco import crossings
from galena_tank.lcvco.crossings import CrossingError
from galena_tank.osc import tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
LIMITS = os.path.join(ROOT, "signoff", "lcvco.limits.toml")

SPEC_LIMITS = {"startup_time": 200, "swing": 400, "core_current": 4, "band_low": 2.2, "band_high": 2.7}
GOOD = {"startup_ns": 10.0, "swing_mv": 900.0, "i_core_ma": 1.5, "f_low_ghz": 2.0, "f_high_ghz": 2.8}


def _case(name):
    return os.path.join(CASES, f"{name}.limits.toml")


def _result(name, errors=(), vdd=1.2, **figures):
    crossing = {"name": name, "process": "ss", "temp": -40, "cap": "wcs", "res": "bcs", "vdd": vdd,
                "lists": [crossings.SLOW_COLD if vdd == 1.2 else crossings.SLOW_COLD_LOW], "corner": None}
    return {"crossing": crossing, "figures": {**GOOD, **figures}, "cpu_s": 10.0, "errors": list(errors)}


@pytest.fixture
def build_folder():
    before = paths.folder()
    yield
    paths.use(before)


def _names(prefix, suffix=""):
    return [f"{prefix}_cap{cap}_res{res}{suffix}" for cap in ("typ", "bcs", "wcs") for res in ("typ", "bcs", "wcs")]


NAMES_NOMINAL = (_names("ss_m40") + _names("ff_125") + ["ss_125_capbcs_resbcs", "ff_m40_capwcs_reswcs"]
                 + [f"{process}_27_cap{cap}_restyp" for process in ("sf", "fs") for cap in ("typ", "bcs", "wcs")])
NAMES_LOW = _names("ss_m40", "_1v08") + _names("ff_125", "_1v08")


# the crossing list

def test_list_has_each_crossing_once():
    found = crossings.crossing_list(LIMITS)
    names = [entry["name"] for entry in found]
    assert len(found) == 44
    assert len(set(names)) == len(names)
    assert len({(entry["process"], entry["temp"], entry["cap"], entry["res"], entry["vdd"]) for entry in found}) == 44


def test_list_names_and_supplies():
    found = crossings.crossing_list(LIMITS)
    assert [entry["name"] for entry in found] == NAMES_NOMINAL + NAMES_LOW
    assert [entry["vdd"] for entry in found] == [1.2] * 26 + [1.08] * 18


def test_low_supply_name():
    assert crossings.crossing_name("ss", -40, "typ", "typ", 1.08) == "ss_m40_captyp_restyp_1v08"
    assert crossings.crossing_name("ss", -40, "typ", "typ") == "ss_m40_captyp_restyp"


def test_list_sizes():
    found = crossings.crossing_list(LIMITS)
    groups = (crossings.SLOW_COLD, crossings.FAST_HOT, crossings.PASSIVES, crossings.SKEWED,
              crossings.SLOW_COLD_LOW, crossings.FAST_HOT_LOW)
    sizes = {group: sum(group in entry["lists"] for entry in found) for group in groups}
    assert sizes == {crossings.SLOW_COLD: 9, crossings.FAST_HOT: 9, crossings.PASSIVES: 4, crossings.SKEWED: 6,
                     crossings.SLOW_COLD_LOW: 9, crossings.FAST_HOT_LOW: 9}


def test_low_supply_lists_hold_only_low_supply_crossings():
    for entry in crossings.crossing_list(LIMITS):
        low = entry["lists"] in ([crossings.SLOW_COLD_LOW], [crossings.FAST_HOT_LOW])
        assert low == (entry["vdd"] == 1.08), entry["name"]
        if low:
            expected = ("ss", -40) if entry["lists"] == [crossings.SLOW_COLD_LOW] else ("ff", 125)
            assert (entry["process"], entry["temp"]) == expected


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


def test_low_supply_crossing_names_no_corner():
    by_name = {entry["name"]: entry for entry in crossings.crossing_list(LIMITS)}

    # the same libraries and temperature as ss_cold and ff_hot, but not their supply
    for name in ("ss_m40_capwcs_reswcs_1v08", "ff_125_capbcs_resbcs_1v08"):
        assert by_name[name]["corner"] is None
    assert all(by_name[name]["corner"] is None for name in NAMES_LOW)


# decks

LOW = {"name": "ss_m40_capwcs_reswcs_1v08", "process": "ss", "temp": -40, "cap": "wcs", "res": "wcs", "vdd": 1.08,
       "lists": [crossings.SLOW_COLD_LOW], "corner": None}


def _sources(text):
    return [line for line in text.splitlines() if line[:1] in "VI" or line.startswith("alter")]


def test_startup_deck_runs_at_the_crossing_supply():
    text = crossings.startup_deck(LOW, "here/lcvco.spice", "there/inductor2.lib")
    sources = _sources(text)
    for line in ("VDD vdd 0 1.08", "VEN en 0 pulse(0 1.08 5n 100p 100p 1 2)", "VTUNE vtune 0 0",
                 "VB0 b0 0 1.08", "VB1 b1 0 1.08", "VB2 b2 0 1.08", "VB3 b3 0 1.08"):
        assert line in sources
    assert not any("1.2" in line or "{vdd}" in line for line in sources)
    assert f".include {os.path.abspath('there/inductor2.lib')}" in text.splitlines()
    assert f".include {os.path.abspath('here/lcvco.spice')}" in text.splitlines()


def test_band_deck_runs_at_the_crossing_supply():
    text = crossings.band_deck(LOW, "here/lcvco.spice", "there/inductor2.lib")
    sources = _sources(text)
    assert "VDD vdd 0 1.08" in sources
    assert "VEN en 0 1.08" in sources
    alters = [line for line in sources if line.startswith("alter")]
    assert alters == [f"alter vb{bit} dc = 1.08" for bit in range(4)] + ["alter vtune dc = 0.0"] + \
        [f"alter vb{bit} dc = 0" for bit in range(4)] + ["alter vtune dc = 1.08"]
    assert not any("1.2" in line for line in sources)
    assert f".include {os.path.abspath('there/inductor2.lib')}" in text.splitlines()


def test_decks_at_nominal_supply_equal_the_tables_decks(build_folder):
    paths.use(paths.DEFAULT)
    netlist, model = crossings.netlist_path(), crossings.model_path()
    for entry in crossings.crossing_list(LIMITS)[:26]:
        assert crossings.startup_deck(entry, netlist, model) == tables.startup_deck(entry, netlist)
        assert crossings.band_deck(entry, netlist, model) == \
            tables.stepped_deck(entry, list(crossings.band_points(entry["vdd"])), netlist)


def test_build_folder_is_read_at_call_time(build_folder, tmp_path):
    paths.use(str(tmp_path))
    assert crossings.netlist_path() == os.path.join(str(tmp_path), "merged", "lcvco.spice")
    assert crossings.model_path() == os.path.join(str(tmp_path), "model", "inductor2.lib")
    text = crossings.startup_deck(LOW, crossings.netlist_path(), crossings.model_path())
    assert f".include {tmp_path}/model/inductor2.lib" in text.splitlines()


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


@pytest.mark.parametrize("row, figure, inside, outside", JUST_PAST)
def test_low_supply_crossing_just_past_each_limit_is_missed(row, figure, inside, outside):
    assert crossings.verdict(_result("a_1v08", vdd=1.08, **{figure: inside}), SPEC_LIMITS) == (True, "met")
    assert crossings.verdict(_result("a_1v08", vdd=1.08, **{figure: outside}), SPEC_LIMITS) == \
        (False, f"missed {row}")
    text = crossings.report([_result("a_1v08", vdd=1.08, **{figure: outside})], SPEC_LIMITS, "test")
    assert f"| missed {row} |" in text
    assert "past the" in text.split("Worst crossing of each row at VDD 1.08 V:")[1]
    assert "0 of 1 crossings meet every row (0 of 1 at VDD 1.08 V)" in text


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
    assert "| Crossing | List | MOS | Temp (C) | Cap | Res | VDD (V) | Start-up (ns) |" in text
    assert ("| ss_m40_capwcs_resbcs | slow and cold | mos_ss | -40 | cap_wcs | res_bcs | 1.2 | 10.0 | 900.0 | "
            "1.500 | 2.2500 | 2.8000 | missed band_low | 10 |") in text
    assert "0 of 1 crossings meet every row (0 of 1 at VDD 1.2 V)" in text


def test_report_row_at_low_supply():
    text = crossings.report([_result("ss_m40_capwcs_resbcs_1v08", vdd=1.08)], SPEC_LIMITS, "test")
    assert ("| ss_m40_capwcs_resbcs_1v08 | slow and cold, low supply | mos_ss | -40 | cap_wcs | res_bcs | 1.08 | "
            "10.0 | 900.0 | 1.500 | 2.0000 | 2.8000 | met | 10 |") in text


def _worst_lines(text, vdd):
    part = text.split(f"Worst crossing of each row at VDD {vdd} V:\n\n")[1]
    return part.split("\n\n")[0].splitlines()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_of_each_supply_in_either_order(order):
    # the 1.2 V crossings are worse than either 1.08 V one, so a list mixing supplies would pick them
    results = [_result("a", swing_mv=600.0, f_high_ghz=2.71), _result("b", swing_mv=650.0, f_high_ghz=2.72),
               _result("c_1v08", vdd=1.08, swing_mv=720.0, f_high_ghz=2.75),
               _result("d_1v08", vdd=1.08, swing_mv=700.0, f_high_ghz=2.76)][::order]
    text = crossings.report(results, SPEC_LIMITS, "test")
    nominal, low = _worst_lines(text, "1.2"), _worst_lines(text, "1.08")
    assert "- swing: 600.0 mV at a, 200.0 mV inside the min of 400 mV" in nominal
    assert "- band_high: 2.7100 GHz at a, 0.0100 GHz inside the min of 2.7 GHz" in nominal
    assert "- swing: 700.0 mV at d_1v08, 300.0 mV inside the min of 400 mV" in low
    assert "- band_high: 2.7500 GHz at c_1v08, 0.0500 GHz inside the min of 2.7 GHz" in low
    assert len(nominal) == len(low) == len(crossings.ROWS)
    first, second = ("1.2", "1.08")[::order]
    assert text.index(f"at VDD {first} V:") < text.index(f"at VDD {second} V:")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_past_the_limit_at_low_supply(order):
    results = [_result("c_1v08", vdd=1.08, i_core_ma=4.2), _result("d_1v08", vdd=1.08, i_core_ma=4.1)][::order]
    text = crossings.report(results, SPEC_LIMITS, "test")
    assert "- core_current: 4.200 mA at c_1v08, 0.200 mA past the max of 4 mA" in _worst_lines(text, "1.08")


def test_report_when_every_run_at_a_supply_failed():
    results = [_result("a"), _result("c_1v08", vdd=1.08, errors=["startup: ngspice exited with 1"])]
    text = crossings.report(results, SPEC_LIMITS, "test")
    assert _worst_lines(text, "1.08") == ["- none, every run at this supply failed"]
    assert "1 of 2 crossings meet every row (1 of 1 at VDD 1.2 V, 0 of 1 at VDD 1.08 V)" in text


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


def test_command_fails_on_bad_limits_without_running(tmp_path, capsys, build_folder):
    assert crossings.main(["--limits", _case("text_limit"), "--out", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "crossings.md")


def test_command_fails_without_the_build_folder_netlist(tmp_path, capsys, build_folder):
    build = tmp_path / "variant"
    assert crossings.main(["--build", str(build), "--limits", _case("good")]) == 1
    assert f"no {build}/merged/lcvco.spice" in capsys.readouterr().err
    assert not os.path.exists(build / "characterise")


def test_command_fails_without_the_build_folder_model(tmp_path, capsys, build_folder):
    build = tmp_path / "variant"
    (build / "merged").mkdir(parents=True)
    (build / "merged" / "lcvco.spice").write_text(".subckt lcvco\n.ends\n")
    assert crossings.main(["--build", str(build), "--limits", _case("good"), "--out", str(tmp_path / "out")]) == 1
    assert f"no {build}/model/inductor2.lib" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "out" / "crossings.md")
