import math

import numpy as np
import pytest

from galena_tank.lcvco import ramp_study, window_study
from galena_tank.lcvco.window_study import StudyError
from galena_tank.osc import startup, tune

F = 2.4e9


def _rises(settling=0.0, tau=1e-9, frequency=F, stop=16e-9, step=1e-12):
    """Rising crossings of a wave whose frequency starts settling higher and decays to frequency."""
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * frequency * (time + settling * tau * (1 - np.exp(-time / tau)))
    return list(startup.crossings(time, np.sin(phase), rising_only=True))


def test_window_of_a_steady_wave_reads_its_frequency():
    rises = _rises()
    for window in window_study.windows():
        assert window_study.window_frequency(rises, *window) == pytest.approx(F, rel=1e-6)


def test_earlier_and_shorter_windows_read_more_of_the_settling():
    rises = _rises(settling=0.01)
    bench = window_study.window_frequency(rises, 2.0, 10)
    early = window_study.window_frequency(rises, 1.5, 10)
    short = window_study.window_frequency(rises, 2.0, 6)
    assert early > bench and short > bench > F


def test_bench_window_against_a_hand_figure():
    # the mean frequency over [t0, t1] of the settling wave above, from its phase
    settling, tau = 0.01, 1e-9
    rises = _rises(settling=settling, tau=tau)
    after = [rise for rise in rises if rise > 2e-9]
    t0, t1 = after[0], after[10]
    hand = F * (1 + settling * (math.exp(-t0 / tau) - math.exp(-t1 / tau)) / (t1 - t0) * tau)
    assert window_study.window_frequency(rises, 2.0, 10) == pytest.approx(hand, rel=1e-5)


def test_too_few_crossings_fail():
    with pytest.raises(StudyError, match="9 needed"):
        window_study.window_frequency(_rises(stop=4e-9), 2.0, 8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_magnitude(order):
    values = [0.0003, -0.0004][::order]
    found = window_study.worst({(0, 0.0): values[0], (1, 0.0): values[1]})
    assert found[1] == -0.0004


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no points"):
        window_study.worst({})


def _worsts(shares):
    return {window: {"tt": (None, share), "ff_cold": (None, share / 2)} for window, share in shares.items()}


@pytest.mark.parametrize("share, kept", [(0.000499, True), (0.000501, False)])
def test_window_just_either_side_of_the_tolerance(share, kept):
    chosen = window_study.pick(_worsts({(2.0, 10): 0.0, (2.0, 8): share}))
    assert chosen == ((2.0, 8) if kept else (2.0, 10))


@pytest.mark.parametrize("early, chosen", [(0.0001, (1.5, 8)), (0.001, (2.0, 8))])
def test_pick_takes_the_shortest_run_that_holds(early, chosen):
    # 8 cycles after 1.5 ns run 5.04 ns at 2.4 GHz, after 2 ns 5.54 ns, and 10 cycles after 1.5 ns 5.88 ns
    shares = {(2.0, 10): 0.0, (1.5, 10): 0.0001, (2.0, 8): 0.0001, (1.5, 8): early}
    assert window_study.pick(_worsts(shares)) == chosen


def test_pick_fails_on_a_missing_figure():
    assert window_study.pick(_worsts({(2.0, 8): math.nan})) is None


def test_shares_are_against_the_bench_reading():
    rises = {(0, 0.0): _rises(settling=0.01), (0, 1.2): _rises()}
    found = window_study.shares(rises, [(2.0, 8)])
    assert found[(2.0, 8)][(0, 1.2)] == pytest.approx(0.0, abs=1e-6)
    assert found[(2.0, 8)][(0, 0.0)] > 0


def test_bench_reads_a_window_of_the_study():
    assert (window_study.BENCH_WINDOW[0], tune.RISES - 1) in window_study.windows()


def test_every_point_runs_to_the_end():
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"}
    points = window_study.tuning_points(1.2)
    text = ramp_study.settled_deck(corner, points, "lcvco.spice", window_study.RUN_NS)
    assert text.count(f"tran 10p {window_study.RUN_NS:g}n 0 10p") == 32
    assert len(points) == 32


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(StudyError, match="no corner nokit_corner"):
        window_study.study(str(tmp_path), corner_names=["nokit_corner"], netlist=str(tmp_path / "none.spice"))
