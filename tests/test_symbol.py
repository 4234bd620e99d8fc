import math
import os
import re
import resource
import time

import numpy as np
import pytest

from galena_tank.lcvco import block_study
from galena_tank.osc import ngspice, startup
from galena_tank.osc.startup import BenchError
from galena_tank.views import symbol, xschem
from galena_tank.views.symbol import SymbolError
from galena_tank.views.xschem import XschemError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "xschem")
TESTBENCH = os.path.join(CASES, "lcvco_tb.sch")
BUILT = os.path.join(ROOT, os.environ.get("BUILD", "build"))
NETLIST = os.path.join(BUILT, "netlist", "lcvco.spice")
MODEL = os.path.join(BUILT, "model", "inductor2.lib")
LIMITS = os.path.join(ROOT, "signoff", "lcvco.limits.toml")

PORTS = ["VDD", "VSS", "EN", "VTUNE", "B0", "B1", "B2", "B3", "OUTP", "OUTN"]
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "EN": "in", "VTUNE": "in", "B0": "in", "B1": "in", "B2": "in",
              "B3": "in", "OUTP": "out", "OUTN": "out"}
# the testbench's labels on the block's pins
NETS = {"VDD": "vdd", "VSS": "vss", "EN": "en", "VTUNE": "vtune", "B0": "b0", "B1": "b1", "B2": "b2", "B3": "b3",
        "OUTP": "outp", "OUTN": "outn"}


def _built(path, target):
    if not os.path.exists(path):
        pytest.fail(f"no {os.path.relpath(path, ROOT)}: run make {target} first")
    return path


def _pins(text):
    """Name, direction and centre of every pin of a .sym, in stored order."""
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$", text, re.MULTILINE):
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        pins.append((match.group(5), match.group(6), x, y))
    return pins


def _global_attributes(text):
    match = re.search(r"^K \{(.*?)\n\}$", text, re.MULTILINE | re.DOTALL)
    assert match, "no K block"
    return match.group(1)


# ports

def test_ports_in_the_netlist_order():
    assert symbol.ports(os.path.join(CASES, "shuffled.spice"), "lcvco") == [
        "OUTN", "VSS", "EN", "VTUNE", "B0", "B1", "B2", "B3", "VDD", "OUTP"]


def test_ports_of_the_built_block():
    assert symbol.ports(_built(NETLIST, "netlist"), "lcvco") == PORTS


@pytest.mark.parametrize("case, message", [
    ("no_lcvco.spice", "no .subckt lcvco"),
    ("cut_short.spice", "no .ends"),
    ("twice.spice", "defined twice"),
    ("absent.spice", "cannot read"),
])
def test_bad_netlist_fails_and_writes_nothing(tmp_path, case, message):
    out = tmp_path / "lcvco.sym"
    with pytest.raises(SymbolError, match=message):
        symbol.write(os.path.join(CASES, case), "lcvco", str(out))
    assert not out.exists()
    assert os.listdir(tmp_path) == []


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "lcvco.spice"
    path.write_bytes(b".subckt lcvco VDD\x00\xff\xfe VSS\n.ends\n")
    with pytest.raises(SymbolError, match="not a SPICE netlist"):
        symbol.ports(str(path), "lcvco")


def test_command_line_fails_without_a_symbol(tmp_path, capsys):
    out = tmp_path / "xschem" / "lcvco.sym"
    assert symbol.main(["--netlist", os.path.join(CASES, "no_lcvco.spice"), "--out", str(out)]) == 1
    assert "no .subckt lcvco" in capsys.readouterr().err
    assert not out.exists()


# drawing

@pytest.fixture
def written(tmp_path):
    out = tmp_path / "lcvco.sym"
    assert symbol.main(["--netlist", _built(NETLIST, "netlist"), "--cell", "lcvco", "--out", str(out)]) == 0
    return out.read_text()


def test_pins_in_port_order_with_their_directions(written):
    assert [(name, direction) for name, direction, _, _ in _pins(written)] == [
        (port, DIRECTIONS[port]) for port in PORTS]


def test_inputs_left_outputs_right_supplies_top_and_bottom(written):
    places = {name: (x, y) for name, _, x, y in _pins(written)}
    box = [tuple(map(float, line.split()[2:6])) for line in written.splitlines() if line.startswith("L 4")][:4]
    top = min(min(line[1], line[3]) for line in box)
    bottom = max(max(line[1], line[3]) for line in box)
    for port in PORTS:
        x, y = places[port]
        assert x % 10 == 0 and y % 10 == 0, f"{port} is off the 10-unit grid"
        if DIRECTIONS[port] == "in":
            assert x < 0 and top < y < bottom, port
        elif DIRECTIONS[port] == "out":
            assert x > 0 and top < y < bottom, port
    assert places["VDD"][0] == 0 and places["VDD"][1] < top
    assert places["VSS"][0] == 0 and places["VSS"][1] > bottom
    inputs = [places[port][1] for port in PORTS if DIRECTIONS[port] == "in"]
    assert inputs == sorted(inputs)
    assert "T {@symname}" in written and "T {@name}" in written


def test_format_calls_the_subcircuit_without_a_schematic(written):
    attributes = _global_attributes(written)
    assert "type=subcircuit" in attributes.splitlines()
    assert 'format="@name @pinlist @symname"' in attributes.splitlines()
    assert 'template="name=x1"' in attributes.splitlines()
    assert f'spice_sym_def=".include {os.path.abspath(NETLIST)}"' in attributes.splitlines()
    assert "schematic=" not in attributes.replace("spice_sym_def", "")


def test_symbol_named_after_another_cell_fails(tmp_path):
    with pytest.raises(SymbolError, match="lcvco.sym"):
        symbol.write(os.path.join(CASES, "shuffled.spice"), "lcvco", str(tmp_path / "vco.sym"))
    assert os.listdir(tmp_path) == []


def test_include_path_with_a_space_fails(tmp_path):
    with pytest.raises(SymbolError, match="include path"):
        symbol.write(os.path.join(CASES, "shuffled.spice"), "lcvco", str(tmp_path / "lcvco.sym"),
                     include="/a folder/lcvco.spice")
    assert not (tmp_path / "lcvco.sym").exists()


# netlist reading

def test_one_instance_read_through_continuations():
    text = "* title\nx1 a b\n+ c lcvco_core\nXDUT n1 n2 lcvco m=1\nVDD n1 0 1.2\n.end\n"
    assert xschem.instances(text, "lcvco") == [("XDUT", ["n1", "n2"])]
    assert xschem.connections(text, "lcvco", ["P", "Q"]) == {"P": "n1", "Q": "n2"}


@pytest.mark.parametrize("text, message", [
    ("* title\nVDD vdd 0 1.2\n.end\n", "found 0"),
    ("* title\nx1 a b lcvco\nx2 c d lcvco\n.end\n", "found 2"),
    ("* title\nx1 a lcvco\n.end\n", "1 nets"),
])
def test_instance_count_and_width_must_match(text, message):
    with pytest.raises(XschemError, match=message):
        xschem.connections(text, "lcvco", ["P", "Q"])


def test_deck_keeps_the_title_first():
    text = xschem.deck("** sch_path: tb.sch\nV1 a 0 1\n.end\n", [".include model.lib"])
    assert text.splitlines() == ["** sch_path: tb.sch", ".include model.lib", "V1 a 0 1", ".end"]
    with pytest.raises(XschemError, match="no .end"):
        xschem.deck("** sch_path: tb.sch\nV1 a 0 1\n", [])


# oscillation limits

@pytest.mark.parametrize("swing, frequency, missed", [
    (401.0, 2.4, []),
    (400.0, 2.4, ["swing"]),
    (900.0, 2.0, []),
    (900.0, 1.99, ["frequency"]),
    (900.0, 2.9, []),
    (900.0, 2.91, ["frequency"]),
    (300.0, 3.0, ["swing", "frequency"]),
    (float("nan"), float("nan"), ["swing", "frequency"]),
])
def test_each_limit_either_side(swing, frequency, missed):
    found = xschem.misses({"swing_mv": swing, "f_ghz": frequency})
    assert [word for word in ("swing", "frequency") if any(word in line for line in found)] == missed


def _wave(amplitude, frequency=2.4e9, stop=35e-9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    difference = amplitude * np.sin(2 * math.pi * frequency * time)
    return np.column_stack([time, 0.6 + difference / 2, 0.6 - difference / 2, time * 0, time * 0 + 1.2])


def test_oscillation_read_over_the_last_window():
    figures = xschem.oscillation(_wave(0.9, frequency=2.45e9))
    assert figures["swing_mv"] == pytest.approx(900.0, rel=1e-3)
    assert figures["f_ghz"] == pytest.approx(2.45, rel=1e-3)


def test_short_or_still_run_fails():
    with pytest.raises(BenchError, match="shorter than"):
        xschem.oscillation(_wave(0.9, stop=9e-9))
    with pytest.raises(BenchError, match="whole cycles"):
        xschem.oscillation(_wave(0.9, frequency=0.5e9))


def test_garbled_waveform_fails():
    with pytest.raises(BenchError):
        startup.read_waveform(os.path.join(ROOT, "tests", "cases", "startup", "garbled.txt"))


# xschem

def test_missing_xschem_fails(tmp_path, monkeypatch):
    with pytest.raises(XschemError, match="xschem"):
        xschem.netlist(TESTBENCH, str(tmp_path), [str(tmp_path)], executable="xschem-nokit")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(XschemError, match="xschem is not installed"):
        xschem.netlist(TESTBENCH, str(tmp_path), [str(tmp_path)])


def test_testbench_without_the_symbol_fails(tmp_path):
    with pytest.raises(XschemError, match="no symbol lcvco for x1"):
        xschem.netlist(TESTBENCH, str(tmp_path / "netlist"), [xschem.devices()])


def test_testbench_netlists_and_oscillates(tmp_path):
    netlist = _built(NETLIST, "netlist")
    model = _built(MODEL, "model")
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # symbol from the block's netlist, then the testbench's netlist
    symbols = tmp_path / "symbols"
    symbol.write(netlist, "lcvco", str(symbols / "lcvco.sym"))
    path = xschem.netlist(TESTBENCH, str(tmp_path / "netlist"), [xschem.devices(), str(symbols)])
    with open(path) as handle:
        text = handle.read()
    assert xschem.connections(text, "lcvco", PORTS) == NETS
    assert f".include {os.path.abspath(netlist)}" in text.splitlines()

    # short transient at tt
    corner = ngspice.corners(LIMITS)["tt"]
    deck = xschem.deck(text, [ngspice.models(corner), f".include {os.path.abspath(model)}"])
    wave, ngspice_s = block_study.run(str(tmp_path / "run"), deck)
    figures = xschem.oscillation(startup.read_waveform(wave))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (time.process_time() - started) + (after.ru_utime - children.ru_utime) + (after.ru_stime - children.ru_stime)
    print(f"\nlcvco_tb at tt: swing {figures['swing_mv']:.1f} mV, {figures['f_ghz']:.4f} GHz, "
          f"ngspice {ngspice_s:.2f} s, test {cpu_s:.2f} s CPU")
    assert xschem.misses(figures) == []
