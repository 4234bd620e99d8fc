import math
import os

import numpy as np
import pytest

from galena_tank.lcvco import ramp_study
from galena_tank.lcvco.ramp_study import Outcome, StudyError
from galena_tank.osc import ngspice, startup, tables

VDD = 1.2
LIMITS = "signoff/lcvco.limits.toml"
LONG = tables.Ramp(hold=4.0, ramp=30.0, tail=4.0)
SHORT = tables.Ramp(hold=3.0, ramp=10.0, tail=3.0)


def outcome(corner, lengths, share, refusal="", reference=0.0):
    if refusal:
        return Outcome(corner, lengths, 10.0, refusal=refusal)
    return Outcome(corner, lengths, 10.0, {(15, 0.65): share, (0, 0.0): share / 2},
                   settled={(15, 0.65): share / 4, (0, 0.0): -share}, against_reference=((15, 0.5), reference))


def flat(frequency=2.2e9, points=(0.0, 0.6, VDD), tilt=0.0):
    return {code: (list(points), [frequency * (1 + tilt * vtune) for vtune in points]) for code in range(tables.CODES)}


def both(lengths, tt, ff_cold):
    return [outcome("tt", lengths, tt), outcome("ff_cold", lengths, ff_cold)]


# worst

@pytest.mark.parametrize("found", [
    {(0, 0.35): -0.0009, (7, 0.65): 0.0005},
    {(7, 0.65): 0.0005, (0, 0.35): -0.0009},
])
def test_worst_is_the_greatest_magnitude_in_either_order(found):
    assert ramp_study.worst(found) == ((0, 0.35), -0.0009)


@pytest.mark.parametrize("found", [{(0, 0.35): 0.0003, (7, 0.65): -0.0002}, {(7, 0.65): -0.0002, (0, 0.35): 0.0003}])
def test_worst_takes_a_positive_over_a_smaller_negative(found):
    assert ramp_study.worst(found)[1] == 0.0003


@pytest.mark.parametrize("found, message", [({}, "no differences"), ({(0, 0.35): math.nan}, "nan"),
                                            ({(0, 0.35): 0.0001, (7, 0.65): math.inf}, "inf")])
def test_worst_refuses_missing_and_garbled_differences(found, message):
    with pytest.raises(StudyError, match=message):
        ramp_study.worst(found)


# judging and picking

@pytest.mark.parametrize("share, expected", [(0.00099, True), (-0.00099, True), (0.00101, False), (-0.00101, False)])
def test_a_length_just_past_the_limit_is_refused(share, expected):
    assert ramp_study.passes(outcome("tt", SHORT, share)) is expected


def test_only_the_bench_reading_is_judged():
    assert ramp_study.passes(outcome("tt", SHORT, 0.0005, reference=0.002))


def test_a_refused_table_never_passes():
    assert not ramp_study.passes(outcome("tt", SHORT, 0.0, refusal="3 whole cycles between 2 and 4 ns, 4 needed"))


def test_an_outcome_with_neither_table_nor_refusal_fails():
    with pytest.raises(StudyError, match="no differences"):
        ramp_study.passes(Outcome("tt", SHORT, 10.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_takes_the_shortest_passing_lengths_in_either_order(reverse):
    middle = tables.Ramp(hold=4.0, ramp=15.0, tail=4.0)
    outcomes = both(LONG, 0.0009, 0.0008) + both(middle, 0.0007, -0.0009) + both(SHORT, 0.0009, -0.00101)
    if reverse:
        outcomes.reverse()
    assert ramp_study.pick(outcomes) == middle


def test_pick_breaks_a_tie_in_run_length_by_the_shorter_ramp():
    longer_ramp = tables.Ramp(hold=2.5, ramp=15.0, tail=2.5)
    shorter_ramp = tables.Ramp(hold=5.0, ramp=10.0, tail=5.0)
    assert ramp_study.code_ns(longer_ramp) == ramp_study.code_ns(shorter_ramp)
    first, second = both(longer_ramp, 0, 0), both(shorter_ramp, 0, 0)
    assert ramp_study.pick(first + second) == shorter_ramp
    assert ramp_study.pick(second + first) == shorter_ramp


def test_pick_needs_every_corner_to_pass():
    outcomes = both(LONG, 0.0009, 0.0009) + both(SHORT, 0.0002, 0.0011)
    assert ramp_study.pick(outcomes) == LONG


def test_pick_with_a_corner_missing_fails():
    with pytest.raises(StudyError, match="no outcome at ff_cold"):
        ramp_study.pick(both(LONG, 0.0, 0.0) + [outcome("tt", SHORT, 0.0)])


def test_pick_with_nothing_passing_fails():
    with pytest.raises(StudyError, match="no ramp and hold"):
        refused = [outcome("tt", SHORT, 0.0, "no cycles"), outcome("ff_cold", SHORT, 0.0)]
        ramp_study.pick(both(LONG, 0.0011, 0.0) + refused)
    with pytest.raises(StudyError, match="no outcomes"):
        ramp_study.pick([])


# the longest run's table

def test_against_reads_both_grids():
    reference = flat(points=(0.0, 0.6, VDD))
    table = flat(points=(0.0, 0.3, VDD))
    table[9][1][1] *= 1.0008
    point, share = ramp_study.against(table, reference)
    assert point == (9, 0.3) and share == pytest.approx(0.0008)
    assert ramp_study.against(reference, reference)[1] == 0


def test_against_a_table_without_a_code_fails():
    table = flat()
    del table[4]
    with pytest.raises(StudyError, match="code 4"):
        ramp_study.against(table, flat())


@pytest.mark.parametrize("reverse", [False, True])
def test_compare_with_reference_uses_the_longest_run_at_each_corner(reverse):
    outcomes = [Outcome("tt", LONG, 1.0, table=flat()), Outcome("tt", SHORT, 1.0, table=flat(tilt=0.001)),
                Outcome("ff_cold", LONG, 1.0, table=flat(tilt=0.001)), Outcome("ff_cold", SHORT, 1.0, table=flat())]
    if reverse:
        outcomes.reverse()
    assert ramp_study.compare_with_reference(outcomes) == LONG
    found = {(outcome.corner, outcome.lengths): outcome.against_reference for outcome in outcomes}
    assert found[("tt", LONG)][1] == 0 and found[("ff_cold", LONG)][1] == 0
    assert found[("tt", SHORT)][1] == pytest.approx(0.0012)
    assert found[("ff_cold", SHORT)][1] == pytest.approx(1 / 1.0012 - 1)


def test_compare_without_the_longest_table_fails():
    outcomes = [Outcome("tt", LONG, 1.0, refusal="no cycles"), Outcome("tt", SHORT, 1.0, table=flat())]
    with pytest.raises(StudyError, match="no table at tt from the longest run"):
        ramp_study.compare_with_reference(outcomes)
    with pytest.raises(StudyError, match="no table at ff_cold"):
        ramp_study.compare_with_reference([Outcome("tt", LONG, 1.0, table=flat()),
                                           Outcome("ff_cold", SHORT, 1.0, table=flat())])


# points and differences

def test_fixed_points_are_the_check_points_and_the_ends():
    points = ramp_study.fixed_points(VDD)
    assert points[:len(tables.CHECK_POINTS)] == tables.CHECK_POINTS
    ends = [point for point in points if ramp_study.is_end(point, VDD)]
    assert ends == [(0, 0.0), (0, VDD), (7, 0.0), (7, VDD), (15, 0.0), (15, VDD)]
    assert len(points) == len(tables.CHECK_POINTS) + 6


def test_differences_read_the_table_between_its_points():
    table = {code: ([0.0, VDD], [2.0e9, 2.4e9]) for code in range(tables.CODES)}
    found = ramp_study.differences(table, {(7, 0.6): 2.2e9 * 1.001, (7, VDD): 2.4e9})
    assert found[(7, 0.6)] == pytest.approx(1 / 1.001 - 1)
    assert found[(7, VDD)] == 0


@pytest.mark.parametrize("frequency", [0.0, -2.2e9, math.nan])
def test_differences_refuse_a_garbled_fixed_point(frequency):
    table = {code: ([0.0, VDD], [2.0e9, 2.4e9]) for code in range(tables.CODES)}
    with pytest.raises(StudyError, match="fixed point"):
        ramp_study.differences(table, {(7, 0.6): frequency})


def test_study_lengths_hold_both_ends():
    lengths = ramp_study.study_lengths((20.0, 10.0), (4.0, 2.0))
    assert [(each.ramp, each.hold, each.tail, each.tail_settle) for each in lengths] == [
        (20.0, 4.0, 4.0, 1.0), (20.0, 2.0, 2.0, 0.5), (10.0, 4.0, 4.0, 1.0), (10.0, 2.0, 2.0, 0.5)]
    assert ramp_study.code_ns(lengths[-1]) == pytest.approx(tables.SETTLE_NS + 14.0)


def test_the_longest_study_run_is_the_build_default():
    assert ramp_study.study_lengths((tables.RAMP_NS,), (tables.HOLD_NS,)) == [tables.Ramp()]


# runs, with ngspice replaced by a tank that follows VTUNE

def _curve(vtune):
    return 2.3e9 + 0.06e9 * np.tanh((np.asarray(vtune) - 0.5) / 0.15)


def _wave(vtune_of_time, stop):
    step = 10e-12
    time = np.arange(0, stop + step / 2, step)
    frequency = _curve(vtune_of_time(time))
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    return np.column_stack([time, 0.8 * np.sin(2 * math.pi * phase + 0.3)])


def _fake_run(lengths, write=True):
    start, end, stop = (value * 1e-9 for value in lengths.times())
    wave = _wave(lambda time: np.clip((time - start) / (end - start), 0, 1) * VDD, stop)

    def run_timed(folder, text):
        os.makedirs(folder, exist_ok=True)
        if write:
            for code in range(tables.CODES):
                np.savetxt(os.path.join(folder, f"wave_{code}.txt"), wave)
        return "", 12.5
    return run_timed


def _fake_points(points, stop_ns):
    def run_timed(folder, text):
        assert text.count(f"tran 10p {stop_ns:g}n 0 10p") == len(points)
        os.makedirs(folder, exist_ok=True)
        for index, (_, vtune) in enumerate(points):
            wave = _wave(lambda time: np.full_like(time, vtune), stop_ns * 1e-9)
            np.savetxt(os.path.join(folder, f"point_{index}.txt"), wave)
        return "", 3.0
    return run_timed


def _corner():
    return ngspice.corners(LIMITS)["tt"]


def test_ramp_outcome_meets_points_on_the_curve(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run_timed", _fake_run(LONG))
    fixed = {(7, 0.65): float(_curve(0.65)), (7, 0.0): float(_curve(0.0)), (7, VDD): float(_curve(VDD))}
    found = ramp_study.ramp_outcome(str(tmp_path), _corner(), LONG, fixed, fixed)
    assert found.refusal == "" and found.seconds == 12.5
    assert abs(ramp_study.worst(found.differences)[1]) < 5e-4
    assert found.settled == found.differences
    assert (tmp_path / "table.csv").exists()


def test_ramp_outcome_refuses_holds_too_short_to_read(monkeypatch, tmp_path):
    lengths = tables.Ramp(hold=1.0, ramp=30.0, tail=4.0)
    monkeypatch.setattr(ngspice, "run_timed", _fake_run(lengths))
    found = ramp_study.ramp_outcome(str(tmp_path), _corner(), lengths, {(7, 0.65): 2.3e9}, {(7, 0.65): 2.3e9})
    assert "whole cycles" in found.refusal and found.differences == {}
    assert not ramp_study.passes(found)


def test_ramp_outcome_without_waves_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run_timed", _fake_run(LONG, write=False))
    with pytest.raises(startup.BenchError, match="cannot read"):
        ramp_study.ramp_outcome(str(tmp_path), _corner(), LONG, {(7, 0.65): 2.3e9}, {(7, 0.65): 2.3e9})


def test_ramp_outcome_with_a_garbled_wave_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run_timed", _fake_run(LONG))
    original = ngspice.run_timed

    def garble(folder, text):
        result = original(folder, text)
        with open(os.path.join(folder, "wave_3.txt"), "a") as handle:
            handle.write("4.1e-08 nan?\n")
        return result
    monkeypatch.setattr(ngspice, "run_timed", garble)
    with pytest.raises(startup.BenchError, match="wave_3.txt"):
        ramp_study.ramp_outcome(str(tmp_path), _corner(), LONG, {(7, 0.65): 2.3e9}, {(7, 0.65): 2.3e9})


def test_settled_points_read_the_late_cycles(monkeypatch, tmp_path):
    points = [(7, 0.0), (7, 0.65)]
    monkeypatch.setattr(ngspice, "run_timed", _fake_points(points, ramp_study.SETTLED_STOP_NS))
    found, seconds = ramp_study.run_settled(str(tmp_path), _corner(), points)
    assert seconds == 3.0
    for point in points:
        assert found[point] == pytest.approx(float(_curve(point[1])), rel=1e-4)


def test_settled_points_cut_short_fail(monkeypatch, tmp_path):
    points = [(7, 0.65)]
    run = _fake_points(points, ramp_study.SETTLED_STOP_NS)

    def short(folder, text):
        result = run(folder, text)
        path = os.path.join(folder, "point_0.txt")
        rows = np.loadtxt(path)
        np.savetxt(path, rows[rows[:, 0] < 15e-9])
        return result
    monkeypatch.setattr(ngspice, "run_timed", short)
    with pytest.raises(StudyError, match="before 20 ns"):
        ramp_study.run_settled(str(tmp_path), _corner(), points)


def test_settled_deck_runs_every_point_on():
    text = ramp_study.settled_deck(_corner(), [(7, 0.65), (15, VDD)])
    assert text.count(f"tran 10p {ramp_study.SETTLED_STOP_NS:g}n 0 10p") == 2
    assert f"{tables.STEP_STOP_NS}n" not in text


def test_settled_deck_without_the_bench_transient_fails(monkeypatch):
    monkeypatch.setattr(tables, "STEP_STOP_NS", 9.0)
    original = tables.stepped_deck
    monkeypatch.setattr(tables, "stepped_deck", lambda *args: original(*args).replace("tran 10p 9.0n", "tran 5p 9.0n"))
    with pytest.raises(StudyError, match="0 transients"):
        ramp_study.settled_deck(_corner(), [(7, 0.65)])


# report and command line

def _readings():
    fixed = {(15, 0.65): 2.08e9, (0, 0.0): 2.6e9}
    settled = {(15, 0.65): 2.07e9, (0, 0.0): 2.5e9}
    return {corner: {"fixed": fixed, "settled": settled} for corner in ramp_study.CORNERS}


def test_report_lists_refusals_and_the_pick():
    outcomes = both(LONG, 0.0009, -0.0004) + [outcome("tt", SHORT, 0.0, "3 whole cycles between 2 and 4 ns, 4 needed"),
                                              outcome("ff_cold", SHORT, 0.0002)]
    readings = _readings()
    text, chosen = ramp_study.report(outcomes, readings, VDD, "test", 100.0, 50.0)
    assert chosen == LONG
    assert "| tt | 10 | 3 | 18 | no table | | 3 whole cycles between 2 and 4 ns, 4 needed | | | | | 10 | no |" in text
    assert ("| tt | 30 | 4 | 40 | +0.090% | +0.045% | code 15, 0.65 V | +0.022% | -0.090% | +0.000% | code 15, 0.5 V "
            "| 10 | yes |") in text
    assert "30 ns ramp with 4 ns holds, 40 ns a code" in text
    assert "| 30 | 4 | ff_cold | 15 | 0.65 | 2.08000 | 2.07000 | -0.040% | -0.010% |" in text


def test_report_without_a_pick_says_so():
    readings = _readings()
    text, chosen = ramp_study.report(both(LONG, 0.0011, 0.0), readings, VDD, "test", 1.0, 1.0)
    assert chosen is None and "miss: no ramp and hold" in text
    assert "| 30 | 4 | tt | 15 | 0.65 | 2.08000 | 2.07000 | +0.110% | +0.028% |" in text


def test_main_without_a_netlist_fails(tmp_path, capsys):
    assert ramp_study.main(["--build", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "lcvco.spice" in capsys.readouterr().err


def test_main_with_a_garbled_length_fails(tmp_path, capsys):
    assert ramp_study.main(["--build", str(tmp_path), "--out", str(tmp_path / "out"), "--ramps", "-5"]) == 1
    assert "not a length" in capsys.readouterr().err
