import math

import numpy as np
import pytest

from galena_tank.osc import ngspice, tables
from galena_tank.osc.tables import TableError

VDD = 1.2
LIMITS = "signoff/lcvco.limits.toml"


def _curve(vtune):
    """A varactor-like rise: steep near 0.5 V, flat at both ends."""
    return 2.3e9 + 0.06e9 * np.tanh((np.asarray(vtune) - 0.5) / 0.15)


def _waveform(curve=_curve, step=10e-12, lengths=None):
    """V(OUTP) - V(OUTN) of a tank whose frequency follows VTUNE's hold, ramp and hold."""
    start, end, stop = (value * 1e-9 for value in tables.ramp_times(lengths))
    time = np.arange(0, stop + step / 2, step)
    vtune = np.clip((time - start) / (end - start), 0, 1) * VDD
    phase = np.concatenate(([0.0], np.cumsum((curve(vtune[1:]) + curve(vtune[:-1])) / 2 * step)))
    return time, 0.8 * np.sin(2 * math.pi * phase + 0.3)


def _write(path, table):
    tables.write_table(str(path), "tt", table, "test")


def _flat_table(frequency=2.4e9):
    return {code: ([0.0, 0.6, VDD], [frequency - code * 1e7] * 3) for code in range(16)}


def test_ramp_gives_the_curve_within_a_twentieth_of_a_percent():
    vtune, frequency, low, high = tables.ramp_samples(*_waveform(), VDD)
    assert low == pytest.approx(_curve(0.0), rel=2e-4)
    assert high == pytest.approx(_curve(VDD), rel=2e-4)
    (grid, values), worst = tables.code_table(vtune, frequency, low, high, VDD)
    assert worst <= tables.REFINE_SHARE * 1.5
    for at, value in zip(grid, values):
        assert value == pytest.approx(float(_curve(at)), rel=5e-4)
    probe = np.linspace(0, VDD, 97)
    table = {0: (grid, values)}
    worst_between = max(abs(tables.interpolate(table, 0, at) / _curve(at) - 1) for at in probe)
    assert worst_between < tables.INTERPOLATION_LIMIT


def test_shorter_lengths_reach_the_deck_and_the_reading():
    lengths = tables.Ramp(hold=3.0, ramp=20.0, tail=3.0)
    assert tables.ramp_times(lengths) == (5.0, 25.0, 28.0)
    deck = tables.ramp_deck(ngspice.corners(LIMITS)["tt"], lengths=lengths)
    assert "pwl(0 0 5.0n 0 25.0n 1.2 28.0n 1.2)" in deck and deck.count("tran 10p 28.0n 0 10p") == 16
    vtune, frequency, low, high = tables.ramp_samples(*_waveform(lengths=lengths), VDD, lengths)
    assert low == pytest.approx(_curve(0.0), rel=2e-4)
    assert high == pytest.approx(_curve(VDD), rel=2e-4)
    (grid, values), _ = tables.code_table(vtune, frequency, low, high, VDD, lengths)
    for at, value in zip(grid, values):
        assert value == pytest.approx(float(_curve(at)), rel=1e-3)

    # the default lengths read this run's tail as ramp
    with pytest.raises(TableError):
        tables.ramp_samples(*_waveform(lengths=lengths), VDD)


@pytest.mark.parametrize("change, message", [
    ({"ramp": 0.0}, "ramp of 0.0 ns"),
    ({"hold": -1.0}, "hold of -1.0 ns"),
    ({"settle": math.nan}, "settle of nan ns"),
    ({"tail": math.inf}, "tail of inf ns"),
    ({"tail_settle": 4.0}, "settling of 4.0 ns"),
    ({"tail_settle": -0.1}, "settling of -0.1 ns"),
])
def test_garbled_lengths_fail(change, message):
    with pytest.raises(TableError, match=message):
        tables.Ramp(**{"hold": 4.0, "ramp": 30.0, "tail": 4.0, **change})


def test_grid_is_denser_where_the_varactor_moves():
    vtune, frequency, low, high = tables.ramp_samples(*_waveform(), VDD)
    (grid, _), _ = tables.code_table(vtune, frequency, low, high, VDD)
    steps = np.diff(grid)
    middles = (np.array(grid[1:]) + np.array(grid[:-1])) / 2
    steep = steps[np.abs(middles - 0.5) < 0.2]
    flat = steps[middles > 0.95]
    assert steep.min() < flat.min()
    assert flat.min() == pytest.approx(tables.START_STEP_V)


@pytest.mark.parametrize("miss, passes", [(0.0019, True), (0.0021, False)])
def test_interpolation_limit(monkeypatch, miss, passes):
    # f = f0 (1 + a v^2) misses a straight line by a h^2 / 4 at the middle of a step h, nearly
    monkeypatch.setattr(tables, "LEAST_STEP_V", 1.0)
    step = tables.START_STEP_V
    slope = 4 * miss / step ** 2
    vtune = np.linspace(0.001, VDD - 0.001, 2000)

    def curve(at):
        return 2e9 * (1 + slope * (at % step - step / 2) ** 2)

    frequency = curve(vtune)
    if passes:
        _, worst = tables.code_table(vtune, frequency, curve(0.0), curve(VDD), VDD)
        assert worst == pytest.approx(miss, rel=0.05)
    else:
        with pytest.raises(TableError, match="misses the ramp"):
            tables.code_table(vtune, frequency, curve(0.0), curve(VDD), VDD)


def test_fit_needs_nearby_cycles():
    vtune = np.array([0.05, 0.075, 0.1, 0.125, 0.15, 0.175])
    assert tables.fitted(vtune, 2e9 + 1e8 * vtune, 0.1, 0.15) == pytest.approx(2.01e9)
    with pytest.raises(TableError, match="span"):
        tables.fitted(np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5]), np.full(6, 2e9), 0.25, 0.15)
    with pytest.raises(TableError, match="cycles on the ramp"):
        tables.fitted(vtune[:5], np.full(5, 2e9), 0.1, 0.15)


@pytest.mark.parametrize("ramp, span", [(30.0, 0.15), (15.0, 0.3)])
def test_fit_span_keeps_its_time_on_the_ramp(ramp, span):
    # six cycles 0.025 V apart at 30 ns span 0.125 V, and twice that at 15 ns
    lengths = tables.Ramp(ramp=ramp)
    assert lengths.fit_span(VDD) == pytest.approx(span)
    spacing = 0.025 * 30.0 / ramp
    vtune = np.arange(20) * spacing
    assert tables.fitted(vtune, 2e9 + 1e8 * vtune, 8.5 * spacing, lengths.fit_span(VDD)) == pytest.approx(
        2e9 + 1e8 * 8.5 * spacing)
    with pytest.raises(TableError, match="span"):
        tables.fitted(vtune * 1.25, np.full(20, 2e9), 8.5 * spacing, lengths.fit_span(VDD))


def test_short_run_fails():
    time, difference = _waveform()
    keep = time < 30e-9
    with pytest.raises(TableError, match="ends at"):
        tables.ramp_samples(time[keep], difference[keep], VDD)


def test_dead_tank_fails():
    time, _ = _waveform()
    with pytest.raises(TableError, match="whole cycles"):
        tables.ramp_samples(time, 1e-3 * np.exp(-time / 1e-9), VDD)


def test_table_round_trip(tmp_path):
    table = {code: ([0.0, 0.3, VDD], [2.5e9 - code * 2e7, 2.55e9 - code * 2e7, 2.6e9 - code * 2e7])
             for code in range(16)}
    _write(tmp_path / "tt.csv", table)
    read = tables.read_table(str(tmp_path / "tt.csv"), VDD)
    for code in range(16):
        assert read[code][0] == pytest.approx(table[code][0])
        assert read[code][1] == pytest.approx(table[code][1], rel=1e-7)
    assert tables.interpolate(read, 3, 0.15) == pytest.approx(2.525e9 - 6e7, rel=1e-7)
    with pytest.raises(TableError, match="outside"):
        tables.interpolate(read, 3, 1.25)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("2.4000000e+09", "2.4e+O9", 1), "not a number"),
    (lambda text: text.replace("code,vtune_v,frequency_hz", "code,frequency_hz,vtune_v"), "first row"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("5,")), "no rows for code 5"),
    (lambda text: text.replace("\n3,0.60000,", "\n3,0.00000,"), "does not rise"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("4,1.2")), "spans"),
    (lambda text: text.replace("\n6,0.60000,2.3400000e+09", "\n6,0.60000,-2.34e9"), "not a frequency"),
    (lambda text: text.replace("\n7,0.60000,", "\n16,0.70000,"), "not a 4-bit code"),
    (lambda text: text + "7,1.3,2e9,1\n", "3 fields"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "tt.csv"
    _write(path, _flat_table())
    path.write_text(change(path.read_text()))
    with pytest.raises(TableError, match=message):
        tables.read_table(str(path), VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.read_table(str(tmp_path / "tt.csv"), VDD)


def test_swings_and_corners(tmp_path):
    tables.write_swings(str(tmp_path / "swing.csv"), {"tt": 812.0, "ss_hot": 740.5}, "test")
    _write(tmp_path / "tt.csv", _flat_table())
    _, swings = tables.read_all(str(tmp_path), ["tt"])
    assert swings["tt"] == pytest.approx(812.0)
    with pytest.raises(TableError, match="no swing for corner ff_cold"):
        tables.read_all(str(tmp_path), ["tt", "ff_cold"])
    with pytest.raises(TableError, match="cannot read"):
        tables.read_all(str(tmp_path), ["tt", "ss_hot"])
    (tmp_path / "swing.csv").write_text("corner,swing_mv\ntt,812 mV\n")
    with pytest.raises(TableError, match="expected"):
        tables.read_swings(str(tmp_path / "swing.csv"))
    (tmp_path / "swing.csv").write_text("corner,swing_mv\ntt,-5\n")
    with pytest.raises(TableError, match="not a swing"):
        tables.read_swings(str(tmp_path / "swing.csv"))


def test_decks():
    corner = ngspice.corners(LIMITS)["ss_hot"]
    ramp = tables.ramp_deck(corner)
    assert ramp.startswith("* lcvco frequency table")
    assert ramp.count("tran 10p") == 16 and ramp.count("wrdata wave_") == 16
    start, end, stop = tables.ramp_times()
    assert f"pwl(0 0 {start}n 0 {end}n 1.2 {stop}n 1.2)" in ramp
    assert "mos_ss" in ramp and "cap_wcs" in ramp and ".temp 125" in ramp
    # code 5 sets B0 and B2
    block = ramp.split("wrdata wave_4.txt")[1].split("wrdata wave_5.txt")[0]
    assert "alter vb0 dc = 1.2" in block and "alter vb1 dc = 0" in block and "alter vb2 dc = 1.2" in block
    stepped = tables.stepped_deck(corner, [(15, 0.3)])
    assert "alter vtune dc = 0.3" in stepped and "alter vb3 dc = 1.2" in stepped
    startup = tables.startup_deck(corner)
    assert startup.startswith("lcvco start-up")
    assert "{vdd}" not in startup and startup.index("mos_ss") < startup.index("Xdut")
