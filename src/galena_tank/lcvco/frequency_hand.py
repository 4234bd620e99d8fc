"""Oscillation frequency against 1/(2 pi sqrt(L C)), with C from the extracted core at its operating point."""
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from ..osc import ngspice, startup
from ..osc.ngspice import CharacteriseError
from . import block_study, characterise

CODES = (0, 7, 15)
TOLERANCE = 0.05

# The tank capacitance is read with the spiral's series branch left out. A 1 H inductor holds OUTP and
# OUTN together at DC so that the pairs sit at their balanced point, and is open at the tank frequency.
CAPACITANCE_DECK = """* tank capacitance of the extracted core at its operating point, code {code}, VTUNE = 0
{models}
.include {core}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VTUNE vtune 0 0
VB0 b0 0 {b0}
VB1 b1 0 {b1}
VB2 b2 0 {b2}
VB3 b3 0 {b3}
Xdut outp outn vtune en b0 b1 b2 b3 vdd 0 lcvco_core
LDC outp outn 1
{shunt}
CSERIES outp outn {series}
CLP outp 0 20f
CLN outn 0 20f
IAC outn outp dc 0 ac 1
"""


def spiral_parts(path):
    """The spiral's series capacitance and its shunt branches, from our own spiral extraction."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    shunt = [line.strip() for line in text.splitlines() if re.match(r"^[CR]spiral_", line.strip())]
    if len(shunt) != 6:
        raise CharacteriseError(f"{path}: expected six shunt elements, found {len(shunt)}")
    renamed = [line.replace(" LA ", " outp ").replace(" LB ", " outn ").replace(" VSS", " 0") for line in shunt]
    return renamed


def series_capacitance(model_path):
    try:
        with open(model_path) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read {model_path}: {error.strerror}") from None
    found = re.findall(r"^C\S*\s+LA\s+LB\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CharacteriseError(f"{model_path}: expected one series capacitor, found {len(found)}")
    return float(found[0])


def hand_frequency(inductance, capacitance):
    if inductance <= 0 or capacitance <= 0:
        raise CharacteriseError(f"L = {inductance:g} H and C = {capacitance:g} F give no frequency")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def compare(simulated, worked, tolerance=TOLERANCE):
    rows = []
    for code in sorted(simulated):
        if code not in worked:
            raise CharacteriseError(f"no hand figure for code {code}")
        difference = (worked[code] - simulated[code]) / simulated[code]
        rows.append((code, simulated[code], worked[code], difference, abs(difference) <= tolerance))
    return rows


def study(out, jobs=2, corner_name="tt", limits="signoff/lcvco.limits.toml"):
    corner = ngspice.corners(limits)[corner_name]
    vdd = corner["vdd"]
    merged, core = paths.build("merged", "lcvco.spice"), paths.build("merged", "lcvco_core.spice")
    for path in (merged, core, block_study.spiral_path(), block_study.model_path()):
        if not os.path.exists(path):
            raise CharacteriseError(f"no {path}")
    inductance = characterise.model_inductance(block_study.model_path())
    shunt = spiral_parts(block_study.spiral_path())
    series = series_capacitance(block_study.model_path())

    def transient(code):
        wave, _ = block_study.run(os.path.join(out, f"tran_{code}"), block_study.deck(
            "lcvco", merged, code, 0.0, block_study.KICK_LARGE_A,
            block_study.EN_AT_NS + block_study.TUNE_NS, corner))
        return code, block_study.tuning_frequency(startup.read_waveform(wave))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulated = dict(pool.map(transient, CODES))

    worked, capacitances = {}, {}
    for code in CODES:
        bits = {f"b{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}
        log = ngspice.run(os.path.join(out, f"ac_{code}"), (CAPACITANCE_DECK + block_study.TANK_ADMITTANCE).format(
            code=code, models=ngspice.models(corner), core=os.path.abspath(core),
            vdd=vdd, shunt="\n".join(shunt), series=series, frequency=simulated[code], **bits))
        admittance = characterise.parse_admittances(log, ["tank"], 1)["tank"][0]
        capacitance = admittance.imag / (2 * math.pi * simulated[code])
        capacitances[code] = capacitance
        worked[code] = hand_frequency(inductance, capacitance)
    return simulated, worked, capacitances, inductance


def report(simulated, worked, capacitances, inductance, command):
    lines = ["# Oscillation frequency against 1/(2 pi sqrt(L C)) at tt, VTUNE = 0", "", f"Made by `{command}`.", "",
             f"L = {inductance * 1e9:.4f} nH from the spiral model.", "",
             "| Code | Transient (GHz) | C (pF) | 1/(2 pi sqrt(L C)) (GHz) | Difference | Met |",
             "|---|---|---|---|---|---|"]
    for code, first, second, difference, met in compare(simulated, worked):
        lines.append(f"| {code} | {first / 1e9:.4f} | {capacitances[code] * 1e12:.4f} | {second / 1e9:.4f} | "
                     f"{difference * 100:+.2f}% | {'yes' if met else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.frequency_hand")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/frequency")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "frequency")
    os.makedirs(args.out, exist_ok=True)
    command = "python -m galena_tank.lcvco.frequency_hand " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        simulated, worked, capacitances, inductance = study(args.out, args.jobs)
        rows = compare(simulated, worked)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(simulated, worked, capacitances, inductance, command.strip())
    with open(os.path.join(args.out, "frequency.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, "frequency.json"), "w") as handle:
        json.dump({"simulated": simulated, "worked": worked, "capacitance": capacitances}, handle, indent=1)
    print(text)
    misses = [str(row[0]) for row in rows if not row[4]]
    if misses:
        print(f"error: codes {', '.join(misses)} miss 5%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
