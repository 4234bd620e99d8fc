import json
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from galena_tank import paths
from galena_tank.lcvco import cost
from galena_tank.osc import ngspice
from galena_tank.osc.ngspice import CharacteriseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "cost")
CORNER = {"name": "tt", "process": "tt", "cap": "typ", "res": "typ", "temp": 27, "vdd": 1.2}


@pytest.fixture(autouse=True)
def default_build():
    yield
    paths.use(paths.DEFAULT)


def _case(name):
    return os.path.join(CASES, name)


def _text(name):
    with open(_case(name)) as handle:
        return handle.read()


def _sine(frequency=2.4e9, stop=20e-9, step=10e-12, amplitude=0.4, phase=0.1):
    time = np.arange(0, stop + step / 2, step)
    return time, amplitude * np.sin(2 * np.pi * (frequency * time - phase))


# oscillation

def test_frequency_and_peak_of_a_clean_sine():
    result = cost.oscillation(*_sine(), 20e-9)
    assert result["frequency"] == pytest.approx(2.4e9, rel=1e-4)
    assert result["peak"] == pytest.approx(0.4, rel=1e-3)
    assert result["cycles"] == 47


@pytest.mark.parametrize("short, passes", [(0.5e-6, True), (2e-6, False)])
def test_run_that_stops_short(short, passes):
    time, differential = _sine()
    time = time * (1 - short)
    if passes:
        cost.oscillation(time, differential, 20e-9)
    else:
        with pytest.raises(CharacteriseError, match="the transient stopped"):
            cost.oscillation(time, differential, 20e-9)


def test_flat_line_is_no_oscillation():
    time, differential = _sine()
    with pytest.raises(CharacteriseError, match="no oscillation"):
        cost.oscillation(time, np.zeros_like(differential), 20e-9)


@pytest.mark.parametrize("frequency, passes", [(0.55e9, True), (0.5e9, False)])
def test_cycles_either_side_of_the_least(frequency, passes):
    # rising crossings at (k + 0.1) / f inside 20 ns: 11 of them at 0.55 GHz, 10 at 0.5 GHz
    time, differential = _sine(frequency)
    if passes:
        assert cost.oscillation(time, differential, 20e-9)["cycles"] == cost.MIN_CYCLES
    else:
        with pytest.raises(CharacteriseError, match=f"9 cycles after settling .* under {cost.MIN_CYCLES}"):
            cost.oscillation(time, differential, 20e-9)


@pytest.mark.parametrize("early, settled_after", [(0.49, 10e-9), (0.51, 0.0)])
def test_settling_either_side_of_half_the_final_peak(early, settled_after):
    time, differential = _sine()
    differential = np.where(time < 10e-9, early * differential, differential)
    settled = cost.oscillation(time, differential, 20e-9)["settled"]
    assert settled_after <= settled < settled_after + 1e-9


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_peak_is_the_larger_side_in_either_sign(offset):
    time, differential = _sine()
    assert cost.oscillation(time, differential + offset, 20e-9)["peak"] == pytest.approx(0.5, rel=1e-3)


# netlists

def test_counts_inside_the_cell_only():
    found = cost.counts(_case("counts.spice"), "cap_bank")
    assert found == {"transistors": 2, "devices": 4, "capacitors": 3}
    assert cost.counts(_case("counts.spice"), "pair_n") == {"transistors": 2, "devices": 2, "capacitors": 1}


def test_counts_of_a_missing_netlist_or_cell_fail():
    with pytest.raises(CharacteriseError, match="no netlist"):
        cost.counts(_case("absent.spice"), "cap_bank")
    with pytest.raises(CharacteriseError, match="has no subcircuit nocell"):
        cost.counts(_case("counts.spice"), "nocell")


def _bank_paths(ours="cap_bank.merged.spice", theirs="cap_bank.signoff.spice"):
    return {("cap_bank", "merged"): _case(ours), ("cap_bank", "signoff"): _case(theirs)}


def test_variants_swap_the_ties(tmp_path):
    found = cost.variants(_bank_paths(), str(tmp_path))
    assert sorted(kind for _, kind in found) == ["merged_no_wiring", "merged_tie_1e15", "signoff_tie_1e9"]
    texts = {kind: Path(path).read_text() for (_, kind), path in found.items()}
    assert "Rfloat0 a_10126_1110# 0 1e15\nRfloat1 a_10326_1110# 0 1e15\n" in texts["merged_tie_1e15"]
    assert "1e+09" not in texts["merged_tie_1e15"]
    assert "Rfloat0 n7 0 1e9\n" in texts["signoff_tie_1e9"]
    lines = texts["merged_no_wiring"].splitlines()
    assert not [line for line in lines if line.startswith(("C", "Rfloat"))]
    assert sum(line.startswith("X") for line in lines) == 4
    assert lines[-1] == ".ends cap_bank"


@pytest.mark.parametrize("ours, theirs", [("cap_bank.no_float.spice", "cap_bank.signoff.spice"),
                                          ("cap_bank.merged.spice", "cap_bank.no_float.spice")])
def test_variants_without_a_tie_fail(tmp_path, ours, theirs):
    with pytest.raises(CharacteriseError, match="no Rfloat line"):
        cost.variants(_bank_paths(ours, theirs), str(tmp_path))
    assert not os.listdir(tmp_path)


def test_variants_of_a_missing_netlist_fail(tmp_path):
    # the study counts every netlist first, which names a missing one in its own error
    with pytest.raises(FileNotFoundError):
        cost.variants(_bank_paths(theirs="absent.spice"), str(tmp_path))


def test_failed_extraction_fails(tmp_path, monkeypatch):
    commands = []

    def signoff(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 1, "", "signoff: no kit nokit\n")

    def merge(*arguments):
        raise AssertionError("our extraction must not run after signoff's failed")

    monkeypatch.setattr(cost.subprocess, "run", signoff)
    monkeypatch.setattr(cost.merged, "extract", merge)
    with pytest.raises(CharacteriseError, match="signoff extract failed:\nsignoff: no kit nokit"):
        cost.make_extractions("lcvco.toml", str(tmp_path), str(tmp_path), str(tmp_path / "merged"))
    assert commands[0][:3] == ["signoff", "extract", "lcvco.toml"]
    assert not (tmp_path / "merged").exists()


# benches

FOLDERS = {"schematic": "schematic", "signoff": "extracted", "merged": "merged"}


def test_cases_pair_each_netlist_with_the_schematic():
    paths = cost.netlist_paths(FOLDERS)
    paths[("cap_bank", "merged_no_wiring")] = "variant/cap_bank.merged_no_wiring.spice"
    found = cost.cases(paths)
    assert len(found) == 3 * 5 + 1
    assert found[("pair_n", "merged")][2] == ("merged/pair_n.spice", "schematic/pair_p.spice")
    assert found[("pair_p", "signoff")][2] == ("schematic/pair_n.spice", "extracted/pair_p.spice")
    assert found[("pairs", "signoff")][2] == ("extracted/pair_n.spice", "extracted/pair_p.spice")
    assert found[("cap_bank_0", "merged")][2] == ("merged/cap_bank.spice", 0)
    assert found[("cap_bank_15", "merged_no_wiring")] == (cost.BANK_STOP_S, cost.bank_deck,
                                                          ("variant/cap_bank.merged_no_wiring.spice", 15))
    assert ("cap_bank_0", "merged_no_wiring") not in found


@pytest.mark.parametrize("code", [1, 14])
def test_bank_codes_other_than_all_or_none_fail(code):
    with pytest.raises(CharacteriseError, match=f"code {code}"):
        cost.bank_deck(CORNER, "cap_bank.spice", code)


@pytest.mark.parametrize("code, level", [(0, "0"), (15, "1.2")])
def test_bank_deck_ties_the_code_pins(code, level):
    text = cost.bank_deck(CORNER, "cap_bank.spice", code)
    assert f"VCODE code 0 {level}\n" in text
    assert f".include {os.path.abspath('cap_bank.spice')}\n" in text
    assert "tran 1e-11 1e-08 0 1e-11\nrusage all\n" in text
    operating = cost.bank_deck(CORNER, "cap_bank.spice", code, transient=False)
    assert "\nop\n" in operating and "tran" not in operating


def test_pairs_deck():
    text = cost.pairs_deck(CORNER, "n.spice", "p.spice")
    assert f".include {os.path.abspath('n.spice')}\n.include {os.path.abspath('p.spice')}\n" in text
    assert "ITAIL tail 0 dc 0.0015\n" in text
    assert "tran 1e-11 2e-08 0 1e-11\n" in text
    assert f"Ikick outn outp pulse(0 {60e-6 * 0.85e-12 / 50e-12:.6g} 0 1p 1p 5e-11 1)" in text


# one measured case, with ngspice stood in for

def _stand_in(monkeypatch, cpu_tran, cpu_op, log="ngspice_tran.txt", wave=None):
    tran, op = iter(cpu_tran), iter(cpu_op)

    def run_timed(folder, text):
        os.makedirs(folder, exist_ok=True)
        if text == "op deck":
            return _text("ngspice_op.txt"), next(op)
        path = os.path.join(folder, "wave.txt")
        if wave is None:
            time, differential = _sine()
            rows = np.column_stack([time, 0.6 + differential / 2, 0.6 - differential / 2])
            np.savetxt(path, rows, fmt="%.9e", header="time v(outp) v(outn)", comments="")
        elif wave != "none":
            with open(path, "w") as handle:
                handle.write(_text(wave))
        return _text(log), next(tran)

    monkeypatch.setattr(ngspice, "run_timed", run_timed)


def _measure(tmp_path, repeats=3):
    return cost._measure(str(tmp_path), "pairs", "merged", 20e-9, "tran deck", "op deck", repeats)


@pytest.mark.parametrize("cpu_tran, cpu_op", [((3.0, 2.0, 2.5), (0.4, 0.3, 0.5)), ((2.0, 2.5, 3.0), (0.5, 0.4, 0.3))])
def test_least_cpu_of_the_repeats_in_either_order(tmp_path, monkeypatch, cpu_tran, cpu_op):
    _stand_in(monkeypatch, cpu_tran, cpu_op)
    entry = _measure(tmp_path)
    assert entry["cpu_per_ns"] == pytest.approx((2.0 - 0.3) / 20)
    assert entry["cpu_tran"] == list(cpu_tran) and entry["cpu_op"] == list(cpu_op)
    assert entry["fill_in"] == 36 and entry["ngspice"] == "45"
    assert entry["frequency"] == pytest.approx(2.4e9, rel=1e-4)
    assert entry["stop_ns"] == pytest.approx(20)


@pytest.mark.parametrize("log, wave, message", [
    ("ngspice_no_fill.txt", None, "no fill-in count"),
    ("ngspice_error.txt", None, "ngspice: Error: no such subcircuit"),
    ("ngspice_no_version.txt", None, "version"),
    ("ngspice_tran.txt", "wave_garbled.txt", "line 3 cannot be read"),
    ("ngspice_tran.txt", "wave_one_side.txt", "expected time v\\(outp\\) v\\(outn\\)"),
    ("ngspice_tran.txt", "none", "no ngspice output"),
])
def test_bad_run_fails(tmp_path, monkeypatch, log, wave, message):
    _stand_in(monkeypatch, (1.0,), (0.1,), log, wave)
    with pytest.raises(CharacteriseError, match=message):
        _measure(tmp_path, repeats=1)


# reports

def _entry(per_ns, cpu_tran=(2.0, 1.5), cpu_op=(0.2, 0.1)):
    return {"cpu_per_ns": per_ns, "cpu_tran": list(cpu_tran), "cpu_op": list(cpu_op), "fill_in": 36,
            "frequency": 2.4e9, "peak": 0.41, "ngspice": "45"}


def _results(cpu_tran=(2.0, 1.5)):
    return {("pairs", "schematic"): _entry(0.05), ("pairs", "merged"): _entry(0.1, cpu_tran),
            ("cap_bank_15", "schematic"): _entry(0.02), ("cap_bank_15", "merged"): _entry(0.08)}


@pytest.mark.parametrize("cpu_tran", [(2.0, 1.5), (1.5, 2.0)])
def test_report_rows(cpu_tran):
    counted = {("cap_bank", "merged"): {"transistors": 2, "devices": 4, "capacitors": 3}}
    method, cost_text, counts_text = cost.report(_results(cpu_tran), counted, 2)
    assert method.startswith("ngspice 45, one thread a run") and "least of 2 repeats" in method
    lines = cost_text.splitlines()
    assert lines[0] == "case,netlist,cpu_s_per_ns,vs_schematic,cpu_tran_s,cpu_op_s,fill_in,f_GHz,peak_V"
    assert [line.split(",")[:2] for line in lines[1:]] == [["cap_bank_15", "schematic"], ["cap_bank_15", "merged"],
                                                          ["pairs", "schematic"], ["pairs", "merged"]]
    assert lines[4] == "pairs,merged,0.1,2,1.500,0.100,36,2.4000,0.410"
    assert counts_text == "cell,netlist,transistors,devices,capacitors\ncap_bank,merged,2,4,3\n"


# the command

@pytest.mark.parametrize("option", ["--repeats", "--jobs"])
def test_count_under_one_is_refused(option):
    with pytest.raises(SystemExit) as raised:
        cost.main([option, "0"])
    assert raised.value.code == 2


def test_one_repeat_writes_the_report(tmp_path, monkeypatch, capsys):
    calls = []

    def study(paths, limits, out, jobs, repeats):
        calls.append((jobs, repeats))
        return _results(), {("cap_bank", "merged"): {"transistors": 2, "devices": 4, "capacitors": 3}}

    monkeypatch.setattr(cost, "make_extractions", lambda *arguments, **options: None)
    monkeypatch.setattr(cost, "study", study)
    assert cost.main(["--out", str(tmp_path), "--repeats", "1", "--jobs", "1"]) == 0
    assert calls == [(1, 1)]
    assert (tmp_path / "cost.csv").read_text().startswith("case,netlist,")
    assert (tmp_path / "counts.csv").read_text().endswith("cap_bank,merged,2,4,3\n")
    saved = json.loads((tmp_path / "results.json").read_text())
    assert "least of 1 repeats" in saved["method"] and "pairs/merged" in saved["cost"]
    assert "least of 1 repeats" in capsys.readouterr().out


def test_failed_extraction_is_an_error_not_a_traceback(tmp_path, monkeypatch, capsys):
    def make_extractions(*arguments, **options):
        raise CharacteriseError("signoff extract failed:\nsignoff: no kit nokit")

    monkeypatch.setattr(cost, "make_extractions", make_extractions)
    assert cost.main(["--out", str(tmp_path / "cost")]) == 1
    assert capsys.readouterr().err.startswith("error: signoff extract failed")
    assert not (tmp_path / "cost").exists()


def test_outputs_follow_the_build_folder(tmp_path, monkeypatch):
    seen = {}

    def make_extractions(config, gds, schematic, merged_folder, **options):
        seen.update(gds=gds, schematic=schematic, merged=merged_folder, **options)

    def study(paths, limits, out, jobs, repeats):
        seen.update(out=out, cap_bank=paths[("cap_bank", "signoff")])
        return _results(), {}

    monkeypatch.setattr(cost, "make_extractions", make_extractions)
    monkeypatch.setattr(cost, "study", study)
    variant = tmp_path / "variant"
    assert cost.main(["--build", str(variant)]) == 0
    assert seen["out"] == str(variant / "characterise" / "cost")
    assert seen["gds"] == str(variant / "gds") and seen["merged"] == str(variant / "merged")
    assert seen["cap_bank"] == str(variant / "extracted" / "cap_bank.spice")
    assert (variant / "characterise" / "cost" / "cost.csv").exists()
