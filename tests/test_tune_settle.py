import math
import re

import pytest

from galena_tank.osc import ngspice, tune
from galena_tank.osc.tune import BenchError

VDD = 1.2
STEP = 10e-12
SETTLE = 0.6e-9
RISES = 3
FLOOR = 1.2e9

# The behavioural ring runs at 1.40 GHz at code 0 and VTUNE = 0, 10 MHz more a code and 30 MHz more at the top of
# VTUNE. Every point stays under 1/0.6 ns, so each first rise after the settling time is its first period and
# code 0 at VTUNE = 0 is the last point to make its third rise.
BASE = 1.40e9
CODE_STEP = 10e6
VTUNE_SPAN = 30e6

SOURCES = """VDD vdd 0 {vdd}
VTUNE vtune 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
"""

CODE = "(v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3)) / {vdd}"
BEHAVIOURAL = f"""* frequency from the code and VTUNE, and a sine across the outputs that starts at once
BF f 0 v = {BASE:g} + {CODE_STEP:g} * {CODE} + {VTUNE_SPAN:g} * v(vtune) / {{vdd}}
RF f 0 1
BP outp 0 v = 0.6 + 0.25 * sin({2 * math.pi!r} * v(f) * time)
BN outn 0 v = 0.6 - 0.25 * sin({2 * math.pi!r} * v(f) * time)
"""

# an ideal tank of the ring's 40 fF, kicked as the ring's bench kicks it
LC_L = 323e-9
LC_C = 40e-15
IDEAL_LC = f"""L1 outp outn {LC_L:g}
C1 outp outn {{tune_tank}}
RP outp 0 1g
RN outn 0 1g
.param tune_tank = {LC_C:g}
IKICK outn outp pulse(0 {{0.5 * tune_tank / 90p}} 100p 10p 10p 80p 1)
"""


def _frequency(code, vtune):
    return BASE + CODE_STEP * code + VTUNE_SPAN * vtune / VDD


def _first_rise(frequency, after=SETTLE):
    """The sine rises through zero at whole periods."""
    return math.ceil(after * frequency) / frequency


def _run(folder, oscillator, floor=FLOOR):
    """The shared control on the oscillator at the ring's settings. Returns the log and its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bench.sp"
    deck.write_text("\n".join([
        "tune control below 1.8 GHz at the ring's settling time and rises",
        f".param vdd = {VDD}",
        SOURCES + oscillator,
        f".param tune_floor = {floor!r}",
        f".param tune_settle = {SETTLE!r}",
        f".param tune_rises = {RISES}",
        ".include $ROOT/bench/osc/tune.ctl",
        ".end",
    ]) + "\n")
    log, seconds = ngspice.run_timed(str(folder), ngspice.bench_text(str(deck)))
    ngspice.check_log(log)
    assert not re.search(r"(?mi)^\s*(error|warning)", log), log[-3000:]
    return log, seconds


def _values(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)]


def _order(path):
    """(code, VTUNE) of each line of tune.txt, in the order the control ran them."""
    keys = []
    for line in path.read_text().splitlines():
        words = line.split()
        bits = [float(word) for word in words[:4]]
        code = sum(1 << (3 - index) for index, bit in enumerate(bits) if math.isclose(bit, VDD))
        keys.append((code, float(words[4])))
    return keys


@pytest.fixture(scope="module")
def behavioural(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    log, seconds = _run(folder, BEHAVIOURAL)
    return folder, log, seconds


def test_every_point_within_a_thousandth(behavioural):
    folder, _, seconds = behavioural
    points = tune.read_points(str(folder / "tune.txt"), VDD)
    assert len(points) == 32
    for (code, vtune), frequency in points.items():
        assert frequency < 1.8e9
        assert frequency == pytest.approx(_frequency(code, vtune), rel=1e-3), (code, vtune)
    assert seconds < 5


def test_slowest_point_read(behavioural):
    folder, _, _ = behavioural
    points = tune.read_points(str(folder / "tune.txt"), VDD)
    assert min(points.values()) == points[(0, 0.0)]
    assert points[(0, 0.0)] == pytest.approx(BASE, rel=1e-3)


def test_rises_counted_from_the_decks_settling_time(behavioural):
    # 0.6 ns from the deck, not lcvco's 2 ns: the first rise read is the first whole period after 0.6 ns
    folder, log, _ = behavioural
    keys = _order(folder / "tune.txt")
    firsts, lasts = _values(log, "tu_first"), _values(log, "tu_last")
    assert len(firsts) == len(lasts) == len(keys) == 32
    for key, first, last in zip(keys, firsts, lasts):
        frequency = _frequency(*key)
        assert first == pytest.approx(_first_rise(frequency), abs=1e-12), key
        assert last == pytest.approx(_first_rise(frequency) + (RISES - 1) / frequency, abs=1e-12), key


def test_each_run_stops_at_its_last_rise(behavioural):
    _, log, _ = behavioural
    ends, lasts = _values(log, "tu_end"), _values(log, "tu_last")
    assert all(last < end <= last + STEP * 1.001 for end, last in zip(ends, lasts))
    assert max(ends) < SETTLE + RISES / FLOOR


def test_ideal_lc_within_a_thousandth(tmp_path):
    _, seconds = _run(tmp_path, IDEAL_LC)
    points = tune.read_points(str(tmp_path / "tune.txt"), VDD)
    expected = 1 / (2 * math.pi * math.sqrt(LC_L * LC_C))
    assert 1.39e9 < expected < 1.41e9
    assert len(points) == 32
    assert all(frequency == pytest.approx(expected, rel=1e-3) for frequency in points.values())
    assert seconds < 5


# the floor's run limit either side of the slowest point's third rise

THIRD_RISE = _first_rise(BASE) + (RISES - 1) / BASE


def _floor(limit):
    """The tune_floor whose run limit is limit."""
    return RISES / (limit - SETTLE)


def test_floor_just_low_enough_reads_the_slowest_point(tmp_path):
    _run(tmp_path, BEHAVIOURAL, floor=_floor(THIRD_RISE + 1.5 * STEP))
    points = tune.read_points(str(tmp_path / "tune.txt"), VDD)
    assert points[(0, 0.0)] == pytest.approx(BASE, rel=1e-3)


def test_floor_just_too_high_makes_the_slowest_point_short(tmp_path):
    limit = THIRD_RISE - 0.2 * STEP
    _run(tmp_path, BEHAVIOURAL, floor=_floor(limit))
    lines = (tmp_path / "tune.txt").read_text().splitlines()
    assert len(lines) == 32
    short = [line for line in lines if "short" in line]
    assert len(short) == 1
    words = short[0].split()
    assert words[:7] == ["0", "0", "0", "0", "0", "short", "2"]
    assert float(words[7]) == pytest.approx(limit, rel=1e-5)
    with pytest.raises(BenchError, match=re.escape(
            f"code 0 at VTUNE = 0 V made only 2 rising crossings after its settling time by the run limit of "
            f"{limit * 1e9:.4g} ns") + "$"):
        tune.read_points(str(tmp_path / "tune.txt"), VDD)


def test_floor_far_too_high_makes_every_point_short(tmp_path):
    # a 1 ns run after settling holds two rises at 1.4 GHz and fewer than three at 1.75 GHz
    _run(tmp_path, BEHAVIOURAL, floor=3e9)
    lines = (tmp_path / "tune.txt").read_text().splitlines()
    assert len(lines) == 32 and all(line.split()[5] == "short" for line in lines)
    with pytest.raises(BenchError, match="code 0 at VTUNE = 0 V made only 2 rising crossings after its settling time "
                                         "by the run limit of 1.6 ns, and 31 more points fell short"):
        tune.read_points(str(tmp_path / "tune.txt"), VDD)
