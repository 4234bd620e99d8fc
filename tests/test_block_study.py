import os

import pytest

from galena_tank import merged, netlist
from galena_tank.design import load
from galena_tank.inductor.extract import ExtractionError
from galena_tank.lcvco import block_study
from galena_tank.osc.ngspice import CharacteriseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = load(os.path.join(ROOT, "design", "lcvco.yaml"))


def _results(frequency=2.0, swing=900.0, current=1.6, tune=2.4):
    base = {"startup_ns": 9.0, "cpu_s": 1.0, "cpu_s_per_ns": 0.1}
    return {
        ("core_merged", "startup"): {**base, "f_ghz": 2.0, "swing_mv": 900.0, "i_core_ma": 1.6},
        ("core_signoff", "startup"): {**base, "f_ghz": frequency, "swing_mv": swing, "i_core_ma": current},
        ("core_merged", "tune"): {**base, "f_ghz": 2.4},
        ("core_signoff", "tune"): {**base, "f_ghz": tune},
    }


def test_equal_extractions_agree():
    _, misses = block_study.compare(_results())
    assert misses == []


@pytest.mark.parametrize("changes, missed", [
    ({"frequency": 2.0 / 1.0099}, []),
    ({"frequency": 2.0 / 1.0101}, ["start-up frequency"]),
    ({"frequency": 2.0 / 0.9901}, []),
    ({"frequency": 2.0 / 0.9899}, ["start-up frequency"]),
    ({"swing": 900.0 / 1.0299}, []),
    ({"swing": 900.0 / 1.0301}, ["swing"]),
    ({"current": 1.6 / 0.9699}, ["supply current"]),
    ({"tune": 2.4 / 1.0101}, ["tuning frequency"]),
])
def test_each_limit_either_side(changes, missed):
    _, misses = block_study.compare(_results(**changes))
    assert misses == missed


def test_missing_run_fails():
    results = _results()
    del results[("core_signoff", "tune")]
    with pytest.raises(KeyError):
        block_study.compare(results)


def test_tuning_frequency_needs_ten_cycles():
    import numpy as np
    time = np.arange(0, 9e-9, 1e-12)
    wave = np.sin(2 * np.pi * 2.4e9 * time)
    data = np.column_stack([time, wave / 2, -wave / 2, time * 0, time * 0])
    with pytest.raises(Exception, match="whole cycles"):
        block_study.tuning_frequency(data)
    longer = np.arange(0, 14e-9, 1e-12)
    wave = np.sin(2 * np.pi * 2.4e9 * longer)
    data = np.column_stack([longer, wave / 2, -wave / 2, longer * 0, longer * 0])
    assert block_study.tuning_frequency(data) == pytest.approx(2.4e9, rel=1e-4)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(block_study, "signoff_extraction", lambda out, limits: "absent.spice")
    with pytest.raises(CharacteriseError, match="no netlist"):
        block_study.study(str(tmp_path), 1, limits=os.path.join(ROOT, "signoff", "lcvco.limits.toml"))


# the spiral one level down in the block's schematic

def test_block_inductor_lands_on_the_tank_nodes():
    inductor, aliases = merged.spiral_instance(netlist.lcvco(DESIGN), "lcvco")
    words = inductor.split()
    assert words[1:5] == ["OUTP", "OUTN", "VSS", "inductor2"]
    assert aliases == {"la": "OUTP", "lb": "OUTN"}


def test_spiral_cell_keeps_its_own_ports():
    inductor, aliases = merged.spiral_instance(netlist.spiral(DESIGN), "spiral")
    assert inductor.split()[1:4] == ["LA", "LB", "VSS"]
    assert aliases == {}


def test_two_spirals_fail():
    text = netlist.lcvco(DESIGN).replace("XL OUTP OUTN VSS spiral", "XL OUTP OUTN VSS spiral\nXL2 OUTP OUTN VSS spiral")
    with pytest.raises(ExtractionError, match="2 inductor2 instances"):
        merged.spiral_instance(text, "lcvco")
