import os
import subprocess
import sys

import numpy as np
import pytest

from galena_tank.osc import ngspice, startup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 1.2
STEP = 5e-12
HOLD = 6e-9
RAMP = 100e-12
FREQUENCY = 2e9
EVERY = [(code, tuned) for code in range(16) for tuned in (False, True)]


def _controls(code, tuned, bits=4):
    return [VDD * tuned] + [VDD * ((code >> bit) & 1) for bit in range(bits - 1, -1, -1)]


def _swing_run(amplitudes=None, settings=EVERY, hold=HOLD, bits=4, latched=(), frequency=FREQUENCY, phase=0.0):
    """A run that holds each setting for hold with a differential amplitude in V (0.5 V unless given), the
    controls ramping over RAMP between settings."""
    amplitudes = amplitudes or {}
    rows = []
    for index, (code, tuned) in enumerate(settings):
        start = index * hold
        time = np.arange(start, start + hold - STEP / 2, STEP)
        amplitude = amplitudes.get((code, tuned), 0.5)
        if (code, tuned) in latched:
            difference = np.full(time.shape, amplitude)
        else:
            difference = amplitude * np.sin(2 * np.pi * frequency * time + phase)
        now = np.array(_controls(code, tuned, bits))
        before = np.array(_controls(*settings[index - 1], bits)) if index else now
        share = np.clip((time - start) / RAMP, 0, 1)[:, None]
        control = before + (now - before) * share
        rows.append(np.column_stack([time, 0.6 + difference / 2, 0.6 - difference / 2, control]))
    return np.vstack(rows)


def test_every_setting_reads_its_own_amplitude():
    amplitudes = {setting: 0.4 + 0.01 * index for index, setting in enumerate(EVERY)}
    swings = startup.setting_swings(_swing_run(amplitudes), VDD)
    assert set(swings) == set(EVERY)
    for setting, amplitude in amplitudes.items():
        assert swings[setting] == pytest.approx(amplitude * 1e3, rel=1e-3)


def test_code_bits_are_read_from_the_msb():
    # code 3 (B3..B0 = 0011) with VTUNE high alone is small, so neither code 12 nor a low VTUNE may take it
    swings = startup.setting_swings(_swing_run({(3, True): 0.3}), VDD)
    assert swings[(3, True)] == pytest.approx(300, rel=1e-3)
    assert swings[(12, True)] == pytest.approx(500, rel=1e-3)
    assert swings[(3, False)] == pytest.approx(500, rel=1e-3)


def test_only_the_final_window_of_a_setting_is_read():
    # the swing falls from 0.8 V to 0.45 V within each setting and has settled 2.5 ns before its end
    run = _swing_run()
    time, within = run[:, 0], run[:, 0] % HOLD
    difference = np.where(within < HOLD - 2.5e-9, 0.8, 0.45) * np.sin(2 * np.pi * FREQUENCY * time)
    run[:, 1], run[:, 2] = 0.6 + difference / 2, 0.6 - difference / 2
    swings = startup.setting_swings(run, VDD, window_ns=2)
    assert max(swings.values()) == pytest.approx(450, rel=1e-3)
    widened = startup.setting_swings(run, VDD, window_ns=3)
    assert min(widened.values()) == pytest.approx(800, rel=1e-3)


def test_a_setting_met_twice_keeps_the_lesser():
    twice = EVERY + [(5, True)]
    for first, second in ((0.45, 0.39), (0.39, 0.45)):
        amplitudes = {(5, True): first}
        run = _swing_run(amplitudes, settings=twice)
        # the second visit of code 5 with VTUNE high is the final setting
        last = run[:, 0] >= len(EVERY) * HOLD
        difference = second * np.sin(2 * np.pi * FREQUENCY * run[last, 0])
        run[last, 1], run[last, 2] = 0.6 + difference / 2, 0.6 - difference / 2
        assert startup.setting_swings(run, VDD)[(5, True)] == pytest.approx(390, rel=1e-3)


def test_a_latched_setting_reads_zero():
    swings = startup.setting_swings(_swing_run({(7, False): 0.9}, latched={(7, False)}), VDD)
    assert swings[(7, False)] == 0.0


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_three_ns_hold_a_whole_cycle_of_the_lowest_band(phase):
    # 0.7 GHz, under the ring's lowest band: 2.1 periods in 3 ns and 1.4 in 2 ns
    run = _swing_run(frequency=0.7e9, phase=phase)
    swings = startup.setting_swings(run, VDD, window_ns=3)
    assert min(swings.values()) > 490


def test_two_ns_can_miss_a_whole_cycle_of_the_lowest_band():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    least = [min(startup.setting_swings(_swing_run(frequency=0.7e9, phase=phase), VDD, window_ns=2).values())
             for phase in phases]
    assert min(least) == 0.0


def test_a_missing_setting_fails():
    with pytest.raises(startup.BenchError, match="never holds code 9 with VTUNE high"):
        startup.setting_swings(_swing_run(settings=[s for s in EVERY if s != (9, True)]), VDD)


def test_a_setting_shorter_than_the_window_fails():
    with pytest.raises(startup.BenchError, match="under the 2 ns window"):
        startup.setting_swings(_swing_run(hold=1.9e-9), VDD, window_ns=2)
    startup.setting_swings(_swing_run(hold=2.2e-9), VDD, window_ns=2)


def test_default_window_is_three_ns():
    with pytest.raises(startup.BenchError, match="under the 3 ns window"):
        startup.setting_swings(_swing_run(hold=2.9e-9), VDD)
    startup.setting_swings(_swing_run(hold=3.2e-9), VDD)


def test_a_control_between_the_rails_holds_no_setting():
    run = _swing_run()
    run[:, 4] = VDD / 2
    with pytest.raises(startup.BenchError, match="never holds code"):
        startup.setting_swings(run, VDD)


def test_too_few_columns_fail():
    with pytest.raises(startup.BenchError, match="4 columns"):
        startup.setting_swings(_swing_run()[:, :4], VDD)


# the post script

def _start_up_run():
    """A start-up run that has settled at 0.6 V, longer than a 12 ns window with 8 cycles."""
    time = np.arange(0, 30e-9, STEP)
    difference = 0.6 * np.sin(2 * np.pi * FREQUENCY * time) * (time > 5.2e-9)
    enable = np.clip((time - 5e-9) / RAMP, 0, 1) * VDD
    return np.column_stack([time, 0.6 + difference / 2, 0.6 - difference / 2, np.full(time.shape, -2e-3),
                            enable])


def _command(folder, *argv):
    return subprocess.run([sys.executable, "-m", "galena_tank.osc.startup", "--window", "12", "--cycles", "8",
                           *argv], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD),
                               "PYTHONPATH": os.path.join(ROOT, "src")})


def _figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("least, setting", [(0.399, (3, True)), (0.401, (15, False))])
def test_least_swing_replaces_the_start_up_run(tmp_path, least, setting):
    np.savetxt(tmp_path / "startup.txt", _start_up_run())
    np.savetxt(tmp_path / "swing.txt", _swing_run({setting: least, (0, False): 0.41}))
    result = _command(tmp_path, "--swing", "swing.txt")
    assert result.returncode == 0, result.stderr
    figures = _figures(result)
    assert figures["swing_mv"] == pytest.approx(least * 1e3, rel=1e-3)
    assert figures["swing_code"] == setting[0]
    assert figures["swing_vtune_v"] == (VDD if setting[1] else 0.0)
    alone = _figures(_command(tmp_path))
    assert alone["swing_mv"] == pytest.approx(600, rel=1e-3)
    assert "swing_code" not in alone


@pytest.mark.parametrize("text, words", [
    ("", "holds no waveform"),
    ("0 0.6 0.6 0 0 0 0 0\n1e-12 0.6 0.6 0 0 x 0 0\n", "not a number"),
    ("0 0.6 0.6 0 0 0 0 0\n1e-12 0.6 0.6 0 0 0 0\n", "expected 8 columns, got 7"),
])
def test_garbled_swing_run_fails(tmp_path, text, words):
    np.savetxt(tmp_path / "startup.txt", _start_up_run())
    (tmp_path / "swing.txt").write_text(text)
    result = _command(tmp_path, "--swing", "swing.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def test_missing_swing_run_fails(tmp_path):
    np.savetxt(tmp_path / "startup.txt", _start_up_run())
    result = _command(tmp_path, "--swing", "swing.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "swing.txt" in result.stderr


@pytest.mark.parametrize("window", ["0", "-2", "nan", "two"])
def test_garbled_swing_window_fails(tmp_path, window):
    np.savetxt(tmp_path / "startup.txt", _start_up_run())
    np.savetxt(tmp_path / "swing.txt", _swing_run())
    result = _command(tmp_path, "--swing", "swing.txt", "--swing-window", window)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr


# the ring's deck on a stand-in whose amplitude goes as 1 + 0.02 |code - 3| + 0.03 while VTUNE is low

RING_BENCH = os.path.join(ROOT, "bench", "ringvco", "startup.sp")
RING_STANDIN = os.path.join(ROOT, "tests", "cases", "startup", "ring_standin.spice")
RING_POST = ("--current", "current.txt", "--swing", "swing.txt")


def _standin_share(code, tuned):
    return 1 + 0.02 * abs(code - 3) + 0.03 * (not tuned)


def _ring_deck(text):
    title, body = text.split("\n", 1)
    with open(RING_STANDIN) as handle:
        standin = handle.read()
    return "\n".join([title, standin, body.replace("{vdd}", str(VDD))])


def _run_ring_deck(folder, text):
    log, _ = ngspice.run_timed(str(folder), _ring_deck(text))
    ngspice.check_log(log)
    return startup.setting_swings(startup.read_waveform(folder / "swing.txt", columns=None), VDD)


def test_ring_deck_holds_every_setting_long_enough(tmp_path):
    swings = _run_ring_deck(tmp_path, ngspice.bench_text(RING_BENCH))
    least = swings[(3, True)]
    for (code, tuned), swing in swings.items():
        assert swing / least == pytest.approx(_standin_share(code, tuned), rel=2e-3), (code, tuned)
    result = _command(tmp_path, *RING_POST)
    assert result.returncode == 0, result.stderr
    figures = _figures(result)
    assert figures["swing_code"] == 3
    assert figures["swing_vtune_v"] == VDD
    assert figures["swing_mv"] == pytest.approx(least, rel=1e-4)


def test_ring_deck_writing_its_bits_from_the_lsb_reads_another_code(tmp_path):
    # a copy of the deck that writes B0 first, so code 3 (0011) is read as code 12 (1100)
    text = ngspice.bench_text(RING_BENCH)
    written = "v(vtune) v(b3) v(b2) v(b1) v(b0)"
    assert written in text
    swings = _run_ring_deck(tmp_path, text.replace(written, "v(vtune) v(b0) v(b1) v(b2) v(b3)"))
    assert min(swings, key=swings.get) == (12, True)
