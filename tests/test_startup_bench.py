import os
import subprocess
import sys

import numpy as np
import pytest

from galena_tank.osc import ngspice, startup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "lcvco", "startup.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "startup", "standin.spice")

# the stand-in's tank loses 2.55 mS, so the envelope grows at (gain - 2.55 mS) / 3.82 pF
SLOW_LIVE = "2.8m"
DEAD = "2.3m"
FAST_LIVE = "5m"


def deck(gain):
    """The start-up bench as signoff runs it, with the stand-in in place of the block."""
    title, body = ngspice.bench_text(BENCH).split("\n", 1)
    with open(STANDIN) as handle:
        standin = handle.read().replace("@GAIN@", gain)
    return "\n".join([title, standin, body.replace("{vdd}", "1.2")])


def run(tmp_path, gain):
    """Last simulated time in ns and the post script's figures."""
    log, _ = ngspice.run_timed(str(tmp_path), deck(gain))
    ngspice.check_log(log)
    data = startup.read_waveform(os.path.join(tmp_path, "startup.txt"))
    result = subprocess.run([sys.executable, "-m", "galena_tank.osc.startup"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    return data[-1, 0] * 1e9, figures


def test_slow_live_start_runs_until_it_settles(tmp_path):
    last, figures = run(tmp_path, SLOW_LIVE)
    assert 150 < figures["startup_ns"] < 255
    assert figures["swing_mv"] > 800
    assert last > figures["startup_ns"]


def test_dead_start_stops_at_the_third_falling_check(tmp_path):
    last, figures = run(tmp_path, DEAD)
    assert last == pytest.approx(45, abs=0.05)
    assert figures["startup_ns"] == 255
    assert figures["swing_mv"] < 1


def test_fast_start_stops_once_settled(tmp_path):
    last, figures = run(tmp_path, FAST_LIVE)
    assert figures["startup_ns"] < 20
    assert last < 80


def test_two_falling_checks_then_growth_is_a_start(tmp_path):
    # the envelope falls at the checks at 35 and 40 ns, and grows from 38 ns on
    last, figures = run(tmp_path, "(time < 38n ? 2.3m : 5m)")
    assert figures["startup_ns"] < 255
    assert figures["swing_mv"] > 800


def test_three_falling_checks_end_the_run(tmp_path):
    # a gain that would grow from 48 ns comes after the third falling check at 45 ns
    last, figures = run(tmp_path, "(time < 48n ? 2.3m : 5m)")
    assert last == pytest.approx(45, abs=0.05)
    assert figures["startup_ns"] == 255
