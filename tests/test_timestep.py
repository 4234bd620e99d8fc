import math

import pytest

from galena_tank.lcvco import timestep
from galena_tank.lcvco.timestep import StepError
from galena_tank.osc import tables


def row(measured, hand, label="tt code 7 at 0.6 V"):
    return {"label": label, "error_share": measured, "hand_share": hand}


# hand figures

def test_trapezoidal_share_at_the_bench_step():
    # omega h = 2 pi 2.4 GHz 10 ps = 0.15080, squared over 12
    assert timestep.trapezoidal_share(2.4e9, 10e-12) == pytest.approx(0.0018949, rel=1e-4)


def test_trapezoidal_share_goes_as_the_square_of_the_step():
    assert timestep.trapezoidal_share(2.4e9, 5e-12) == pytest.approx(timestep.trapezoidal_share(2.4e9, 10e-12) / 4)


@pytest.mark.parametrize("frequency, step", [(0.0, 10e-12), (2.4e9, 0.0), (-1.0, 10e-12)])
def test_trapezoidal_share_refuses_nonpositive_input(frequency, step):
    with pytest.raises(StepError):
        timestep.trapezoidal_share(frequency, step)


def test_extrapolated_removes_an_error_in_h_squared():
    exact, k = 2.4e9, 1e19
    coarse, fine = exact * (1 - k * (5e-12) ** 2), exact * (1 - k * (2.5e-12) ** 2)
    assert timestep.extrapolated(coarse, fine) == pytest.approx(exact, rel=1e-12)


def test_corrected_undoes_the_trapezoidal_error():
    read = 2.3778e9
    true = timestep.corrected(read, 10e-12)
    assert true > read
    assert read == pytest.approx(true * (1 - timestep.trapezoidal_share(read, 10e-12)), rel=1e-6)


# judge

@pytest.mark.parametrize("ratio", [0.81, 1.0, 1.19])
def test_judge_passes_inside_the_tolerance(ratio):
    assert timestep.judge([row(0.0019 * ratio, 0.0019)]) == []


@pytest.mark.parametrize("ratio", [0.79, 1.21, 2.0, 0.5])
def test_judge_fails_just_past_the_tolerance_and_at_a_factor_of_two(ratio):
    assert len(timestep.judge([row(0.0019 * ratio, 0.0019)])) == 1


def test_judge_fails_a_reversed_sense():
    # a finer step reading lower would give a negative error
    assert len(timestep.judge([row(-0.0019, 0.0019)])) == 1


@pytest.mark.parametrize("measured", [math.nan, math.inf])
def test_judge_fails_a_missing_figure(measured):
    misses = timestep.judge([row(measured, 0.0019)])
    assert misses and "no error figure" in misses[0]


def test_judge_names_each_miss_in_either_order():
    good, bad = row(0.0019, 0.0019, "good"), row(0.004, 0.0019, "bad")
    assert timestep.judge([good, bad]) == timestep.judge([bad, good])
    assert timestep.judge([bad, good])[0].startswith("bad:")


# rows

def found_for(points, frequencies):
    found = {}
    for _, corner, code, vtune in points:
        for step, value in frequencies.items():
            found[(corner, code, vtune, step)] = value
    return found


def test_rows_from_works_the_error_at_the_bench_step():
    points = [("f_center", "tt", 7, 0.6)]
    exact = 2.382e9
    frequencies = {step: exact * (1 - timestep.trapezoidal_share(exact, step * 1e-12)) for step in timestep.STEPS_PS}
    (result,) = timestep.rows_from(found_for(points, frequencies), points)
    assert result["extrapolated"] == pytest.approx(exact, rel=2e-6)
    assert result["error_share"] == pytest.approx(result["hand_share"], rel=0.01)
    assert timestep.judge([result]) == []


def test_rows_from_refuses_a_missing_run():
    points = [("f_center", "tt", 7, 0.6)]
    found = found_for(points, {10.0: 2.38e9, 5.0: 2.381e9})
    with pytest.raises(StepError, match="2.5 ps"):
        timestep.rows_from(found, points)


# deck

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"}


def test_deck_at_sets_every_transient_step():
    text = timestep.deck_at(CORNER, [(7, 0.6), (0, 1.2)], 2.5)
    assert text.count(f"tran 2.5p {tables.STEP_STOP_NS}n 0 2.5p") == 2
    assert "tran 10p" not in text


def test_deck_at_refuses_a_deck_whose_transients_it_cannot_find(monkeypatch):
    monkeypatch.setattr(tables, "stepped_deck", lambda corner, points, netlist: "title\ntran 5p 8.5n\n.end\n")
    with pytest.raises(StepError, match="0 transients"):
        timestep.deck_at(CORNER, [(7, 0.6)], 2.5)


def test_study_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(StepError, match="no "):
        timestep.study(str(tmp_path), netlist=str(tmp_path / "none.spice"))
