import math
import os
import subprocess
import sys

import pytest

from galena_tank.vco import tune
from galena_tank.vco.tune import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tune")
VDD = 1.2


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
])
def test_bad_output_fails(name, words):
    with pytest.raises(BenchError, match=words):
        tune.read_points(os.path.join(CASES, name), VDD)


def test_post_script(tmp_path):
    (tmp_path / "tune.txt").write_text(_lines(_points()))
    result = subprocess.run([sys.executable, "-m", "galena_tank.vco.tune"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                                 "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "f_min_ghz", "f_max_ghz", "overlap_min_pct", "f_center_ghz"]


def test_post_script_fails_on_a_short_file(tmp_path):
    points = _points()
    del points[(0, 0.0)]
    (tmp_path / "tune.txt").write_text(_lines(points))
    result = subprocess.run([sys.executable, "-m", "galena_tank.vco.tune"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                                 "PYTHONPATH": os.path.join(ROOT, "src")})
    assert result.returncode != 0
    assert "no frequency for code 0" in result.stderr
