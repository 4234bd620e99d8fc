"""Phase noise of lcvco at every corner on our own extraction, with Leeson's expression beside each."""
import argparse
import math
import os
import re
import sys

from .. import paths
from ..osc import ngspice, pnoise, startup
from ..osc.pnoise import SCALE, NoiseError
from . import block_study, characterise
from .description import BLOCK

LEESON_LIMIT_DB = 6.0
SCALE_CHECK = (SCALE / 10, SCALE)


def leeson_dbc(current_density, frequency, inductance, quality, swing, offset=pnoise.OFFSET_HZ):
    """Leeson's expression with the tank noise current from .noise, Rp = Q w L and the peak swing.

    With the noise given as a current, Q cancels: L = i^2 Rp^2 / A^2 (f0 / 2 Q df)^2 = i^2 (w L f0)^2 / (2 A df)^2.
    """
    parallel = quality * 2 * math.pi * frequency * inductance
    value = current_density * parallel ** 2 / swing ** 2 * (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(value)


def model_quality(path, frequency, temperature):
    """Q of the spiral model's series branch at one frequency and temperature."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(r"^R\S*\s+\S+\s+\S+\s+(\S+)\s+tc1=(\S+)\s+tc2=(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise NoiseError(f"{path}: expected one series resistor with tc1 and tc2, found {len(found)}")
    resistance, first, second = (float(value) for value in found[0])
    rise = temperature - 27.0
    resistance *= 1 + first * rise + second * rise ** 2
    return 2 * math.pi * frequency * characterise.model_inductance(path) / resistance


def study(out, jobs=2, limits=None):
    names = list(ngspice.corners(limits or BLOCK.limits))
    tasks = [(name, SCALE) for name in names] + [("tt", SCALE_CHECK[0])]
    runs, found = pnoise.corner_runs(out, tasks, jobs, limits, BLOCK)
    model = block_study.model_path()
    inductance = characterise.model_inductance(model)
    results = {}
    for (name, scale), (figures, groups, _, seconds) in runs.items():
        if scale != SCALE:
            continue
        quality = model_quality(model, figures["f_hz"], found[name]["temp"])
        leeson = leeson_dbc(figures["density_a2_hz"], figures["f_hz"], inductance, quality, figures["swing_v"])
        results[name] = {**figures, "groups": groups, "cpu_s": seconds, "quality": quality, "leeson_dbc": leeson,
                         "difference_db": figures["pn_1mhz_dbc"] - leeson}
    results["tt"]["scale_check_dbc"] = runs[("tt", SCALE_CHECK[0])][0]["pn_1mhz_dbc"]
    return results


def study_report(results, command_text):
    lines = [f"Made by `{command_text}` on `{BLOCK.netlist_path()}`, code {BLOCK.centre_code} at "
             f"VTUNE = {pnoise.VTUNE_V} V, noise power times {SCALE:g}.", "",
             "| Corner | f (GHz) | Swing (mV) | Noise current (A2/Hz) | c (s) | Phase noise at 1 MHz (dBc/Hz) | "
             "Spiral Q | Leeson (dBc/Hz) | Difference (dB) | CPU (s) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        lines.append(f"| {name} | {result['f_hz'] / 1e9:.4f} | {result['swing_v'] * 1e3:.1f} | "
                     f"{result['density_a2_hz']:.3e} | {result['c_s']:.3e} | {result['pn_1mhz_dbc']:.2f} | "
                     f"{result['quality']:.2f} | {result['leeson_dbc']:.2f} | {result['difference_db']:+.2f} | "
                     f"{result['cpu_s']:.0f} |")
    tt = results["tt"]
    lines += ["", f"At tt with the noise power times {SCALE_CHECK[0]:g} rather than {SCALE:g}: "
              f"{tt['scale_check_dbc']:.2f} dBc/Hz against {tt['pn_1mhz_dbc']:.2f}.", "",
              "| Devices at tt | Noise current across the tank (A2/Hz) |", "|---|---|"]
    lines += [f"| {name} | {density:.3e} |" for name, density in sorted(tt["groups"].items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.pnoise_study")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/pnoise")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "pnoise")
    text = ("python -m galena_tank.lcvco.pnoise_study " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        results = study(args.out, args.jobs)
    except (NoiseError, ngspice.CharacteriseError, startup.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    written = study_report(results, text)
    with open(os.path.join(args.out, "pnoise.md"), "w") as handle:
        handle.write(written)
    print(written)
    apart = [name for name, result in results.items() if abs(result["difference_db"]) > LEESON_LIMIT_DB]
    if apart:
        print(f"error: Leeson's expression differs by more than {LEESON_LIMIT_DB:g} dB at {', '.join(apart)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
