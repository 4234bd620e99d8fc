import math
import os
import subprocess
import sys

import numpy as np
import pytest

from galena_tank.osc import startup
from galena_tank.osc.startup import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "startup")

VDD = 1.2
F = 2.4e9
STEP = 5e-12
EN_AT = 5.1e-9


def _run(amplitude, stop=255e-9, frequency=F, current=2e-3, offset=0.0):
    """Columns of a bench run: time, OUTP, OUTN, I(VDD), EN, with a differential amplitude(t)."""
    time = np.arange(0, stop + STEP / 2, STEP)
    envelope = np.array([amplitude(t) for t in time])
    difference = envelope * np.sin(2 * math.pi * frequency * time) + offset
    enable = np.clip((time - 5e-9) / 100e-12, 0, 1) * VDD
    supply = np.where(time > EN_AT, -current, -1e-9)
    return np.column_stack([time, 0.6 + difference / 2, 0.6 - difference / 2, supply, enable])


def _growth(final, tau, start=EN_AT, seed=60e-6):
    def amplitude(t):
        if t < start:
            return seed
        grown = seed * math.exp((t - start) / tau)
        return final * grown / math.sqrt(final ** 2 + grown ** 2)
    return amplitude


def test_started_oscillator():
    figures = startup.measure(_run(_growth(0.8, 2e-9)), VDD)
    # 60 uV to 90% of 0.8 V at 2 ns a decade of e: ln(0.72 / 60e-6 / sqrt(1 - 0.81)) * 2 ns
    expected = math.log(0.9 * 0.8 / 60e-6 / math.sqrt(1 - 0.81)) * 2
    assert figures["startup_ns"] == pytest.approx(expected, abs=0.3)
    assert figures["swing_mv"] == pytest.approx(800, rel=0.01)
    assert figures["i_core_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-4)


def test_dead_oscillator_reads_the_whole_run():
    decaying = _growth(0.8, -2e-9)
    figures = startup.measure(_run(decaying), VDD)
    assert figures["startup_ns"] == 255.0
    assert figures["swing_mv"] < 1


def test_dead_run_stopped_early_still_reads_the_whole_run():
    figures = startup.measure(_run(_growth(0.8, -2e-9), stop=40e-9), VDD)
    assert figures["startup_ns"] == 255.0


@pytest.mark.parametrize("final, started", [(0.399, False), (0.401, True)])
def test_either_side_of_400_mv(final, started):
    figures = startup.measure(_run(_growth(final, 2e-9)), VDD)
    assert (figures["startup_ns"] < 255.0) == started


def test_latched_pair_is_not_a_start():
    figures = startup.measure(_run(lambda t: 0.0, offset=0.9), VDD)
    assert figures["swing_mv"] > 400
    assert figures["startup_ns"] == 255.0


def test_envelope_that_settles_late():
    # stalls at half amplitude for 100 ns, then grows again to 0.8 V
    def amplitude(t):
        first = _growth(0.4, 2e-9)(t)
        if t < 130e-9:
            return first
        return _growth(0.8, 2e-9, start=130e-9, seed=0.4)(t)
    figures = startup.measure(_run(amplitude), VDD)
    assert figures["startup_ns"] > 120


# EN crosses half supply 50 ps into its 100 ps ramp
EN_HALF = 5.05e-9
HALF_PERIOD = 0.5 / F


def _ninety_percent_after(final, tau, seed=60e-6):
    """Time from the start of growth until _growth's envelope reaches 90% of final."""
    return tau * math.log(0.9 * final / (seed * math.sqrt(1 - 0.81)))


@pytest.mark.parametrize("side", [-1, 1])
def test_start_up_time_between_peaks(side):
    # the 90% time falls 20 ps before or after a peak of |sin|, where the first peak over 90% is
    # about 20 or 190 ps late
    rise = _ninety_percent_after(0.8, 2e-9)
    peak = (math.ceil((EN_AT + rise) / HALF_PERIOD - 0.5) + 0.5 + 2) * HALF_PERIOD
    target = peak + side * 20e-12
    figures = startup.measure(_run(_growth(0.8, 2e-9, start=target - rise)), VDD)
    expected = (target - EN_HALF) * 1e9
    assert figures["startup_ns"] == pytest.approx(expected, rel=0.005)


def test_start_up_time_is_finer_than_a_half_period():
    # moving the 90% time by a tenth of a half period moves the figure by about that much
    rise = _ninety_percent_after(0.8, 2e-9)
    first = startup.measure(_run(_growth(0.8, 2e-9, start=6e-9)), VDD)["startup_ns"]
    later = startup.measure(_run(_growth(0.8, 2e-9, start=6e-9 + HALF_PERIOD / 10)), VDD)["startup_ns"]
    assert later - first == pytest.approx(HALF_PERIOD / 10 * 1e9, rel=0.3)
    assert first == pytest.approx((6e-9 + rise - EN_HALF) * 1e9, rel=0.005)


@pytest.mark.parametrize("level, expected", [
    (0.5, 1.5),          # halfway between the peaks at 1 and 2
    (0.4, 1.0),          # exactly at a peak
    (0.4002, 1.001),     # just past a peak
    (0.3, 0.75),         # between a peak before start and the first after it
    (0.1, 0.5),          # crossed before start, so read at start
])
def test_settling_time_interpolates(level, expected):
    peaks_t = np.array([0.0, 1.0, 2.0, 3.0])
    peaks_v = np.array([0.0, 0.4, 0.6, 0.6])
    assert startup.settling_time(peaks_t, peaks_v, level, 0.5) == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_takes_the_first_crossing(order):
    # an envelope that crosses, dips and crosses again is read at its first crossing, whichever peak is taller
    first, second = [0.7, 0.9][::order]
    peaks_t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    peaks_v = np.array([0.0, first, 0.1, second, 0.8])
    assert startup.settling_time(peaks_t, peaks_v, 0.5, 0.0) == pytest.approx(0.5 / first)


def test_settling_time_not_before_en():
    # a peak before EN that already stands over the level is no crossing after EN
    peaks_t = np.array([0.0, 1.0, 2.0])
    peaks_v = np.array([0.9, 0.3, 0.9])
    assert startup.settling_time(peaks_t, peaks_v, 0.5, 0.5) == pytest.approx(1.0 + 0.2 / 0.6)
    peaks_v = np.array([0.9, 0.9, 0.9])
    assert startup.settling_time(peaks_t, peaks_v, 0.5, 0.5) == pytest.approx(1.0)


def test_settling_time_never_reached_fails():
    with pytest.raises(BenchError, match="never reaches 90%"):
        startup.settling_time(np.array([0.0, 1.0]), np.array([0.1, 0.2]), 0.5, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_first_crossing_of_90_percent_counts(order):
    # two runs growing at different rates give start-up times in the order of their rates
    slow = startup.measure(_run(_growth(0.8, 4e-9)), VDD)["startup_ns"]
    fast = startup.measure(_run(_growth(0.8, 2e-9)), VDD)["startup_ns"]
    pair = [slow, fast][::order]
    assert max(pair) == slow and min(pair) == fast


def test_run_shorter_than_the_window_fails():
    with pytest.raises(BenchError, match="shorter than the 25"):
        startup.measure(_run(_growth(0.8, 2e-9), stop=20e-9), VDD)


def test_en_that_never_rises_fails():
    data = _run(_growth(0.8, 2e-9))
    data[:, 4] = 0
    with pytest.raises(BenchError, match="EN never crosses"):
        startup.measure(data, VDD)


def test_too_few_cycles_for_frequency_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(BenchError, match="whole cycles"):
        startup.frequency(time, np.sin(2 * math.pi * F * time))


@pytest.mark.parametrize("name, words", [
    ("missing.txt", "cannot read"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "expected 5 columns"),
    ("empty.txt", "holds no waveform"),
])
def test_bad_output_fails(name, words):
    with pytest.raises(BenchError, match=words):
        startup.read_waveform(os.path.join(CASES, name))


def test_post_script_prints_the_figures(tmp_path):
    data = _run(_growth(0.8, 2e-9))
    np.savetxt(tmp_path / "startup.txt", data)
    result = subprocess.run([sys.executable, "-m", "galena_tank.osc.startup"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                                 "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["startup_ns", "swing_mv", "i_core_ma"]


def test_post_script_fails_on_garbled_output(tmp_path):
    (tmp_path / "startup.txt").write_text("0 1 2 3 x\n1 2 3 4 5\n")
    result = subprocess.run([sys.executable, "-m", "galena_tank.osc.startup"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                                 "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode != 0
    assert "not a number" in result.stderr
