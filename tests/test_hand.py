import math

import pytest

from galena_tank.lcvco import hand
from galena_tank.osc.ngspice import CharacteriseError

OP = {"gm_n": 10e-3, "gds_n": 0.8e-3, "gm_p": 9e-3, "gds_p": 0.5e-3, "i_tail": 1.4e-3, "v_bias": 0.42,
      "v_outp": 0.69, "v_outn": 0.69}
LOG = "\n".join([
    "@n.xdut.xcore.xpn.xm1.nsg13_lv_nmos[gm] = 1.0e-02",
    "@n.xdut.xcore.xpn.xm1.nsg13_lv_nmos[gds] = 8.0e-04",
    "@n.xdut.xcore.xpp.xm1.nsg13_lv_pmos[gm] = 9.0e-03",
    "@n.xdut.xcore.xpp.xm1.nsg13_lv_pmos[gds] = 5.0e-04",
    "@n.xdut.xcore.xtm.xt.nsg13_lv_nmos[ids] = 1.4e-03",
    "v(xdut.xcore.xtm.bias) = 4.2e-01",
    "v(outp) = 6.9e-01",
    "v(outn) = 6.9e-01",
])


def _worked(**changes):
    args = dict(op=OP, tank_conductance=2e-3, frequency=2e9, inductance=3.246e-9, resistance=5000.0, ratio=10,
                vdd=1.2, bias_settling=2e-9)
    args.update(changes)
    return hand.hand(**args)


def test_swing_is_differential_peak():
    worked = _worked()
    reference = (1.2 - 0.42) / 5000
    rp = 1 / (2e-3 + (0.8e-3 + 0.5e-3) / 2)
    assert worked["swing_mv"] == pytest.approx(4 / math.pi * 10 * reference * rp * 1e3)
    assert worked["i_core_ma"] == pytest.approx(11 * reference * 1e3)


def test_start_up_grows_from_the_decayed_seed():
    worked = _worked()
    capacitance = 1 / ((2 * math.pi * 2e9) ** 2 * 3.246e-9)
    conductance = 2e-3 + 0.65e-3
    growth = ((10e-3 + 9e-3) / 2 - conductance) / (2 * capacitance)
    seed = hand.KICK_C / capacitance * math.exp(-2e-9 * 2e-3 / (2 * capacitance))
    expected = 2e-9 + math.log(0.9 * worked["swing_mv"] * 1e-3 / seed) / growth
    assert worked["startup_ns"] == pytest.approx(expected * 1e9)


def test_loop_gain_under_one_fails():
    weak = dict(OP, gm_n=1e-3, gm_p=1e-3)
    with pytest.raises(CharacteriseError, match="under 1"):
        _worked(op=weak)


@pytest.mark.parametrize("name, tolerance", [("swing_mv", 0.20), ("i_core_ma", 0.20), ("startup_ns", 1 / 3)])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_limit_either_side(name, tolerance, sign):
    simulated = {"swing_mv": 900.0, "startup_ns": 9.0, "i_core_ma": 1.6}
    inside = dict(simulated)
    inside[name] = simulated[name] * (1 + sign * (tolerance - 0.001))
    outside = dict(simulated)
    outside[name] = simulated[name] * (1 + sign * (tolerance + 0.001))
    met = {row[0]: row[5] for row in hand.compare(simulated, inside)}
    assert all(met.values())
    met = {row[0]: row[5] for row in hand.compare(simulated, outside)}
    assert not met[name] and sum(not value for value in met.values()) == 1


def test_missing_figure_fails():
    with pytest.raises(CharacteriseError, match="no startup_ns"):
        hand.compare({"swing_mv": 900.0, "i_core_ma": 1.6}, {"swing_mv": 900.0, "startup_ns": 9.0, "i_core_ma": 1.6})


def test_operating_point_read_back():
    assert hand.operating_point(LOG) == pytest.approx(OP)


def test_operating_point_garbled_fails():
    with pytest.raises(CharacteriseError, match="no v\\(outn\\)"):
        hand.operating_point(LOG.replace("v(outn) = 6.9e-01", "v(outn) = six"))


def test_operating_point_without_current_fails():
    with pytest.raises(CharacteriseError, match="i_tail is 0"):
        hand.operating_point(LOG.replace("1.4e-03", "0"))
