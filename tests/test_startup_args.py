import math
import os
import subprocess
import sys

import numpy as np
import pytest

from galena_tank.osc import startup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 1.2
STEP = 5e-12
EN_AT = 5.1e-9
# ringvco's post script reads the last 8 ns and needs 10 whole cycles in them
WINDOW_NS = 8.0
CYCLES = 10


def _frequency(cycles, window_ns=WINDOW_NS):
    """A frequency whose rising crossings fall cycles + 1 times in the final window, a quarter period from
    either end of it."""
    return (cycles + 0.5) / (window_ns * 1e-9)


def _waveform(stop=40e-9, cycles=12, window_ns=WINDOW_NS, final=0.8, tau=1e-9, supply=lambda t: 2e-3, offset=0.0):
    """Columns of a bench run: time, OUTP, OUTN, I(VDD), EN, growing from EN to a differential amplitude final."""
    time = np.arange(0, stop + STEP / 2, STEP)
    frequency = _frequency(cycles, window_ns)
    # a rising crossing a quarter period after the window opens
    first = time[-1] - window_ns * 1e-9 + 0.25 / frequency
    seed = 60e-6
    grown = seed * np.exp(np.clip(time - EN_AT, 0, None) / tau) if tau > 0 else np.full(time.shape, seed)
    amplitude = final * grown / np.sqrt(final ** 2 + grown ** 2)
    difference = amplitude * np.sin(2 * math.pi * frequency * (time - first)) + offset
    enable = np.clip((time - 5e-9) / 100e-12, 0, 1) * VDD
    current = np.where(time > EN_AT, -np.array([supply(t) for t in time]), -1e-9)
    return np.column_stack([time, 0.6 + difference / 2, 0.6 - difference / 2, current, enable])


def _save(folder, name, data):
    np.savetxt(folder / name, data)


def _main(monkeypatch, capsys, folder, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = startup.main(list(argv))
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


RING_ARGS = ("--window", "8", "--cycles", "10")


def test_synthetic_run_holds_the_cycles_it_was_made_with():
    data = _waveform(cycles=CYCLES)
    last = data[:, 0] >= data[-1, 0] - WINDOW_NS * 1e-9
    rising = startup.crossings(data[last, 0], data[last, 1] - data[last, 2], rising_only=True)
    assert len(rising) - 1 == CYCLES


# --window

@pytest.mark.parametrize("window, passes", [("20", False), ("19.99", True)])
def test_run_either_side_of_the_window(monkeypatch, capsys, tmp_path, window, passes):
    # a run of exactly 20 ns
    _save(tmp_path, "startup.txt", _waveform(stop=20e-9))
    code, figures, error = _main(monkeypatch, capsys, tmp_path, "--window", window, "--cycles", "10")
    if passes:
        assert code == 0, error
        assert figures["startup_ns"] < 255
    else:
        assert code != 0
        assert error == "error: the run is 20 ns, shorter than the 20.0 ns window\n"
        assert figures == {}


def test_default_window_is_longer_than_a_ring_run(monkeypatch, capsys, tmp_path):
    _save(tmp_path, "startup.txt", _waveform(stop=20e-9))
    code, _, error = _main(monkeypatch, capsys, tmp_path)
    assert code != 0
    assert "shorter than the 25.0 ns window" in error
    code, _, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS)
    assert code == 0, error


@pytest.mark.parametrize("window, expected", [("8", 2.5), ("16", 2.25)])
def test_window_sets_the_current_average(monkeypatch, capsys, tmp_path, window, expected):
    # 2 mA until 4 ns before the end and 3 mA after: (4 * 3 + 4 * 2) / 8 and (4 * 3 + 12 * 2) / 16
    _save(tmp_path, "startup.txt", _waveform(supply=lambda t: 3e-3 if t >= 36e-9 else 2e-3))
    code, figures, error = _main(monkeypatch, capsys, tmp_path, "--window", window, "--cycles", "10")
    assert code == 0, error
    assert figures["i_core_ma"] == pytest.approx(expected, abs=1e-3)


# --cycles

@pytest.mark.parametrize("cycles, started", [(CYCLES - 1, False), (CYCLES, True)])
def test_cycles_either_side_of_the_least(monkeypatch, capsys, tmp_path, cycles, started):
    _save(tmp_path, "startup.txt", _waveform(cycles=cycles))
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS)
    assert code == 0, error
    assert figures["swing_mv"] == pytest.approx(800, rel=0.01)
    if started:
        assert figures["startup_ns"] < 20
    else:
        assert figures["startup_ns"] == 255.0


@pytest.mark.parametrize("cycles, started", [(CYCLES - 1, False), (CYCLES, True)])
def test_measure_least_either_side(cycles, started):
    figures = startup.measure(_waveform(cycles=cycles), VDD, window_ns=WINDOW_NS, least=CYCLES)
    assert (figures["startup_ns"] < 255) == started
    if started:
        assert figures["f_ghz"] * 1e9 == pytest.approx(_frequency(cycles), rel=1e-4)
    else:
        assert math.isnan(figures["f_ghz"])


def test_default_cycles_are_more_than_a_ring_window_holds(monkeypatch, capsys, tmp_path):
    _save(tmp_path, "startup.txt", _waveform(cycles=12))
    code, figures, _ = _main(monkeypatch, capsys, tmp_path, "--window", "8")
    assert code == 0
    assert figures["startup_ns"] == 255.0


# --current

def _current_run(supply, **changes):
    """ringvco's second run: 25 ns at the code that draws most."""
    return _waveform(stop=25e-9, **{"supply": supply, **changes})


def _stepped(before, after):
    """before until 4 ns from the end of a 25 ns run, after from then on; the final window's average is
    (before + after) / 2."""
    return lambda t: after if t >= 21e-9 else before


@pytest.mark.parametrize("before, after, expected", [(4e-3, 3e-3, 3.5), (1e-3, 1.5e-3, 1.25)],
                         ids=["above", "below"])
def test_current_run_gives_the_current(monkeypatch, capsys, tmp_path, before, after, expected):
    # the start-up run draws 2 mA, and the second run's final window draws more or less than that
    _save(tmp_path, "startup.txt", _waveform())
    _save(tmp_path, "current.txt", _current_run(_stepped(before, after)))
    alone = _main(monkeypatch, capsys, tmp_path, *RING_ARGS)[1]
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code == 0, error
    assert alone["i_core_ma"] == pytest.approx(2.0, abs=1e-4)
    assert figures["i_core_ma"] == pytest.approx(expected, abs=1e-3)
    assert figures["startup_ns"] == alone["startup_ns"]
    assert figures["swing_mv"] == alone["swing_mv"]


@pytest.mark.parametrize("first, second", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_current_run_replaces_either_way(monkeypatch, capsys, tmp_path, first, second):
    _save(tmp_path, "startup.txt", _waveform(supply=lambda t: first))
    _save(tmp_path, "current.txt", _current_run(lambda t: second))
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code == 0, error
    assert figures["i_core_ma"] == pytest.approx(second * 1e3, abs=1e-4)


def test_current_of_a_start_up_run_that_never_started(monkeypatch, capsys, tmp_path):
    _save(tmp_path, "startup.txt", _waveform(tau=-1e-9))
    _save(tmp_path, "current.txt", _current_run(lambda t: 3e-3))
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code == 0, error
    assert figures["startup_ns"] == 255.0
    assert figures["i_core_ma"] == pytest.approx(3.0, abs=1e-4)


def test_current_file_missing(monkeypatch, capsys, tmp_path):
    _save(tmp_path, "startup.txt", _waveform())
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code != 0
    assert error.startswith(f"error: cannot read {tmp_path / 'current.txt'}")
    assert figures == {}


@pytest.mark.parametrize("text, words", [
    ("0 0.6 0.6 -1e-3 0\n1e-12 0.6 x -1e-3 0\n", "not a number"),
    ("0 0.6 0.6 -1e-3\n1e-12 0.6 0.6 -1e-3\n", "expected 5 columns, got 4"),
    ("", "holds no waveform"),
])
def test_current_file_garbled(monkeypatch, capsys, tmp_path, text, words):
    _save(tmp_path, "startup.txt", _waveform())
    (tmp_path / "current.txt").write_text(text)
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code != 0
    assert words in error
    assert figures == {}


DID_NOT_OSCILLATE = "error: the run of current.txt did not oscillate, so its current is no core current\n"


@pytest.mark.parametrize("changes", [
    {"tau": -1e-9},                 # a kick that dies away
    {"tau": 0, "offset": 0.9},      # latched
    {"final": 0.399},               # under 400 mV
    {"cycles": CYCLES - 1},         # one cycle short in the final window
], ids=["dead", "latched", "small", "one_cycle_short"])
def test_current_run_that_never_oscillated_fails(monkeypatch, capsys, tmp_path, changes):
    _save(tmp_path, "startup.txt", _waveform())
    _save(tmp_path, "current.txt", _current_run(lambda t: 3e-3, **changes))
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code != 0
    assert error == DID_NOT_OSCILLATE
    assert figures == {}


@pytest.mark.parametrize("changes", [{"final": 0.401}, {"cycles": CYCLES}], ids=["swing", "cycles"])
def test_current_run_just_inside_passes(monkeypatch, capsys, tmp_path, changes):
    _save(tmp_path, "startup.txt", _waveform())
    _save(tmp_path, "current.txt", _current_run(lambda t: 3e-3, **changes))
    code, figures, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code == 0, error
    assert figures["i_core_ma"] == pytest.approx(3.0, abs=1e-4)


def test_current_run_shorter_than_the_window_fails(monkeypatch, capsys, tmp_path):
    _save(tmp_path, "startup.txt", _waveform())
    _save(tmp_path, "current.txt", _waveform(stop=8e-9))
    code, _, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code != 0
    assert "shorter than the 8.0 ns window" in error


def test_start_up_file_missing_with_a_current_run(monkeypatch, capsys, tmp_path):
    _save(tmp_path, "current.txt", _current_run(lambda t: 3e-3))
    code, _, error = _main(monkeypatch, capsys, tmp_path, *RING_ARGS, "--current", "current.txt")
    assert code != 0
    assert "cannot read" in error and "startup.txt" in error


def _command(folder, *argv):
    return subprocess.run([sys.executable, "-m", "galena_tank.osc.startup", *argv], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2",
                               "PYTHONPATH": os.path.join(ROOT, "src")})


# A window or cycle count that is not a positive number must be refused with an error line, not read as figures.
@pytest.mark.parametrize("argv", [
    ("--window", "eight"), ("--window", "0"), ("--window", "-8"), ("--window", "nan"),
    ("--cycles", "ten"), ("--cycles", "2.5"), ("--cycles", "0"), ("--cycles", "-1"),
], ids=["window_word", "window_0", "window_negative", "window_nan", "cycles_word", "cycles_fraction", "cycles_0",
        "cycles_negative"])
def test_garbled_argument_fails(tmp_path, argv):
    _save(tmp_path, "startup.txt", _waveform())
    result = _command(tmp_path, *RING_ARGS, *argv)
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    assert "Traceback" not in result.stderr, result.stderr
    assert "error:" in result.stderr


def test_post_script_as_signoff_runs_it(tmp_path):
    _save(tmp_path, "startup.txt", _waveform())
    _save(tmp_path, "current.txt", _current_run(_stepped(4e-3, 3e-3)))
    result = _command(tmp_path, *RING_ARGS, "--current", "current.txt")
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == ["startup_ns", "swing_mv", "i_core_ma"]
    assert float(lines[2][1]) == pytest.approx(3.5, abs=1e-3)
