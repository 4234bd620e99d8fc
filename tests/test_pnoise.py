import math
import os

import numpy as np
import pytest

from galena_tank.lcvco import pnoise_study
from galena_tank.osc import pnoise
from galena_tank.osc.pnoise import NoiseError
from galena_tank.osc.startup import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAMES = ["frequency", "inoise_spectrum", "onoise_n.xdut.x0.nsg13_lv_pmos", "onoise_n.xdut.x0.nsg13_lv_pmos_idid",
         "onoise_n.xdut.x9.nsg13_lv_nmos", "onoise_n.xdut.x9.nsg13_lv_nmos_idid", "onoise_r.xdut.x318.r1",
         "onoise_r.xdut.x318.r1_thermal", "onoise_spectrum"]
VALUES = ["2.400000000000000e+09", "1.000000000000000e-11", "6.000000000000000e-10", "6.000000000000000e-10",
          "8.000000000000000e-10", "8.000000000000000e-10", "0.000000000000000e+00", "0.000000000000000e+00",
          "1.000000000000000e-09"]


def _raw_text():
    """An ascii noise rawfile as ngspice writes it: a 100 ohm tank, PMOS 6e-10 and NMOS 8e-10 V/sqrt(Hz)."""
    lines = ["Title: lcvco noise at the operating point, referred to a current across the tank",
             "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(NAMES)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(NAMES)]
    lines += ["Values:", f" 0\t{VALUES[0]}"] + [f"\t{value}" for value in VALUES[1:]]
    return "\n".join(lines) + "\n"


@pytest.fixture
def raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(_raw_text())
    return path


def _phase_walk(c, frequency=2.4e9, step=10e-12, length=None, seed=3, floor=0.0):
    """A sine whose zero crossings diffuse with constant c, sampled every step."""
    length = length or pnoise.stop_ns() * 1e-9
    time = np.arange(0, length, step)
    random = np.random.default_rng(seed)
    # timing error as a random walk of variance c per second, turned into phase
    drift = np.cumsum(random.normal(0, math.sqrt(c * step), len(time)))
    phase = 2 * math.pi * frequency * (time - drift) + random.normal(0, floor, len(time))
    return time, 0.8 * np.sin(phase)


@pytest.mark.parametrize("c", [1e-18, 1e-17])
def test_known_diffusion_is_read_back_within_1_db(c):
    time, difference = _phase_walk(c)
    figures = pnoise.measure(time, difference, scale=1.0)
    expected = 10 * math.log10(2.4e9 ** 2 * c / 1e12)
    assert figures["pn_1mhz_dbc"] == pytest.approx(expected, abs=1.0)
    assert figures["f_hz"] == pytest.approx(2.4e9, rel=1e-4)
    assert figures["cycles"] >= 2400


def test_scale_is_taken_back_out():
    time, difference = _phase_walk(1e-17)
    plain = pnoise.measure(time, difference, scale=1.0)["pn_1mhz_dbc"]
    assert pnoise.measure(time, difference, scale=100.0)["pn_1mhz_dbc"] == pytest.approx(plain - 20)


def test_too_few_cycles_for_one_megahertz_fails():
    # 0.9 us after settling holds about 2160 cycles, short of one period of 1 MHz
    time, difference = _phase_walk(1e-17, length=(pnoise.SETTLE_NS + 900) * 1e-9)
    with pytest.raises(NoiseError, match="needed to span one period"):
        pnoise.measure(time, difference, scale=1.0)


def test_enough_cycles_just_past_one_period():
    time, difference = _phase_walk(1e-17, length=(pnoise.SETTLE_NS + 1005) * 1e-9)
    assert pnoise.measure(time, difference, scale=1.0)["cycles"] >= 2400


def test_dead_tank_fails():
    time = np.arange(0, 1.04e-6, 1e-11)
    with pytest.raises(NoiseError, match="does not oscillate"):
        pnoise.measure(time, 1e-3 * np.exp(-time / 1e-9) + 1e-6, scale=1.0)


@pytest.mark.parametrize("frequency", [2.4e9, 2.3456e9, 2.1e9])
def test_clean_tank_reads_no_diffusion(frequency):
    # the 10 ps samples leave a timing error in each crossing that does not grow with the lag
    time = np.arange(0, 1.04e-6, 1e-11)
    try:
        figure = pnoise.measure(time, np.sin(2 * math.pi * frequency * time), scale=1.0)["pn_1mhz_dbc"]
    except NoiseError as error:
        assert "does not grow" in str(error)
    else:
        assert figure < -160


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "pnoise.txt"
    path.write_text("0 0.1\n1e-11 0.2x\n")
    with pytest.raises(BenchError, match="not a number"):
        pnoise.read_difference(str(path))
    path.write_text("0 0.1 0.3\n1e-11 0.2 0.4\n")
    with pytest.raises(BenchError, match="columns"):
        pnoise.read_difference(str(path))
    with pytest.raises(BenchError, match="cannot read"):
        pnoise.read_difference(str(tmp_path / "none.txt"))


def test_phase_noise_of_a_known_constant():
    # f0^2 c / df^2 far from the corner
    assert pnoise.phase_noise_dbc(2.4e9, 1e-18) == pytest.approx(10 * math.log10(5.76e-12), abs=1e-6)


def test_device_densities_from_the_noise_output(raw):
    densities, total = pnoise.device_densities(pnoise.read_raw(str(raw)))
    assert set(densities) == {"n.xdut.x0.nsg13_lv_pmos", "n.xdut.x9.nsg13_lv_nmos", "r.xdut.x318.r1"}
    # the tank's gain is 1e-9 / 1e-11 = 100 ohm
    assert densities["n.xdut.x0.nsg13_lv_pmos"] == pytest.approx(36e-24)
    assert densities["n.xdut.x9.nsg13_lv_nmos"] == pytest.approx(64e-24)
    assert total == pytest.approx(100e-24)
    assert pnoise.grouped(densities) == pytest.approx({"pmos": 36e-24, "nmos": 64e-24, "resistors": 0.0})


def test_devices_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(_raw_text().replace("8.000000000000000e-10\n\t8.0", "9.000000000000000e-10\n\t8.0"))
    with pytest.raises(NoiseError, match="add up"):
        pnoise.device_densities(pnoise.read_raw(str(path)))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Values:", "Numbers:"), "no Values"),
    (lambda text: text.replace("No. Variables: 9", "No. Variables: 10"), "announced"),
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "one expected"),
    (lambda text: text.replace("\t1.000000000000000e-09", "\t1.0e-O9"), "not a number"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "values for"),
    (lambda text: text.replace("\t1.000000000000000e-11", "\tnan"), "not finite"),
])
def test_garbled_noise_output_fails(tmp_path, change, message):
    path = tmp_path / "noise.raw"
    path.write_text(change(_raw_text()))
    with pytest.raises(NoiseError, match=message):
        pnoise.read_raw(str(path))


def test_missing_spectrum_fails():
    with pytest.raises(NoiseError, match="no onoise_spectrum"):
        pnoise.device_densities({"inoise_spectrum": 1e-11})


def test_source_amplitude_gives_the_density():
    # trrandom held for one step has a one-sided density of 2 sigma^2 step
    deck = pnoise.transient_deck("h.spice", "n.spice", 1.2, {"nmos": 2e-23}, scale=1.0)
    sigma = float(deck.split("trrandom(2 20p 0 ")[1].split()[0])
    assert 2 * sigma ** 2 * 20e-12 == pytest.approx(2e-23, rel=1e-5)
    scaled = pnoise.transient_deck("h.spice", "n.spice", 1.2, {"nmos": 2e-23}, scale=100.0)
    assert float(scaled.split("trrandom(2 20p 0 ")[1].split()[0]) == pytest.approx(10 * sigma, rel=1e-5)


def test_leeson_against_the_tank_capacitance():
    # i^2 / (4 C^2 dw^2 A^2), with C from L and f0; Q cancels
    inductance, frequency, swing, density = 3.3e-9, 2.4e9, 0.9, 2e-22
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    expected = 10 * math.log10(density / (4 * capacitance ** 2 * (2 * math.pi * 1e6) ** 2 * swing ** 2))
    for quality in (5.0, 12.0):
        assert pnoise_study.leeson_dbc(density, frequency, inductance, quality, swing) == pytest.approx(expected, abs=1e-9)
