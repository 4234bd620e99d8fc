import os
import re
import shutil

import pytest

from galena_tank import paths
from galena_tank.views import datasheet
from galena_tank.views.datasheet import DatasheetError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "datasheet")
LIMITS = os.path.join(ROOT, "signoff", "lcvco.limits.toml")


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(FIXTURE, folder)
    return folder


def _build(spec, pending=None, tmp_path=None):
    previous = os.getcwd()
    os.chdir(ROOT)
    try:
        return datasheet.build(str(spec.parent / "doc"), str(spec), LIMITS,
                               pending or os.path.join(ROOT, "tests", "cases", "datasheet", "pending"), runs=False)
    finally:
        os.chdir(previous)


def test_every_locked_row_is_in_the_table(spec):
    text, rows = _build(spec)
    _, limit_rows = datasheet.read_limits(LIMITS)
    assert [line["row"]["name"] for line in rows] == [row["name"] for row in limit_rows]
    for row in limit_rows:
        assert f"| {row['name']}" in text


def test_pending_row_is_printed_with_its_reason(spec):
    text, rows = _build(spec)
    noise = [line for line in rows if line["row"]["name"] == "phase_noise"][0]
    assert noise["pending"][0] == "plan:bench:pnoise"
    assert "pending (plan:bench:pnoise): not built yet" in text


def test_worst_corner_and_margin(spec):
    _, rows = _build(spec)
    found = {line["row"]["name"]: line for line in rows if "value" in line}
    assert found["core_current"]["where"] == "ff_hot"
    assert found["core_current"]["margin"] == pytest.approx((4 - found["core_current"]["value"]) / 4 * 100)
    assert found["swing"]["where"] == "ss_hot"


@pytest.mark.parametrize("figures", [[("a", 3.0, "mA"), ("b", 5.0, "mA")], [("b", 5.0, "mA"), ("a", 3.0, "mA")]])
def test_worst_picks_the_value_nearest_the_limit_in_either_order(figures):
    assert datasheet.worst({"name": "x", "max": 4}, figures)[:2] == (5.0, "b")
    assert datasheet.worst({"name": "x", "min": 4}, figures)[:2] == (3.0, "a")


@pytest.mark.parametrize("value, margin_sign", [(4.01, -1), (3.99, 1)])
def test_margin_just_past_the_limit(value, margin_sign):
    _, _, margin = datasheet.worst({"name": "x", "max": 4}, [("tt", value, "mA")])
    assert margin * margin_sign > 0


def test_missing_row_fails(spec):
    path = spec / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("swing,")))
    with pytest.raises(DatasheetError, match="no figure for row swing"):
        _build(spec)


def _first_value(text, value):
    return re.sub(r"^(core_current,tt,)[^,]*", lambda found: found.group(1) + value, text, count=1, flags=re.MULTILINE)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row,where,value,unit,netlist", "row,value,where,unit,netlist"), "first row"),
    (lambda text: text.replace(",mA,layout", ",many,mA,layout", 1), "expected 5 fields"),
    (lambda text: _first_value(text, "1.5x"), "not a number"),
    (lambda text: _first_value(text, "nan"), "not finite"),
])
def test_garbled_values_fail(spec, change, message):
    path = spec / "values.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(DatasheetError, match=message):
        _build(spec)


def test_missing_values_and_table_fail(spec):
    os.remove(spec / "table.md")
    with pytest.raises(DatasheetError, match="cannot read"):
        _build(spec)
    os.remove(spec / "values.csv")
    with pytest.raises(DatasheetError, match="cannot read"):
        _build(spec)


def test_row_missing_from_signoffs_table_fails(spec):
    path = spec / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "differential tank swing" not in line))
    with pytest.raises(DatasheetError, match="not in signoff's table"):
        _build(spec)


@pytest.mark.parametrize("value, shown", [(-119.8, "+9.8 dB"), (-109.5, "-0.5 dB")])
def test_margin_of_a_level_in_db(value, shown):
    row = {"name": "phase_noise", "max": -110, "unit": "dBc/Hz"}
    _, _, margin = datasheet.worst(row, [("tt", value, "dBc/Hz")])
    text = datasheet.spec_table([{"row": row, "about": "phase noise", "value": value, "where": "tt",
                                  "margin": margin, "status": "met"}])
    assert f"| {shown} |" in text


# the command and its build folder

@pytest.fixture
def variant(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    yield tmp_path / "variant"
    paths.use(paths.DEFAULT)


def test_missing_spec_folder_is_an_error_not_a_traceback(tmp_path, variant, capsys):
    assert datasheet.main(["--spec", str(tmp_path / "absent"), "--out", str(tmp_path / "doc")]) == 1
    assert capsys.readouterr().err.startswith(f"error: cannot read {tmp_path / 'absent' / 'values.csv'}")


def test_build_folder_names_every_input(tmp_path, variant, capsys):
    assert datasheet.main(["--build", str(variant)]) == 1
    assert f"{variant / 'signoff' / 'lcvco' / 'spec' / 'values.csv'}" in capsys.readouterr().err
    assert not (variant / "doc").exists()
    with pytest.raises(DatasheetError, match=re.escape(str(variant / "netlist" / "lcvco.spice"))):
        datasheet.ports()


def test_spec_folder_follows_the_build_folder(spec, variant):
    shutil.copytree(spec, variant / "signoff" / "lcvco" / "spec")
    (variant / "netlist").mkdir()
    (variant / "netlist" / "lcvco.spice").write_text(".subckt lcvco VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN\n.ends\n")
    paths.use(str(variant))
    text, rows = datasheet.build(str(variant / "doc"), None, LIMITS,
                                 os.path.join(ROOT, "tests", "cases", "datasheet", "pending"), runs=False)
    assert rows and "| core_current" in text
    assert datasheet.ports() == ["VDD", "VSS", "EN", "VTUNE", "B0", "B1", "B2", "B3", "OUTP", "OUTN"]
