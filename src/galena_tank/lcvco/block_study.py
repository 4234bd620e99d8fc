"""The block at tt: first oscillation on our own extraction, and the core's two extractions held side by side."""
import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from ..osc import ngspice, startup
from ..osc.ngspice import CharacteriseError
from .description import BLOCK

BENCH = BLOCK.bench("char_block.sp")


def model_path():
    return paths.build("model", "inductor2.lib")


def spiral_path():
    return paths.build("pex", "spiral.spice")


# the second opinion on the extraction
FREQUENCY_TOLERANCE = 0.01
SWING_TOLERANCE = 0.03
CURRENT_TOLERANCE = 0.03

EN_AT_NS = 5.0
STARTUP_NS = 255.0
# a tuning point starts near its final amplitude and is read after 2 ns
TUNE_NS = 12.0
TUNE_SETTLE_NS = 2.0
TUNE_CYCLES = 10
KICK_SMALL_A = 1e-6
KICK_LARGE_A = 10e-3

# admittance across OUTP and OUTN of a deck driven by IAC outn outp, read as re_tank_0 and im_tank_0
TANK_ADMITTANCE = """.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let re_tank_0 = real(1 / (v(outp) - v(outn)))
let im_tank_0 = imag(1 / (v(outp) - v(outn)))
print re_tank_0 im_tank_0
quit
.endc
.end
"""

DUTS = {
    "lcvco": "Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn lcvco",
    "lcvco_core": "Xdut outp outn vtune en b0 b1 b2 b3 vdd 0 lcvco_core\nXL outp outn 0 spiral",
}


def deck(cell, netlist, code, vtune, kick, stop_ns, corner, vdd=1.2):
    includes = [f".include {os.path.abspath(model_path())}", f".include {os.path.abspath(netlist)}"]
    if cell == "lcvco_core":
        includes.append(f".include {os.path.abspath(spiral_path())}")
    bits = {f"B{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}
    return ngspice.deck(BENCH, {
        "MODELS": ngspice.models(corner), "INCLUDES": "\n".join(includes), "DUT": DUTS[cell],
        "VDD": vdd, "EN": f"{EN_AT_NS}n", "VTUNE": vtune, "KICK": kick, "KICK_AT": f"{EN_AT_NS + 0.05}n",
        "STOP": f"{stop_ns}n", **bits,
    })


def run(folder, text):
    """One ngspice run that writes wave.txt; the path of that file and the CPU seconds the run took."""
    output = os.path.join(folder, "wave.txt")
    if os.path.exists(output):
        os.remove(output)
    log, seconds = ngspice.run_timed(folder, text)
    ngspice.check_log(log)
    return output, seconds


def tuning_frequency(data, settle_ns=TUNE_SETTLE_NS, cycles=TUNE_CYCLES):
    time = data[:, 0]
    difference = data[:, 1] - data[:, 2]
    after = time >= EN_AT_NS * 1e-9 + settle_ns * 1e-9
    return startup.frequency(time[after], difference[after], least=cycles)


def agree(first, second, tolerance):
    return abs(first - second) <= tolerance * abs(second)


MAGIC_CONFIG = """include = "{limits}"
name = "lcvco"

[library]
cells = ["lcvco_core"]
layout = "{build}/gds/{{cell}}.gds"
schematic = "{build}/netlist/{{cell}}.spice"
"""


def signoff_extraction(out, limits):
    """signoff's own Magic netlist of the core.

    The project's configuration names our merged netlist as the core's extraction, and signoff extract
    hands that back, so a configuration without it is written for this run.
    """
    config = os.path.join(out, "magic.toml")
    with open(config, "w") as handle:
        handle.write(MAGIC_CONFIG.format(limits=limits, build=paths.folder()))
    folder = paths.build("extracted")
    result = subprocess.run(["signoff", "extract", config, "lcvco_core", "--to", folder, "--out",
                             os.path.join(out, "signoff")], capture_output=True, text=True)
    path = os.path.join(folder, "lcvco_core.spice")
    if result.returncode != 0 or not os.path.exists(path):
        raise CharacteriseError(f"signoff extract failed on lcvco_core:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    with open(path) as handle:
        text = handle.read()
    if not text.startswith("* lcvco_core, extracted by Magic"):
        raise CharacteriseError(f"{path} is not signoff's Magic extraction: {text.splitlines()[0]}")
    target = os.path.join(out, "lcvco_core.signoff.spice")
    shutil.copy(path, target)
    return target


def study(out, jobs, corner_name="tt", limits="signoff/lcvco.limits.toml", code_tune=7):
    corner = ngspice.corners(limits)[corner_name]
    netlists = {
        "own": ("lcvco", paths.build("merged", "lcvco.spice")),
        "core_merged": ("lcvco_core", paths.build("merged", "lcvco_core.spice")),
        "core_signoff": ("lcvco_core", signoff_extraction(out, limits)),
    }
    for _, path in netlists.values():
        if not os.path.exists(path):
            raise CharacteriseError(f"no netlist {path}")
    runs = {}
    for name, (cell, path) in netlists.items():
        runs[(name, "startup")] = (cell, path, 15, 0.0, KICK_SMALL_A, STARTUP_NS)
        if name != "own":
            runs[(name, "tune")] = (cell, path, code_tune, 0.6, KICK_LARGE_A, EN_AT_NS + TUNE_NS)

    def one(key):
        cell, path, code, vtune, kick, stop = runs[key]
        folder = os.path.join(out, "runs", f"{key[0]}_{key[1]}")
        output, seconds = run(folder, deck(cell, path, code, vtune, kick, stop, corner))
        data = startup.read_waveform(output)
        if key[1] == "startup":
            figures = startup.measure(data, corner["vdd"], run_ns=STARTUP_NS)
        else:
            figures = {"f_ghz": tuning_frequency(data) / 1e9}
        figures["cpu_s"] = seconds
        figures["cpu_s_per_ns"] = seconds / stop
        return key, figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, runs))
    return results


def compare(results):
    """The merged core against signoff's: frequency within 1%, swing and current within 3%."""
    misses = []
    merged_start, signoff_start = results[("core_merged", "startup")], results[("core_signoff", "startup")]
    checks = [
        ("start-up frequency", merged_start["f_ghz"], signoff_start["f_ghz"], FREQUENCY_TOLERANCE),
        ("swing", merged_start["swing_mv"], signoff_start["swing_mv"], SWING_TOLERANCE),
        ("supply current", merged_start["i_core_ma"], signoff_start["i_core_ma"], CURRENT_TOLERANCE),
        ("tuning frequency", results[("core_merged", "tune")]["f_ghz"], results[("core_signoff", "tune")]["f_ghz"],
         FREQUENCY_TOLERANCE),
    ]
    rows = []
    for name, first, second, tolerance in checks:
        difference = (first - second) / second
        met = agree(first, second, tolerance)
        rows.append((name, first, second, difference, tolerance, met))
        if not met:
            misses.append(name)
    return rows, misses


def report(results, rows, out, command):
    lines = [f"# lcvco at tt, ngspice 45", "", f"Made by `{command}`.", "",
             "| Netlist | Run | f (GHz) | Swing (mV) | I(VDD) (mA) | Start-up (ns) | CPU (s) | CPU s per ns |",
             "|---|---|---|---|---|---|---|---|"]
    for (name, kind), figures in sorted(results.items()):
        lines.append(f"| {name} | {kind} | {figures['f_ghz']:.4f} | {figures.get('swing_mv', float('nan')):.1f} | "
                     f"{figures.get('i_core_ma', float('nan')):.4f} | {figures.get('startup_ns', float('nan')):.2f} | "
                     f"{figures['cpu_s']:.1f} | {figures['cpu_s_per_ns']:.3f} |")
    lines += ["", "| Figure | Merged core | Signoff's core | Difference | Limit | Met |", "|---|---|---|---|---|---|"]
    for name, first, second, difference, tolerance, met in rows:
        lines.append(f"| {name} | {first:.4f} | {second:.4f} | {difference * 100:+.2f}% | {tolerance * 100:g}% | "
                     f"{'yes' if met else 'no'} |")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(out, "block.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(out, "results.json"), "w") as handle:
        json.dump({f"{name}/{kind}": figures for (name, kind), figures in results.items()}, handle, indent=1)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.block_study")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/block")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "block")
    os.makedirs(args.out, exist_ok=True)
    command = "python -m galena_tank.lcvco.block_study " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        results = study(args.out, args.jobs)
        rows, misses = compare(results)
    except (CharacteriseError, startup.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results, rows, args.out, command.strip()))
    if misses:
        print(f"error: the two extractions of the core differ in {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
