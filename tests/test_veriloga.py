import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from galena_tank.osc import ngspice, startup, tables, veriloga
from galena_tank.osc.startup import BenchError
from galena_tank.osc.veriloga import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "veriloga")
LIMITS = os.path.join(ROOT, "signoff", "lcvco.limits.toml")
REORDERED = os.path.join(CASES, "reordered.limits.toml")

ORDER = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
FACTORS = {"tt": 1.0, "ss_hot": 0.94, "ss_cold": 0.96, "ff_hot": 1.04, "ff_cold": 1.06, "sf": 0.98, "fs": 1.02}
SWINGS_MV = {"tt": 800.0, "ss_hot": 700.0, "ss_cold": 740.0, "ff_hot": 880.0, "ff_cold": 900.0, "sf": 780.0,
             "fs": 820.0}
FINE_CODE = 5


def _grid(code):
    # one code on a finer grid, packed towards VTUNE = 0 where the curve is steepest
    if code == FINE_CODE:
        return [round(1.2 * (step / 29) ** 2, 5) for step in range(30)]
    return [round(0.1 * step, 5) for step in range(13)]


def _frequency(corner, code, vtune):
    return FACTORS[corner] * (2.75e9 - code * 40e6 + 120e6 * math.sqrt(vtune / 1.2))


def write_tables(folder):
    os.makedirs(folder, exist_ok=True)
    for corner in ORDER:
        table = {code: (_grid(code), [_frequency(corner, code, vtune) for vtune in _grid(code)])
                 for code in range(16)}
        tables.write_table(tables.table_path(folder, corner), corner, table, "tests/test_veriloga.py")
    tables.write_swings(os.path.join(folder, "swing.csv"), SWINGS_MV, "tests/test_veriloga.py")
    return folder


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return write_tables(str(tmp_path_factory.mktemp("tables")))


@pytest.fixture(scope="module")
def model(folder, tmp_path_factory):
    out = tmp_path_factory.mktemp("va")
    va, osdi = str(out / "lcvco.va"), str(out / "lcvco.osdi")
    veriloga.build(folder, LIMITS, va, osdi)
    with open(va) as handle:
        return {"va": va, "osdi": osdi, "text": handle.read(), "runs": out}


@pytest.fixture(scope="module")
def read(folder):
    return tables.read_all(folder, ORDER)[0]


def _copy(folder, tmp_path):
    return shutil.copytree(folder, tmp_path / "tables")


# model text

def test_ports_in_order(model):
    assert "module lcvco(VDD, VSS, EN, VTUNE, B0, B1, B2, B3, OUTP, OUTN);" in model["text"]


def test_corner_mapping_in_file_and_module():
    assert veriloga.corner_order(LIMITS) == ORDER
    assert veriloga.corner_index(LIMITS, "ff_cold") == 4
    with pytest.raises(ModelError, match="nokit"):
        veriloga.corner_index(LIMITS, "nokit")


def test_corner_comment_and_range(model):
    assert "// corner: 0 tt, 1 ss_hot, 2 ss_cold, 3 ff_hot, 4 ff_cold, 5 sf, 6 fs" in model["text"]
    assert "parameter integer corner = 0 from [0:6];" in model["text"]


def test_one_branch_per_corner_and_code(model):
    text = model["text"]
    for index in range(7):
        assert len(re.findall(rf"\(corner == {index}\)", text)) == 1
    for code in range(16):
        assert len(re.findall(rf"\(code == {code}\) begin", text)) == 7


def test_every_table_value_is_written_whole(model, read):
    written = set(re.findall(r"frequency = ([0-9.e+-]+)", model["text"]))
    for corner in ORDER:
        for code in range(16):
            for value in read[corner][code][1]:
                assert repr(value) in written


def test_corner_order_follows_the_limits_file(folder, tmp_path):
    order = veriloga.corner_order(REORDERED)
    assert order == ["ff_cold", "fs", "tt", "ss_cold", "ff_hot", "sf", "ss_hot"]
    va = tmp_path / "lcvco.va"
    veriloga.build(folder, REORDERED, str(va))
    text = va.read_text()
    assert "// corner: 0 ff_cold, 1 fs, 2 tt, 3 ss_cold, 4 ff_hot, 5 sf, 6 ss_hot" in text
    first = text.index("(corner == 0)")
    assert re.search(r"swing = ([0-9.]+);", text[first:]).group(1) == repr(SWINGS_MV["ff_cold"] / 1000)


# bad inputs

def _cli(tables_folder, out, limits=LIMITS, osdi=None, path=None):
    command = [sys.executable, "-m", "galena_tank.osc.veriloga", "--tables", str(tables_folder),
               "--limits", str(limits), "--out", str(out)]
    if osdi:
        command += ["--osdi", str(osdi)]
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = str(path)
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def test_missing_corner_table_writes_nothing(folder, tmp_path):
    broken = _copy(folder, tmp_path)
    os.remove(broken / "sf.csv")
    result = _cli(broken, tmp_path / "va" / "lcvco.va")
    assert result.returncode == 1
    assert "sf.csv" in result.stderr
    assert not (tmp_path / "va").exists()


def test_garbled_table_writes_nothing(folder, tmp_path):
    broken = _copy(folder, tmp_path)
    shutil.copy(os.path.join(CASES, "garbled.csv"), broken / "ss_cold.csv")
    with pytest.raises(ModelError, match=r"ss_cold.csv:4: not a number"):
        veriloga.build(str(broken), LIMITS, str(tmp_path / "lcvco.va"))
    assert not (tmp_path / "lcvco.va").exists()


@pytest.mark.parametrize("case, message", [("swing_without_fs.csv", "no swing for corner fs"),
                                           ("swing_garbled.csv", "swing.csv:4: expected 'corner,swing_mv'")])
def test_missing_or_garbled_swing_writes_nothing(folder, tmp_path, case, message):
    broken = _copy(folder, tmp_path)
    shutil.copy(os.path.join(CASES, case), broken / "swing.csv")
    result = _cli(broken, tmp_path / "lcvco.va", osdi=tmp_path / "lcvco.osdi")
    assert result.returncode == 1
    assert message in result.stderr
    assert os.listdir(tmp_path) == ["tables"]


def test_missing_limits_file_fails(folder, tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        veriloga.build(folder, str(tmp_path / "none.limits.toml"), str(tmp_path / "lcvco.va"))
    assert not (tmp_path / "lcvco.va").exists()


def test_corners_at_two_supplies_fail(folder, tmp_path):
    limits = tmp_path / "two.limits.toml"
    with open(REORDERED) as handle:
        limits.write_text(handle.read().replace("vdd = 1.2", "vdd = 1.32", 1))
    with pytest.raises(ModelError, match="more than one supply"):
        veriloga.build(folder, str(limits), str(tmp_path / "lcvco.va"))
    assert not (tmp_path / "lcvco.va").exists()


# compiler

def test_cli_writes_and_compiles(folder, tmp_path):
    result = _cli(folder, tmp_path / "va" / "lcvco.va", osdi=tmp_path / "va" / "lcvco.osdi")
    assert result.returncode == 0, result.stderr
    assert "0 tt, 1 ss_hot" in result.stdout
    assert sorted(os.listdir(tmp_path / "va")) == ["lcvco.osdi", "lcvco.va"]


def test_missing_openvaf_fails_clearly(folder, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = _cli(folder, tmp_path / "lcvco.va", osdi=tmp_path / "lcvco.osdi", path=empty)
    assert result.returncode == 1
    assert "OpenVAF" in result.stderr
    assert not (tmp_path / "lcvco.va").exists()
    assert not (tmp_path / "lcvco.osdi").exists()


def test_failing_compiler_fails_and_leaves_no_osdi(folder, tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "openvaf"
    fake.write_text(f"#!/bin/sh\necho \"$@\" > {tmp_path}/arguments\necho 'error: could not compile' >&2\nexit 65\n")
    fake.chmod(0o755)
    (tmp_path / "lcvco.osdi").write_text("stale")
    result = _cli(folder, tmp_path / "lcvco.va", osdi=tmp_path / "lcvco.osdi", path=bin_folder)
    assert result.returncode == 1
    assert "OpenVAF failed" in result.stderr and "could not compile" in result.stderr
    assert not (tmp_path / "lcvco.osdi").exists()
    assert "--target_cpu generic" in (tmp_path / "arguments").read_text()


def test_openvaf_error_is_reported(tmp_path):
    va = tmp_path / "broken.va"
    va.write_text('`include "disciplines.vams"\nmodule broken(a);\n    inout a;\n    electrical a;\n'
                  "    parameter real r = 1;\n    analog I(a) <+ ;\nendmodule\n")
    with pytest.raises(ModelError, match="unexpected token"):
        veriloga.compile_model(str(va), str(tmp_path / "broken.osdi"))
    assert not (tmp_path / "broken.osdi").exists()


# ngspice

POINTS = [
    ("tt", 0, 0.0),
    ("tt", 15, 1.2),
    ("tt", 1, 0.3),
    ("tt", 8, 0.35),
    ("ss_hot", FINE_CODE, 0.05),
    ("ss_cold", FINE_CODE, 0.0013),
    ("ff_hot", 2, 0.97),
    ("ff_cold", 10, 0.63),
    ("sf", 3, 0.333),
    ("fs", 12, 1.15),
]


@pytest.mark.parametrize("corner, code, vtune", POINTS)
def test_frequency_follows_the_table(model, read, corner, code, vtune):
    folder = model["runs"] / f"f_{corner}_{code}_{vtune}"
    measured = veriloga.osdi_frequency(model["osdi"], str(folder), ORDER.index(corner), code, vtune)
    assert measured == pytest.approx(tables.interpolate(read[corner], code, vtune), rel=1e-3)


@pytest.mark.parametrize("vtune, end", [(-0.1, 0.0), (1.3, 1.2)])
def test_vtune_is_held_at_the_table_ends(model, read, vtune, end):
    folder = model["runs"] / f"clamp_{vtune}"
    measured = veriloga.osdi_frequency(model["osdi"], str(folder), 0, 6, vtune)
    assert measured == pytest.approx(tables.interpolate(read["tt"], 6, end), rel=1e-3)


def test_every_corner_index_reads_its_own_table(model, read):
    measured = {}
    for index, corner in enumerate(ORDER):
        folder = model["runs"] / f"corner_{index}"
        measured[corner] = veriloga.osdi_frequency(model["osdi"], str(folder), index, 7, 0.6)
    for corner, value in measured.items():
        expected = {name: tables.interpolate(read[name], 7, 0.6) for name in ORDER}
        nearest = min(expected, key=lambda name: abs(expected[name] - value))
        assert nearest == corner
        assert value == pytest.approx(expected[corner], rel=1e-3)
    values = sorted(measured.values())
    assert all(high / low > 1.01 for low, high in zip(values, values[1:]))


@pytest.mark.parametrize("index", [-1, 7])
def test_corner_out_of_range_is_refused(model, index):
    with pytest.raises(ModelError, match="out of bounds"):
        veriloga.osdi_frequency(model["osdi"], str(model["runs"] / f"corner_{index}"), index, 3, 0.6)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_differential_peak_is_the_swing(model, corner):
    time, difference = veriloga.osdi_waveform(model["osdi"], str(model["runs"] / f"swing_{corner}"),
                                              ORDER.index(corner), 15, 0.0)
    assert np.max(difference) == pytest.approx(SWINGS_MV[corner] / 1000, rel=0.01)
    assert -np.min(difference) == pytest.approx(SWINGS_MV[corner] / 1000, rel=0.01)


def test_outputs_sit_at_mid_supply(model):
    folder = model["runs"] / "mid"
    veriloga.osdi_waveform(model["osdi"], str(folder), 0, 4, 0.6, vdd=1.32)
    data = startup.read_waveform(str(folder / veriloga.WAVEFORM), columns=3)
    assert np.mean(data[:, 1] + data[:, 2]) / 2 == pytest.approx(0.66, abs=1e-6)


def test_enable_low_gives_no_oscillation(model):
    time, difference = veriloga.osdi_waveform(model["osdi"], str(model["runs"] / "disabled"), 0, 4, 0.6,
                                              enabled=False)
    assert np.max(np.abs(difference)) < 1e-6
    with pytest.raises(BenchError, match="whole cycles"):
        startup.frequency(time, difference, veriloga.LEAST_CYCLES)


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(ModelError, match="no compiled model"):
        veriloga.osdi_frequency(str(tmp_path / "none.osdi"), str(tmp_path / "run"), 0, 0, 0.6)


def test_phase_holds_over_a_long_run(model, read):
    # 290 ns of cycles before the window, so phase drift shows as crossings off the ideal grid
    folder = str(model["runs"] / "long")
    text = veriloga.deck(model["osdi"], 0, 9, 0.45).replace("tran 5.0p 11.0n 1.0n 5.0p", "tran 5p 300n 290n 5p")
    assert "300n" in text
    log, _ = ngspice.run_timed(folder, text)
    ngspice.check_log(log)
    data = startup.read_waveform(os.path.join(folder, veriloga.WAVEFORM), columns=3)
    rising = startup.crossings(data[:, 0], data[:, 1] - data[:, 2], rising_only=True)
    expected = tables.interpolate(read["tt"], 9, 0.45)
    cycles = rising * expected
    assert np.max(np.abs(cycles - np.round(cycles))) < 1e-3
    assert len(rising) > 20
