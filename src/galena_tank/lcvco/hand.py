"""Hand figures for the start-up bench at tt: swing, start-up time and core current, against the simulated ones."""
import argparse
import json
import math
import os
import re
import sys

from .. import netlist, paths
from ..design import load
from ..osc import ngspice, startup
from ..osc.ngspice import CharacteriseError
from . import block_study, characterise, tail

# the start-up bench's own kick: 1 uA for 90 ps
KICK_C = 1e-6 * 90e-12
SETTLED_SHARE = startup.SETTLED_SHARE

SWING_TOLERANCE = 0.20
CURRENT_TOLERANCE = 0.20
STARTUP_TOLERANCE = 1 / 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

OP_DECK = """* lcvco schematic at its operating point, EN high, code 15, VTUNE = 0
{models}
.include {model}
.include {netlist}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VTUNE vtune 0 0
VB b 0 {vdd}
Xdut vdd 0 en vtune b b b b outp outn lcvco
.control
set num_threads=1
op
print @n.xdut.xcore.xpn.xm1.nsg13_lv_nmos[gm] @n.xdut.xcore.xpn.xm1.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xpp.xm1.nsg13_lv_pmos[gm] @n.xdut.xcore.xpp.xm1.nsg13_lv_pmos[gds]
print @n.xdut.xcore.xtm.xt.nsg13_lv_nmos[ids] v(xdut.xcore.xtm.bias) v(outp) v(outn)
quit
.endc
.end
"""

TANK_DECK = """* the tank's passive parts across OUTP and OUTN at the oscillation frequency
{models}
.include {model}
.include {spiral}
.include {netlist}
VDD vdd 0 {vdd}
VTUNE vtune 0 0
VB b 0 {vdd}
VCM cm 0 {common_mode}
RCMP outp cm 1meg
RCMN outn cm 1meg
XL outp outn 0 spiral
XB outp outn b b b b vdd 0 cap_bank
XV outp outn vtune 0 varactor
CLP outp 0 20f
CLN outn 0 20f
IAC outn outp dc 0 ac 1
"""


def _value(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise CharacteriseError(f"no {name} in the ngspice output")
    return float(match.group(1))


def operating_point(log):
    figures = {
        "gm_n": _value(log, "@n.xdut.xcore.xpn.xm1.nsg13_lv_nmos[gm]"),
        "gds_n": _value(log, "@n.xdut.xcore.xpn.xm1.nsg13_lv_nmos[gds]"),
        "gm_p": _value(log, "@n.xdut.xcore.xpp.xm1.nsg13_lv_pmos[gm]"),
        "gds_p": _value(log, "@n.xdut.xcore.xpp.xm1.nsg13_lv_pmos[gds]"),
        "i_tail": abs(_value(log, "@n.xdut.xcore.xtm.xt.nsg13_lv_nmos[ids]")),
        "v_bias": _value(log, "v(xdut.xcore.xtm.bias)"),
        "v_outp": _value(log, "v(outp)"),
        "v_outn": _value(log, "v(outn)"),
    }
    for name in ("gm_n", "gm_p", "i_tail"):
        if figures[name] <= 0:
            raise CharacteriseError(f"{name} is {figures[name]:g} at the operating point")
    return figures


def hand(op, tank_conductance, frequency, inductance, resistance, ratio, vdd, bias_settling):
    """Hand-calculation figures for swing, start-up time and core current.

    The tail current is the mirror ratio times the reference, and the pairs' output conductance is taken
    at the balanced operating point. Growth starts once BIAS has settled after EN, the seed having
    decayed in the passive tank meanwhile.
    """
    device = (op["gds_n"] + op["gds_p"]) / 2
    # each pair transistor is cut off for about half the cycle, which this second figure allows for
    halved = 1 / (tank_conductance + device / 2)
    conductance = tank_conductance + device
    rp = 1 / conductance
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    negative = (op["gm_n"] + op["gm_p"]) / 2
    growth = (negative - conductance) / (2 * capacitance)
    if growth <= 0:
        raise CharacteriseError(f"the small-signal loop gain is {negative / conductance:.3g}, under 1")
    reference = (vdd - op["v_bias"]) / resistance
    tail_current = ratio * reference
    swing = 4 / math.pi * tail_current * rp
    seed = KICK_C / capacitance * math.exp(-bias_settling * tank_conductance / (2 * capacitance))
    return {
        "rp_ohm": rp,
        "rp_halved_ohm": halved,
        "c_tank_f": capacitance,
        "loop_gain": negative / conductance,
        "growth_per_ns": growth * 1e-9,
        "seed_uv": seed * 1e6,
        "i_tail_ma": tail_current * 1e3,
        "swing_halved_mv": 4 / math.pi * tail_current * halved * 1e3,
        "swing_mv": swing * 1e3,
        "startup_ns": (bias_settling + math.log(SETTLED_SHARE * swing / seed) / growth) * 1e9,
        "i_core_ma": (ratio + 1) * reference * 1e3,
    }


def compare(simulated, worked):
    rows = []
    for name, tolerance in (("swing_mv", SWING_TOLERANCE), ("startup_ns", STARTUP_TOLERANCE),
                            ("i_core_ma", CURRENT_TOLERANCE)):
        if name not in simulated or name not in worked:
            raise CharacteriseError(f"no {name} to compare")
        difference = (worked[name] - simulated[name]) / simulated[name]
        rows.append((name, simulated[name], worked[name], difference, tolerance, abs(difference) <= tolerance))
    return rows


def study(out, corner_name="tt", limits="signoff/lcvco.limits.toml", design_path="design/lcvco.yaml"):
    design = load(design_path)
    corner = ngspice.corners(limits)[corner_name]
    vdd = corner["vdd"]
    merged = paths.build("merged", "lcvco.spice")
    for path in (paths.build("netlist", "lcvco.spice"), block_study.model_path(), block_study.spiral_path(), merged):
        if not os.path.exists(path):
            raise CharacteriseError(f"no {path}")

    # the start-up bench's figures on our own extraction
    wave, _ = block_study.run(os.path.join(out, "startup"), block_study.deck(
        "lcvco", merged, 15, 0.0, 1e-6, 60, corner))
    simulated = startup.measure(startup.read_waveform(wave), vdd, run_ns=startup.RUN_NS)

    models = ngspice.models(corner)
    schematic = os.path.abspath(paths.build("netlist", "lcvco.spice"))
    model = os.path.abspath(block_study.model_path())
    log = ngspice.run(os.path.join(out, "op"), OP_DECK.format(models=models, model=model, netlist=schematic,
                                                                    vdd=vdd))
    op = operating_point(log)
    common_mode = (op["v_outp"] + op["v_outn"]) / 2
    log = ngspice.run(os.path.join(out, "tank"), (TANK_DECK + block_study.TANK_ADMITTANCE).format(
        models=models, model=model, spiral=os.path.abspath(block_study.spiral_path()), netlist=schematic, vdd=vdd,
        common_mode=common_mode, frequency=simulated["f_ghz"] * 1e9))
    tank = characterise.parse_admittances(log, ["tank"], 1)["tank"][0]

    resistance = tail.kit_resistance(netlist.tail_mirror(design))["resistance"]
    inductance = characterise.model_inductance(block_study.model_path())
    path, schematic_text = tail.mirror_netlist(design, os.path.join(out, "mirror"))
    settling = tail.enable_run(corner, os.path.join(out, "enable"), tail.bench_values(path, schematic_text))
    worked = hand(op, tank.real, simulated["f_ghz"] * 1e9, inductance, resistance, design.tail_mirror.ratio, vdd,
                  settling["time"])
    worked["bias_settling_ns"] = settling["time"] * 1e9
    return simulated, op, tank, worked


def report(simulated, op, tank, worked, rows, command):
    lines = [f"# Hand figures against the start-up bench at tt", "", f"Made by `{command}`.", "",
             f"Operating point (schematic): gm_n = {op['gm_n'] * 1e3:.3f} mS, gds_n = {op['gds_n'] * 1e3:.3f} mS, "
             f"gm_p = {op['gm_p'] * 1e3:.3f} mS, gds_p = {op['gds_p'] * 1e3:.3f} mS, I(tail) = "
             f"{op['i_tail'] * 1e3:.3f} mA, V(BIAS) = {op['v_bias']:.4f} V, common mode {op['v_outp']:.4f} V.", "",
             f"Tank at {simulated['f_ghz']:.4f} GHz: G = {tank.real * 1e3:.4f} mS from the spiral, bank and varactor, "
             f"Rp = {worked['rp_ohm']:.1f} ohm with the pairs' gds ({worked['rp_halved_ohm']:.1f} ohm with half "
             f"of it, which gives {worked['swing_halved_mv']:.1f} mV), C = {worked['c_tank_f'] * 1e12:.4f} pF, "
             f"tail {worked['i_tail_ma']:.4f} mA, loop gain {worked['loop_gain']:.3f}, growth "
             f"{worked['growth_per_ns']:.4f} /ns from {worked['seed_uv']:.1f} uV after BIAS settles in "
             f"{worked['bias_settling_ns']:.2f} ns.", "",
             "| Figure | Simulated | Hand calculation | Difference | Limit | Met |", "|---|---|---|---|---|---|"]
    for name, first, second, difference, tolerance, met in rows:
        lines.append(f"| {name} | {first:.4g} | {second:.4g} | {difference * 100:+.1f}% | {tolerance * 100:.0f}% | "
                     f"{'yes' if met else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.hand")
    paths.add_argument(parser)
    parser.add_argument("--design", default="design/lcvco.yaml")
    parser.add_argument("--out", help="default BUILD/characterise/hand")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "hand")
    os.makedirs(args.out, exist_ok=True)
    command = "python -m galena_tank.lcvco.hand " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        simulated, op, tank, worked = study(args.out, design_path=args.design)
        rows = compare(simulated, worked)
    except (CharacteriseError, startup.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(simulated, op, tank, worked, rows, command.strip())
    with open(os.path.join(args.out, "hand.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, "hand.json"), "w") as handle:
        json.dump({"simulated": simulated, "op": op, "worked": worked}, handle, indent=1)
    print(text)
    misses = [row[0] for row in rows if not row[5]]
    if misses:
        print(f"error: the hand figures miss in {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
