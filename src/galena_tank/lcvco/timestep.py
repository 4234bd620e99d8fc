"""Frequency read at the benches' 10 ps maximum step, against finer steps and the trapezoidal rule's phase error."""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from ..osc import ngspice, tables
from ..osc.ngspice import CharacteriseError
from ..osc.startup import BenchError
from . import block_study

LIMITS = "signoff/lcvco.limits.toml"

BENCH_STEP_PS = 10.0
STEPS_PS = (10.0, 5.0, 2.5)

# the measured error at the bench's step must match (omega h)^2 / 12 this closely
HAND_TOLERANCE = 0.2

# (row the point stands for, corner, code, VTUNE); None is the supply
POINTS = (
    ("band_high", "ff_cold", 0, None),
    ("band_low", "ff_hot", 15, 0.0),
    ("f_center", "tt", 7, 0.0),
    ("f_center", "tt", 7, None),
    ("code 7 mid-range", "tt", 7, 0.6),
)

ERRS = {
    "band_high": "low, so the row's margin is understated",
    "band_low": "low, so the row's margin is overstated by the error",
    "f_center": "low, so the centre sits higher than printed",
    "code 7 mid-range": "low",
}


class StepError(RuntimeError):
    """A run at a finer step cannot be made or read."""


def trapezoidal_share(frequency_hz, step_s):
    """Leading-order share by which the trapezoidal rule reads an LC frequency low."""
    if frequency_hz <= 0 or step_s <= 0:
        raise StepError(f"frequency {frequency_hz} Hz and step {step_s} s must both be positive")
    return (2 * math.pi * frequency_hz * step_s) ** 2 / 12


def extrapolated(coarse, fine):
    """Richardson's step-free frequency from runs at h and h/2, for an error that goes as h^2."""
    return fine + (fine - coarse) / 3


def corrected(frequency_hz, step_s):
    return frequency_hz / (1 - trapezoidal_share(frequency_hz, step_s))


def deck_at(corner, points, step_ps, netlist=None):
    """tables.stepped_deck with every transient's step and maximum step set to step_ps."""
    text = tables.stepped_deck(corner, points, netlist)
    bench = f"tran 10p {tables.STEP_STOP_NS}n 0 10p"
    found = text.count(bench)
    if found != len(points):
        raise StepError(f"the stepped deck holds {found} transients of the form '{bench}', not {len(points)}")
    return text.replace(bench, f"tran {step_ps:g}p {tables.STEP_STOP_NS}n 0 {step_ps:g}p")


def judge(rows, tolerance=HAND_TOLERANCE):
    """Each row's measured error at the bench's step against (omega h)^2 / 12; the misses as text."""
    misses = []
    for row in rows:
        measured, hand = row["error_share"], row["hand_share"]
        if not (math.isfinite(measured) and math.isfinite(hand)) or hand <= 0:
            misses.append(f"{row['label']}: no error figure")
        elif abs(measured - hand) > tolerance * hand:
            misses.append(f"{row['label']}: {measured * 100:.3f}% measured against {hand * 100:.3f}% "
                          f"from (omega h)^2 / 12, more than {tolerance * 100:g}% apart")
    return misses


def rows_from(found, points=POINTS, steps=STEPS_PS, bench_step=BENCH_STEP_PS):
    """found maps (corner, code, vtune, step_ps) to a frequency; one row a point."""
    coarse, fine = steps[-2], steps[-1]
    rows = []
    for row, corner, code, vtune in points:
        frequencies = {}
        for step in steps:
            key = (corner, code, vtune, step)
            if key not in found:
                raise StepError(f"no frequency for {corner} code {code} at VTUNE {vtune} and {step:g} ps")
            frequencies[step] = found[key]
        limit = extrapolated(frequencies[coarse], frequencies[fine])
        rows.append({
            "row": row, "corner": corner, "code": code, "vtune": vtune,
            "label": f"{corner} code {code} at {vtune:g} V",
            "frequencies": frequencies, "extrapolated": limit,
            "error_share": 1 - frequencies[bench_step] / limit,
            "hand_share": trapezoidal_share(limit, bench_step * 1e-12),
        })
    return rows


def study(out, jobs=2, limits_path=LIMITS, netlist=None, points=POINTS, steps=STEPS_PS):
    corners = ngspice.corners(limits_path)
    netlist = netlist or tables.netlist_path()
    for path in (netlist, block_study.model_path()):
        if not os.path.exists(path):
            raise StepError(f"no {path}")
    resolved = []
    for row, name, code, vtune in points:
        if name not in corners:
            raise StepError(f"{limits_path}: no corner {name}")
        resolved.append((row, name, code, corners[name]["vdd"] if vtune is None else vtune))

    tasks = []
    for name in dict.fromkeys(point[1] for point in resolved):
        wanted = [(code, vtune) for _, corner, code, vtune in resolved if corner == name]
        tasks += [(name, wanted, step) for step in steps]

    def one(task):
        name, wanted, step = task
        folder = os.path.join(out, "runs", f"{name}_{step:g}ps")
        waves, seconds = tables.run_points(folder, deck_at(corners[name], wanted, step, netlist), len(wanted))
        found = {(name, code, vtune, step): tables.step_frequency(*wave) for (code, vtune), wave in zip(wanted, waves)}
        return found, seconds

    if jobs < 1:
        raise StepError(f"--jobs {jobs}: at least one run at a time is needed")
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, tasks))
    wall = time.monotonic() - started

    found, cpu = {}, 0.0
    for figures, seconds in done:
        found.update(figures)
        cpu += seconds
    return rows_from(found, resolved, steps), cpu, wall


def report(rows, misses, command, cpu, wall, steps=STEPS_PS):
    heads = " | ".join(f"{step:g} ps (GHz)" for step in steps)
    lines = [f"Made by `{command}`, {cpu:.0f} CPU s, {wall:.0f} s of wall time.", "",
             f"| Row | Corner | Code | VTUNE (V) | {heads} | Step-free (GHz) | Error at 10 ps | (omega h)^2/12 | Reads |",
             "|" + "---|" * (8 + len(steps))]
    for row in rows:
        cells = " | ".join(f"{row['frequencies'][step] / 1e9:.5f}" for step in steps)
        lines.append(f"| {row['row']} | {row['corner']} | {row['code']} | {row['vtune']:g} | {cells} | "
                     f"{row['extrapolated'] / 1e9:.5f} | {row['error_share'] * 100:.3f}% | "
                     f"{row['hand_share'] * 100:.3f}% | {ERRS[row['row']]} |")
    lines.append("")
    lines += [f"miss: {miss}" for miss in misses] or ["Every point's error is within "
                                                      f"{HAND_TOLERANCE * 100:g}% of (omega h)^2 / 12."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.timestep")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/timestep")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", help="default BUILD/merged/lcvco.spice")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "timestep")
    command = "python -m galena_tank.lcvco.timestep " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        rows, cpu, wall = study(args.out, args.jobs, netlist=args.netlist)
    except (StepError, CharacteriseError, BenchError, tables.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    misses = judge(rows)
    text = report(rows, misses, command.strip(), cpu, wall)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "timestep.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
