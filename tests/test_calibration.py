import os

import pytest

from galena_tank.osc import calibration, tables
from galena_tank.osc.calibration import CalibrationError
from galena_tank.osc.tables import TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "calibration")

VDD = 1.2
STEP = 50e6
SPAN = 120e6
GRID = (0.0, 0.3, 0.6, 0.9, 1.2)


def _table(lows, span=SPAN):
    """Every code rising in a straight line over span from its frequency at VTUNE = 0."""
    return {code: (list(GRID), [low + span * vtune / VDD for vtune in GRID]) for code, low in enumerate(lows)}


def _falling(top=2.7e9):
    return _table([top - code * STEP for code in range(16)])


def _rising(bottom=2.0e9):
    return _table([bottom + code * STEP for code in range(16)])


def _flat(centre, span=SPAN):
    """A code held at centre from 0.3 to 0.9 V, so its centre is exact wherever the half-range VTUNE falls there."""
    return [0.0, 0.3, 0.9, 1.2], [centre - span / 2, centre, centre, centre + span / 2]


def _nearest(table, v_half, target):
    centres = [tables.interpolate(table, code, v_half) for code in range(16)]
    return min(range(16), key=lambda code: (abs(centres[code] - target), code))


# half-range VTUNE

def test_half_range_vtune_by_hand():
    # 1/f^2 is 0.25 and 0.206612 per GHz^2 at the ends, midway 0.228306, so f = 2.092867 GHz
    table = {7: ([0.0, 1.2], [2.0e9, 2.2e9])}
    assert calibration.half_range_vtune(table, VDD) == pytest.approx(1.2 * 0.092867 / 0.2, abs=1e-5)


def test_half_range_vtune_in_the_right_row_pair():
    # the same ends, with 2.092867 GHz between the rows at 0.4 and 0.8 V
    table = {7: ([0.0, 0.4, 0.8, 1.2], [2.0e9, 2.02e9, 2.15e9, 2.2e9])}
    assert calibration.half_range_vtune(table, VDD) == pytest.approx(0.4 + 0.4 * 0.072867 / 0.13, abs=1e-5)


def test_half_range_vtune_on_a_falling_curve():
    table = {7: ([0.0, 1.2], [2.2e9, 2.0e9])}
    assert calibration.half_range_vtune(table, VDD) == pytest.approx(1.2 - 1.2 * 0.092867 / 0.2, abs=1e-5)


def test_half_range_vtune_of_another_code():
    table = {7: ([0.0, 1.2], [2.0e9, 2.2e9]), 3: ([0.0, 1.2], [2.2e9, 2.0e9])}
    assert calibration.half_range_vtune(table, VDD, code=3) == pytest.approx(0.642801, abs=1e-5)


def test_dip_that_stays_on_one_side_is_one_crossing():
    table = {7: ([0.0, 0.3, 0.6, 1.2], [2.0e9, 2.05e9, 2.03e9, 2.2e9])}
    expected = 0.6 + 0.6 * (2.092867 - 2.03) / 0.17
    assert calibration.half_range_vtune(table, VDD) == pytest.approx(expected, abs=1e-5)


def test_three_crossings_fail():
    table = {7: ([0.0, 0.4, 0.8, 1.2], [2.0e9, 2.15e9, 2.05e9, 2.2e9])}
    with pytest.raises(CalibrationError, match="code 7 reaches its midway frequency .* 3 times"):
        calibration.half_range_vtune(table, VDD)


def test_code_without_range_fails():
    table = {7: ([0.0, 1.2], [2.1e9, 2.1e9])}
    with pytest.raises(CalibrationError, match="code 7 has no tuning range"):
        calibration.half_range_vtune(table, VDD)


def test_missing_centre_code_fails():
    with pytest.raises(CalibrationError, match="no rows for code 7"):
        calibration.half_range_vtune({6: ([0.0, 1.2], [2.0e9, 2.2e9])}, VDD)


# direction

def test_falling_table():
    # centres near 2.7576 GHz less 50 MHz a code put 2.4 GHz 0.15 of a step past code 7
    result = calibration.search(_falling(), VDD, 2.4e9)
    assert result.code == 7
    assert (result.low_hz, result.high_hz) == pytest.approx((2.35e9, 2.47e9))
    assert result.share == pytest.approx(50 / 120)
    assert result.low_hz < result.centre_hz < result.high_hz
    assert result.v_half == pytest.approx(calibration.half_range_vtune(_falling(), VDD))


def test_rising_table():
    # centres near 2.0576 GHz plus 50 MHz a code put 2.2 GHz 0.15 of a step short of code 3
    result = calibration.search(_rising(), VDD, 2.2e9)
    assert result.code == 3
    assert (result.low_hz, result.high_hz) == pytest.approx((2.15e9, 2.27e9))
    assert result.share == pytest.approx(50 / 120)


# band

@pytest.mark.parametrize("make, low_code, high_code", [(_falling, 15, 0), (_rising, 0, 15)])
def test_just_inside_the_band(make, low_code, high_code):
    table = make()
    band_low, band_high = (1.95e9, 2.82e9) if make is _falling else (2.0e9, 2.87e9)
    low = calibration.search(table, VDD, band_low + 1e3)
    high = calibration.search(table, VDD, band_high - 1e3)
    assert (low.code, high.code) == (low_code, high_code)
    assert low.share == pytest.approx(0, abs=1e-4)
    assert high.share == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("target, text", [
    (1.95e9 - 1e3, "1949.999000 MHz"),
    (2.82e9 + 1e3, "2820.001000 MHz"),
])
def test_just_outside_the_band(target, text):
    with pytest.raises(CalibrationError, match=f"target {text} lies outside the band 1950.000000 to 2820.000000 MHz"):
        calibration.search(_falling(), VDD, target)


def test_band_counts_rows_inside_vtune():
    # code 0 peaks at 0.6 V above both its ends
    table = _falling()
    table[0][1][2] = 2.9e9
    assert calibration.search(table, VDD, 2.89e9).code == 0


# ties between codes 3 and 4

@pytest.mark.parametrize("offset, expected", [(0, 3), (1, 3), (-1, 4)])
def test_tie_on_a_falling_table(offset, expected):
    table = _falling()
    table[3], table[4] = _flat(2.61e9), _flat(2.56e9)
    result = calibration.search(table, VDD, 2.585e9 + offset)
    assert result.code == expected
    assert result.centre_hz == (2.61e9 if expected == 3 else 2.56e9)


@pytest.mark.parametrize("offset, expected", [(0, 3), (1, 4), (-1, 3)])
def test_tie_on_a_rising_table(offset, expected):
    table = _rising()
    table[3], table[4] = _flat(2.21e9), _flat(2.26e9)
    assert calibration.search(table, VDD, 2.235e9 + offset).code == expected


def test_target_on_a_centre_picks_that_code():
    table = _falling()
    table[3], table[4] = _flat(2.61e9), _flat(2.56e9)
    assert calibration.search(table, VDD, 2.56e9).code == 4


# monotone centres

@pytest.mark.parametrize("shift, passes", [(-1.0, True), (0.0, False), (1.0, False)])
def test_step_between_codes_9_and_10(shift, passes):
    table = _falling()
    voltages, frequencies = table[9]
    table[10] = (list(voltages), [frequency + shift for frequency in frequencies])
    if passes:
        assert calibration.search(table, VDD, 2.4e9).code == 7
    else:
        with pytest.raises(CalibrationError, match="not strictly monotone in code: code 9 .* code 10"):
            calibration.search(table, VDD, 2.4e9)


def test_swapped_codes_fail():
    table = _rising()
    table[12], table[13] = table[13], table[12]
    with pytest.raises(CalibrationError, match="code 12 .* code 13"):
        calibration.search(table, VDD, 2.4e9)


def test_missing_code_fails():
    table = _falling()
    del table[11]
    with pytest.raises(CalibrationError, match=r"no rows for codes \[11\]"):
        calibration.search(table, VDD, 2.4e9)


# probes

@pytest.mark.parametrize("make", [_falling, _rising])
def test_probes_stay_within_five(make):
    table = make()
    v_half = calibration.half_range_vtune(table, VDD)
    centres = [tables.interpolate(table, code, v_half) for code in range(16)]
    targets = [min(min(table[code][1]) for code in table) + 1, max(max(table[code][1]) for code in table) - 1]
    for code in range(16):
        targets += [centres[code] - 1, centres[code], centres[code] + 1]
    for low, high in zip(centres, centres[1:]):
        targets.append((low + high) / 2)
    counts = []
    for target in targets:
        result = calibration.search(table, VDD, target)
        assert result.code == _nearest(table, v_half, target), target
        assert result.probes[0] == 8
        counts.append(len(result.probes))
    assert max(counts) == 5


def test_probes_in_order():
    # falling centres: 8 lies below 2.4 GHz, 4 above, then 6, 7
    assert calibration.search(_falling(), VDD, 2.4e9).probes == (8, 4, 6, 7)


# corners

def test_calibrate_a_tables_folder():
    results = calibration.calibrate(CASES, ["tt"], VDD)
    assert list(results) == ["tt"]
    assert results["tt"].code == 7
    assert results["tt"].share == pytest.approx(50 / 120)


def test_every_corner_its_own_code(tmp_path):
    tables.write_table(tmp_path / "tt.csv", "tt", _falling(), "test")
    tables.write_table(tmp_path / "ss_cold.csv", "ss_cold", _falling(top=2.6e9), "test")
    tables.write_swings(tmp_path / "swing.csv", {"tt": 800.0, "ss_cold": 600.0}, "test")
    results = calibration.calibrate(str(tmp_path), ["tt", "ss_cold"], VDD)
    assert (results["tt"].code, results["ss_cold"].code) == (7, 5)


@pytest.mark.parametrize("corner, text", [
    ("ss_cold", r"ss_cold\.csv:5: not a number"),
    ("ff_hot", r"cannot read .*ff_hot\.csv"),
    ("ss_hot", "no swing for corner ss_hot"),
])
def test_bad_corner_fails(corner, text):
    with pytest.raises(TableError, match=text):
        calibration.calibrate(CASES, ["tt", corner], VDD)


def test_no_corners_fail():
    with pytest.raises(CalibrationError, match="no corners"):
        calibration.calibrate(CASES, [], VDD)


def test_target_outside_one_corner_names_it():
    with pytest.raises(CalibrationError, match="tt: target 3000.000000 MHz lies outside the band"):
        calibration.calibrate(CASES, ["tt"], VDD, target_hz=3.0e9)


def test_last_row_just_short_of_vdd(tmp_path):
    path = tmp_path / "tt.csv"
    tables.write_table(path, "tt", _falling(), "test")
    path.write_text(path.read_text().replace(",1.20000,", ",1.1999995,"))
    table = tables.read_table(str(path), VDD)
    assert calibration.search(table, VDD, 2.4e9).code == 7


# the transistor-level range of the chosen code

@pytest.mark.parametrize("low, high, inside", [
    (2.399e9, 2.45e9, True), (2.4e9, 2.45e9, True), (2.4000001e9, 2.45e9, False),
    (2.35e9, 2.4e9, True), (2.35e9, 2.3999999e9, False),
])
def test_target_inside_the_simulated_range(low, high, inside):
    assert calibration.holds(low, high, 2.4e9) is inside


def test_simulated_range_takes_least_and_greatest_in_either_order():
    assert calibration.simulated_range({(7, 0.0): 2.3e9, (7, 1.2): 2.45e9}) == (2.3e9, 2.45e9)
    assert calibration.simulated_range({(7, 0.0): 2.45e9, (7, 1.2): 2.3e9}) == (2.3e9, 2.45e9)
    with pytest.raises(CalibrationError, match="2 or more"):
        calibration.simulated_range({(7, 0.0): 2.3e9})


def test_verify_refuses_an_unknown_corner(tmp_path):
    picked = {"nocorner": calibration.search(_falling(), VDD, 2.4e9)}
    with pytest.raises(CalibrationError, match="no corner nocorner"):
        calibration.verify(str(tmp_path), picked)
