import os
import shutil

import numpy as np
import pytest

from galena_tank import netlist
from galena_tank.design import load
from galena_tank.lcvco import tail
from galena_tank.osc import ngspice
from galena_tank.osc.ngspice import CharacteriseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tail")


def _case(name):
    return os.path.join(CASES, name)


def _text(name):
    with open(_case(name)) as handle:
        return handle.read()


# waveforms at a 10 ps step, EN rising from 1.0 to 1.1 ns

def _waveform(shape, vdd=1.2, stop=50e-9):
    time = np.arange(0, stop + 1e-15, 10e-12)
    enable = np.clip((time - 1.0e-9) / 0.1e-9, 0, 1) * vdd
    return time, enable, shape(time)


def _exponential(final=0.4, constant=0.5e-9):
    def shape(time):
        return np.where(time > 1.05e-9, final * (1 - np.exp(-(time - 1.05e-9) / constant)), 0.0)
    return shape


def _glitch(size):
    base = _exponential(constant=0.2e-9)

    def shape(time):
        values = base(time)
        window = (time >= 20e-9) & (time < 21e-9)
        values[window] = 0.4 * (1 + size)
        return values
    return shape


# settling

def test_exponential_settles_at_ln_100_time_constants():
    result = tail.settling(*_waveform(_exponential()), 1.2)
    assert result["start"] == pytest.approx(1.05e-9, rel=1e-6)
    assert result["time"] == pytest.approx(0.5e-9 * np.log(100), rel=2e-3)
    assert result["final"] == pytest.approx(0.4)


def test_glitch_just_inside_the_band_is_ignored():
    result = tail.settling(*_waveform(_glitch(0.0099)), 1.2)
    assert result["time"] == pytest.approx(0.2e-9 * np.log(100), rel=1e-2)


def test_glitch_just_outside_the_band_counts():
    result = tail.settling(*_waveform(_glitch(0.0101)), 1.2)
    assert result["settled"] == pytest.approx(21e-9, abs=20e-12)


def test_ringing_that_never_settles_fails():
    def shape(time):
        return 0.4 + 0.02 * np.sin(2 * np.pi * time / 5e-9)
    with pytest.raises(CharacteriseError, match="never settles"):
        tail.settling(*_waveform(shape), 1.2)


def test_slow_ramp_fails():
    with pytest.raises(CharacteriseError, match="never settles"):
        tail.settling(*_waveform(lambda time: 0.4 * time / 50e-9), 1.2)


def test_late_step_inside_the_last_fifth_fails():
    # stop 50 ns, EN at 1.05 ns: the band must hold from 40.21 ns on
    def shape(time):
        return np.where(time < 41e-9, 0.35, 0.4)
    with pytest.raises(CharacteriseError, match="never settles"):
        tail.settling(*_waveform(shape), 1.2)


def test_enable_that_never_rises_fails():
    time, _, bias = _waveform(_exponential())
    with pytest.raises(CharacteriseError, match="EN never rises"):
        tail.settling(time, np.zeros_like(time), bias, 1.2)


def test_bias_that_ends_at_zero_fails():
    with pytest.raises(CharacteriseError, match="not on"):
        tail.settling(*_waveform(lambda time: np.zeros_like(time)), 1.2)


def test_bias_that_never_moves_fails():
    with pytest.raises(CharacteriseError, match="does not leave"):
        tail.settling(*_waveform(lambda time: np.full_like(time, 0.4)), 1.2)


def test_waveform_with_nan_fails():
    time, enable, bias = _waveform(_exponential())
    bias[100] = np.nan
    with pytest.raises(CharacteriseError, match="not finite"):
        tail.settling(time, enable, bias, 1.2)


# hand check

@pytest.mark.parametrize("apart,met", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_hand_check_at_the_limit(apart, met):
    # hand figure 10 x (1.2 - 0.2) V / 10 kohm = 1 mA
    result = tail.hand_check(10, 1.2, 0.2, 10e3, 1e-3 / (1 + apart))
    assert result["hand"] == pytest.approx(1e-3)
    assert result["difference"] == pytest.approx(apart)
    assert result["met"] is met


# worst over corners

@pytest.mark.parametrize("hot,cold,name", [(2e-9, 1e-9, "ss_hot"), (1e-9, 2e-9, "ff_hot")])
def test_worst_leakage_in_both_orders(hot, cold, name):
    assert tail.worst({"ss_hot": hot, "ff_hot": cold}) == (name, max(hot, cold))
    assert tail.worst({"ff_hot": cold, "ss_hot": hot}) == (name, max(hot, cold))


def test_worst_takes_the_magnitude():
    assert tail.worst({"tt": 1e-9, "ff_hot": -3e-9}) == ("ff_hot", -3e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        tail.worst({})


# ngspice output

def test_dc_table_read():
    figures = tail.dc_figures(tail.read_table(_case("dc_good.txt"), tail.DC_COLUMNS))
    assert figures["tail"][0.4] == pytest.approx(1.52991583e-3)
    assert figures["tail"][0.2] == pytest.approx(1.34895470e-3)
    assert figures["bias"] == pytest.approx(0.416830486)
    assert figures["supply"] == pytest.approx(1.54219241e-4)
    assert figures["tail_off"] == pytest.approx(6.00222215e-8)
    assert figures["resistance"] == pytest.approx(4951.44702)


@pytest.mark.parametrize("name,message", [
    ("dc_garbled.txt", "line 6 cannot be read"),
    ("dc_missing_column.txt", "line 2 cannot be read"),
    ("dc_empty.txt", "is empty"),
    ("no_such_file.txt", "no ngspice output"),
])
def test_bad_dc_table_fails(name, message):
    with pytest.raises(CharacteriseError, match=message):
        tail.read_table(_case(name), tail.DC_COLUMNS)


def test_short_sweep_fails():
    table = tail.read_table(_case("dc_short.txt"), tail.DC_COLUMNS)
    with pytest.raises(CharacteriseError, match="0 points at 0.5 V"):
        tail.dc_figures(table)


def test_wrong_columns_fail():
    with pytest.raises(CharacteriseError, match="expected time enable bias"):
        tail.read_table(_case("dc_good.txt"), tail.ENABLE_COLUMNS)


def test_garbled_waveform_fails():
    with pytest.raises(CharacteriseError, match="line 3 cannot be read"):
        tail.read_table(_case("enable_garbled.txt"), tail.ENABLE_COLUMNS)


def test_good_log_passes():
    log = _text("ngspice_good.txt")
    tail.check_log(log)
    assert tail.ngspice_version(log) == "45"


def test_log_with_error_fails():
    with pytest.raises(CharacteriseError, match="Error: RHS"):
        tail.check_log(_text("ngspice_no_bias.txt"))


def test_log_without_version_fails():
    with pytest.raises(CharacteriseError, match="version"):
        tail.ngspice_version("Circuit: * tail\n")


# kit resistance

def _kit(name):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models", name)
    with open(path) as handle:
        return handle.read()


def _resistance(width=1e-6, length=19e-6, bends=0, library="res_typ", model=None, corners=None):
    return tail.rppd_resistance(corners or _kit("cornerRES.lib"), model or _kit("resistors_mod.lib"),
                                width, length, bends, library)


def test_rppd_from_the_kit_formula():
    result = _resistance()
    assert result["sheet"] == 260.0
    assert result["body_width"] == pytest.approx(1.012e-6)
    assert result["head_resistance"] == pytest.approx(35.0)
    assert result["resistance"] == pytest.approx(260 * 19 / 1.012 + 70)


def test_rppd_with_a_bend():
    result = _resistance(bends=1)
    assert result["effective_length"] == pytest.approx(2 * 19e-6 + 2 / 1.85 * 1.006e-6 + 0.18e-6)


def test_rppd_takes_the_named_library():
    assert _resistance(library="res_wcs")["sheet"] == 286.0


def test_rppd_without_library_fails():
    corners = _kit("cornerRES.lib").replace("res_bcs", "res_other")
    with pytest.raises(CharacteriseError, match="no library res_bcs"):
        _resistance(library="res_bcs", corners=corners)


def test_rppd_with_another_formula_fails():
    model = _kit("resistors_mod.lib").replace("+leff=(b+1)*l", "+leff=(b+2)*l")
    with pytest.raises(CharacteriseError, match="leff"):
        _resistance(model=model)


def test_rppd_without_head_resistance_fails():
    model = _kit("resistors_mod.lib").replace("+rc=rz\n", "")
    with pytest.raises(CharacteriseError, match="no rc"):
        _resistance(model=model)


# netlist

@pytest.fixture(scope="module")
def design():
    return load(os.path.join(ROOT, "design", "lcvco.yaml"))


def test_reference_resistor_follows_the_design(design):
    geometry = tail.reference_resistor(netlist.tail_mirror(design))
    assert tail.spice_number(geometry["w"]) == pytest.approx(design.tail_mirror.resistor_width * 1e-6)
    assert tail.spice_number(geometry["l"]) == pytest.approx(design.tail_mirror.resistor_length * 1e-6)


def test_extracted_ports_in_another_order_fail(design, tmp_path):
    path = tmp_path / "tail_mirror.spice"
    path.write_text(netlist.tail_mirror(design).replace("tail_mirror TAIL EN VDD VSS", "tail_mirror EN TAIL VDD VSS"))
    with pytest.raises(CharacteriseError, match="ports are EN TAIL VDD VSS"):
        tail.mirror_netlist(design, tmp_path / "netlist", str(path))


def test_missing_extraction_fails(design, tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        tail.mirror_netlist(design, tmp_path / "netlist", str(tmp_path / "none.spice"))


# live, tt DC only

def test_tt_dc_point_and_hand_check(design, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing, so the tail mirror's DC point cannot run")
    corner = ngspice.corners(os.path.join(ROOT, "signoff", "lcvco.limits.toml"))["tt"]
    path, schematic = tail.mirror_netlist(design, tmp_path / "netlist")
    figures = tail.dc_run(corner, str(tmp_path / "dc"), tail.bench_values(path, schematic))
    resistor = tail.kit_resistance(schematic)
    assert resistor["resistance"] == pytest.approx(figures["resistance"], rel=1e-3)
    check = tail.hand_check(design.tail_mirror.ratio, corner["vdd"], figures["bias"], resistor["resistance"],
                            figures["tail"][0.4])
    assert check["met"]
    assert 1.2e-3 < figures["tail"][0.4] < 1.8e-3
