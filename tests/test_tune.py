import math
import os
import re
import subprocess
import sys

import pytest

from galena_tank.osc import ngspice, tune
from galena_tank.osc.tune import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tune")
BENCH = os.path.join(ROOT, "bench", "lcvco", "tune.sp")
VDD = 1.2
STEP = 10e-12
# the run limit at the bench's own tune_floor of 1 GHz
LIMIT = 2e-9 + tune.RISES / 1e9

# stand-ins: 2.9 to 3.3 GHz, 1.45 to 1.65 GHz, latched, and a kick that dies away
FAST = {"standin_l": "2n", "standin_c": "1.16p", "standin_cu": "20f", "standin_cv": "40f", "standin_g": "5m"}
SLOW = {**FAST, "standin_l": "8n"}
LATCHED = {**FAST, "standin_l": "1"}
DEAD = {**LATCHED, "standin_g": "0"}


def _points(step=0.05e9, span=0.12e9, top=2.8e9, order=1):
    """Codes falling in frequency by step, each tuning over span."""
    points = {}
    for code in range(16):
        low = top - span - code * step
        points[(code, 0.0)] = low
        points[(code, VDD)] = low + span
    return points


def _lines(points):
    lines = []
    for (code, vtune), frequency in points.items():
        bits = " ".join(str(VDD if code >> bit & 1 else 0) for bit in (3, 2, 1, 0))
        lines.append(f"{bits} {vtune:g} {frequency:.6e}")
    return "\n".join(lines) + "\n"


def test_figures_of_an_even_band():
    result = tune.figures(_points(), VDD)
    assert result["f_max_ghz"] == pytest.approx(2.8)
    assert result["f_min_ghz"] == pytest.approx(2.8 - 0.12 - 15 * 0.05)
    # neighbours share 0.07 of each 0.12 range
    assert result["overlap_min_pct"] == pytest.approx(100 * 0.07 / 0.12)


def test_centre_code_halfway_in_capacitance():
    result = tune.figures(_points(), VDD)
    low = 2.8e9 - 0.12e9 - 7 * 0.05e9
    high = low + 0.12e9
    assert result["f_center_ghz"] * 1e9 == pytest.approx(1 / math.sqrt((low ** -2 + high ** -2) / 2))
    assert low < result["f_center_ghz"] * 1e9 < high


@pytest.mark.parametrize("step, above", [(0.083e9, True), (0.085e9, False)])
def test_either_side_of_30_percent(step, above):
    # 30% of a 0.12 GHz range is an overlap of 0.036 GHz, a step of 0.084 GHz
    result = tune.figures(_points(step=step), VDD)
    assert (result["overlap_min_pct"] >= 30) == above


def test_codes_in_either_order_give_the_same_band_and_overlap():
    rising = _points()
    falling = {(15 - code, vtune): frequency for (code, vtune), frequency in rising.items()}
    first, second = tune.figures(rising, VDD), tune.figures(falling, VDD)
    for name in ("f_min_ghz", "f_max_ghz", "overlap_min_pct"):
        assert first[name] == pytest.approx(second[name])


@pytest.mark.parametrize("wide_first", [True, False])
def test_unequal_ranges_share_of_the_smaller(wide_first):
    ranges = {code: (2.0e9 + code * 0.05e9, 2.0e9 + code * 0.05e9 + 0.1e9) for code in range(16)}
    narrow, wide = (0.06e9, 0.2e9) if wide_first else (0.2e9, 0.06e9)
    ranges[7] = (2.35e9, 2.35e9 + wide)
    ranges[8] = (2.40e9, 2.40e9 + narrow)
    shares = dict(tune.overlaps(ranges))
    smaller = min(narrow, wide)
    assert shares[(7, 8)] == pytest.approx(100 * (2.35e9 + wide - 2.40e9) / smaller)


def test_least_share_is_picked_in_either_order():
    ranges = {code: (2.0e9 + code * 0.05e9, 2.0e9 + code * 0.05e9 + 0.1e9) for code in range(16)}
    ranges[3] = (ranges[3][0], ranges[3][1] - 0.03e9)
    least = min(share for _, share in tune.overlaps(ranges))
    reversed_ranges = dict(reversed(list(ranges.items())))
    assert min(share for _, share in tune.overlaps(reversed_ranges)) == pytest.approx(least)
    # code 3 now ends at 2.22 GHz and code 4 starts at 2.20 GHz, 0.02 of code 3's 0.07 GHz
    assert least == pytest.approx(100 * 0.02e9 / 0.07e9)


def test_gap_between_codes_is_negative():
    ranges = {code: (2.0e9 + code * 0.2e9, 2.0e9 + code * 0.2e9 + 0.1e9) for code in range(16)}
    assert min(share for _, share in tune.overlaps(ranges)) == pytest.approx(-100)


def test_missing_code_fails():
    points = _points()
    del points[(9, VDD)]
    with pytest.raises(BenchError, match="no frequency for code 9 at VTUNE = 1.2"):
        tune.figures(points, VDD)


def test_code_without_range_fails():
    points = _points()
    points[(4, VDD)] = points[(4, 0.0)]
    with pytest.raises(BenchError, match="code 4 has no tuning range"):
        tune.figures(points, VDD)


def test_read_back(tmp_path):
    path = tmp_path / "tune.txt"
    path.write_text(_lines(_points()))
    assert tune.read_points(str(path), VDD) == pytest.approx(_points())


@pytest.mark.parametrize("name, words", [
    ("missing.txt", "cannot read"),
    ("garbled.txt", "not a number"),
    ("short_line.txt", "expected 6 words"),
    ("twice.txt", "appears twice"),
    ("bad_bit.txt", "neither 0 nor 1.2"),
    ("negative.txt", "is not a frequency"),
    ("short_garbled.txt", "not a number"),
    ("short_no_limit.txt", "expected 8 words, got 7"),
    ("twice_short_first.txt", "appears twice"),
    ("twice_short_second.txt", "appears twice"),
    ("short_point.txt", "code 0 at VTUNE = 1.2 V made only 8 rising crossings after its settling time by the run limit of 13 ns, "
                        "and 1 more points fell short"),
])
def test_bad_output_fails(name, words):
    with pytest.raises(BenchError, match=words):
        tune.read_points(os.path.join(CASES, name), VDD)


def test_post_script(tmp_path):
    (tmp_path / "tune.txt").write_text(_lines(_points()))
    result = subprocess.run([sys.executable, "-m", "galena_tank.osc.tune"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                                 "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "f_min_ghz", "f_max_ghz", "overlap_min_pct", "f_center_ghz"]


def test_post_script_fails_on_a_short_file(tmp_path):
    points = _points()
    del points[(0, 0.0)]
    (tmp_path / "tune.txt").write_text(_lines(points))
    result = subprocess.run([sys.executable, "-m", "galena_tank.osc.tune"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                                 "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode != 0
    assert "no frequency for code 0" in result.stderr


def test_post_script_fails_on_a_short_point(tmp_path):
    lines = _lines(_points()).splitlines()
    lines[5] = " ".join(lines[5].split()[:5] + ["short", "8", "1.3e-08"])
    (tmp_path / "tune.txt").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "galena_tank.osc.tune"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                                 "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "made only 8 rising crossings" in result.stderr


# the bench itself, on the stand-in oscillator

def _cards(path, title=True):
    """A deck as signoff passes it on: its includes read in, and no title, comments or .end."""
    lines = [line.strip() for line in ngspice.bench_text(path).split("\n")[1 if title else 0:]]
    cards = []
    for line in lines:
        if line.lower().startswith(".include "):
            cards += _cards(line.split(None, 1)[1], title=False)
        elif line and not line.startswith("*") and line.lower() != ".end":
            cards.append(line)
    return cards


def _run(folder, params, control=None):
    """Run the bench on the stand-in, with params after the deck as signoff puts the corner's. Returns the log.

    control, a list of cards, takes the place of the bench's control section.
    """
    os.makedirs(folder, exist_ok=True)
    cards = _cards(BENCH)
    if control:
        cards = cards[:cards.index(".control")] + control
    deck = ["tuning bench on the stand-in", f".param vdd={VDD}", f".include {os.path.join(CASES, 'standin.sp')}", *cards,
            *(f".param {name}={value}" for name, value in params.items()), ".end"]
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert not re.search(r"(?mi)^\s*(error|warning)", log), log[-3000:]
    return log


def _values(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)]


@pytest.mark.parametrize("params, low, high", [(SLOW, 1.4e9, 1.8e9), (FAST, 2.5e9, 3.4e9)], ids=["slow", "fast"])
def test_every_point_gets_its_figure_and_stops_at_its_last_rise(tmp_path, params, low, high):
    log = _run(tmp_path, params)
    points = tune.read_points(str(tmp_path / "tune.txt"), VDD)
    assert len(points) == 32
    assert all(low < frequency < high for frequency in points.values())
    assert tune.figures(points, VDD)["overlap_min_pct"] > 0

    # each run ends on the first time point after its ninth rise, within 9 periods after 2 ns
    ends, lasts = _values(log, "tu_end"), _values(log, "tu_last")
    assert len(ends) == len(lasts) == 32
    assert all(last < end <= last + STEP * 1.001 for end, last in zip(ends, lasts))
    assert max(ends) < 2e-9 + tune.RISES / min(points.values()) + STEP


@pytest.mark.parametrize("params", [SLOW, FAST], ids=["slow", "fast"])
def test_figures_equal_a_run_to_the_limit(tmp_path, params):
    stopped = _run(tmp_path / "stopped", params)
    whole = _run(tmp_path / "whole", params, control=_cards(os.path.join(CASES, "continuous.sp")))
    assert (tmp_path / "stopped" / "tune.txt").read_text() == (tmp_path / "whole" / "tune.txt").read_text()
    for name in ("tu_first", "tu_last"):
        assert _values(stopped, name) == _values(whole, name)


@pytest.mark.parametrize("params", [LATCHED, DEAD], ids=["latched", "dead"])
def test_a_tank_that_never_oscillates_fails(tmp_path, params):
    log = _run(tmp_path, params)
    assert _values(log, "tu_end") == [pytest.approx(LIMIT, abs=1e-15)] * 32
    assert not _values(log, "tu_last")
    with pytest.raises(BenchError, match="code 0 at VTUNE = 0 V made only 0 rising crossings after its settling time by the "
                                         "run limit of 11 ns, and 31 more points fell short"):
        tune.read_points(str(tmp_path / "tune.txt"), VDD)


@pytest.mark.parametrize("margin, holds", [(STEP, True), (-0.2 * STEP, False)], ids=["inside", "just_past"])
def test_limit_either_side_of_the_slowest_point(tmp_path, margin, holds):
    whole = _run(tmp_path / "whole", SLOW)
    limit = max(_values(whole, "tu_end")) + margin
    # the floor that sets this limit
    _run(tmp_path / "cut", {**SLOW, "tune_floor": f"{tune.RISES / (limit - 2e-9):.12e}"})
    path = str(tmp_path / "cut" / "tune.txt")
    if holds:
        assert tune.read_points(path, VDD) == tune.read_points(str(tmp_path / "whole" / "tune.txt"), VDD)
    else:
        with pytest.raises(BenchError, match="made only 8 rising crossings after its settling time by the run limit of"):
            tune.read_points(path, VDD)


@pytest.mark.parametrize("tank, amps", [("1.8p", 0.01), ("3.6p", 0.02)])
def test_kick_is_half_a_volt_on_the_tank_capacitance(tmp_path, tank, amps):
    control = [".control", "set numdgt=17", "op", "let tu_pulse = @ikick[pulse]", "print tu_pulse[1]", ".endc"]
    log = _run(tmp_path, {**DEAD, "tune_tank": tank}, control=control)
    # lcvco's 1.8 pF gives exactly the 10 mA over 80 ps and two 10 ps edges that its figures were made with
    assert _values(log, r"tu_pulse\[1\]") == [amps]
