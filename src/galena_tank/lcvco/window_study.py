"""Frequency read over shorter windows after the tuning bench's kick, against the bench's own reading."""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from ..osc import ngspice, startup, tables, tune
from ..osc.ngspice import CharacteriseError
from ..osc.startup import BenchError
from . import ramp_study

LIMITS = "signoff/lcvco.limits.toml"

# every point runs this long after its kick, so the windows and the settled reading fit in one run
RUN_NS = 16.0

# the bench's reading before the study, and the tank once it has settled
BENCH_WINDOW = (2.0, 10)
SETTLED_WINDOW = (9.0, 12)

SETTLES_NS = (1.5, 2.0)
CYCLES = (6, 7, 8, 10)

# a window is kept only where no point moves further than this from the bench's reading
TOLERANCE = 0.0005


class StudyError(RuntimeError):
    """A run of the study cannot be made or read."""


def window_frequency(rises, settle_ns, cycles):
    """cycles over the time from the first rising crossing after settle_ns to the one cycles later."""
    after = [rise for rise in rises if rise > settle_ns * 1e-9]
    if len(after) < cycles + 1:
        raise StudyError(f"{len(after)} rising crossings after {settle_ns:g} ns, {cycles + 1} needed")
    return cycles / (after[cycles] - after[0])


def windows(settles=SETTLES_NS, cycles=CYCLES):
    return [(settle, count) for settle in settles for count in cycles]


def shares(rises_by_point, chosen, reference=BENCH_WINDOW):
    """(frequency - reference reading) / reference reading at each point for each window in chosen."""
    found = {window: {} for window in chosen}
    for point, rises in rises_by_point.items():
        base = window_frequency(rises, *reference)
        for window in chosen:
            found[window][point] = (window_frequency(rises, *window) - base) / base
    return found


def worst(by_point):
    """The point of greatest |share| and its share; the first of equal ones."""
    if not by_point:
        raise StudyError("no points to compare")
    point = max(by_point, key=lambda key: abs(by_point[key]))
    return point, by_point[point]


def run_ns(window, frequency_hz):
    """Simulated time of one point read over window, to its last needed crossing."""
    settle, cycles = window
    return settle + (cycles + 0.5) / frequency_hz * 1e9


def pick(worsts, tolerance=TOLERANCE, frequency_hz=2.4e9):
    """The window with the shortest run whose worst share at every corner stays within tolerance, or None."""
    passing = [window for window, found in worsts.items()
               if all(math.isfinite(share) and abs(share) <= tolerance for _, share in found.values())]
    if not passing:
        return None
    return min(passing, key=lambda window: (run_ns(window, frequency_hz), window))


# runs

def tuning_points(vdd):
    return [(code, vtune) for code in range(tune.CODES) for vtune in (0.0, vdd)]


def study(out, jobs=2, limits_path=LIMITS, netlist=None, corner_names=None, chosen=None):
    """Worst share of each window at each corner, against the bench's reading and against the settled tank."""
    corners = ngspice.corners(limits_path)
    names = list(corner_names or corners)
    for name in names:
        if name not in corners:
            raise StudyError(f"{limits_path}: no corner {name}")
    netlist = netlist or tables.netlist_path()
    if not os.path.exists(netlist):
        raise StudyError(f"no {netlist}")
    if jobs < 1:
        raise StudyError(f"--jobs {jobs}: at least one run at a time is needed")
    chosen = chosen or windows()

    def one(name):
        points = tuning_points(corners[name]["vdd"])
        folder = os.path.join(out, "runs", name)
        deck = ramp_study.settled_deck(corners[name], points, netlist, RUN_NS)
        waves, seconds = tables.run_points(folder, deck, len(points))
        rises = {point: list(startup.crossings(*wave, rising_only=True)) for point, wave in zip(points, waves)}
        return name, rises, seconds

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, names))
    wall = time.monotonic() - started

    worsts = {window: {} for window in chosen + [BENCH_WINDOW]}
    settled = {}
    cpu = 0.0
    for name, rises, seconds in done:
        cpu += seconds
        for window, by_point in shares(rises, chosen).items():
            worsts[window][name] = worst(by_point)
        worsts[BENCH_WINDOW][name] = (None, 0.0)
        settled[name] = worst(shares(rises, [BENCH_WINDOW], reference=SETTLED_WINDOW)[BENCH_WINDOW])
    return worsts, settled, cpu, wall


def _place(point):
    return "" if point is None else f"code {point[0]}, {point[1]:g} V"


def report(worsts, settled, command, cpu, wall, tolerance=TOLERANCE):
    names = list(settled)
    chosen = pick(worsts, tolerance)
    lines = [f"Made by `{command}`, {cpu:.0f} CPU s, {wall:.0f} s of wall time.", "",
             f"Every tuning point runs {RUN_NS:g} ns after the bench's kick. Each window is read from the first "
             f"rising crossing after its settling time and set against the bench's reading of "
             f"{BENCH_WINDOW[1]} cycles after {BENCH_WINDOW[0]:g} ns at the same point. A window is kept where no "
             f"point moves by more than {tolerance * 100:g}%.", "",
             "| Settle (ns) | Cycles | Run at 2.4 GHz (ns) | " + " | ".join(names) + " | Worst at | Kept |",
             "|" + "---|" * (len(names) + 5)]
    for window, found in worsts.items():
        point, share = max(found.values(), key=lambda item: abs(item[1]))
        cells = " | ".join(f"{found[name][1] * 100:+.4f}%" for name in names)
        kept = all(abs(item[1]) <= tolerance for item in found.values())
        lines.append(f"| {window[0]:g} | {window[1]} | {run_ns(window, 2.4e9):.2f} | {cells} | "
                     f"{_place(point)} | {'yes' if kept else 'no'} |")
    lines += ["", f"The bench's reading against the settled tank ({SETTLED_WINDOW[1]} cycles after "
              f"{SETTLED_WINDOW[0]:g} ns):", "", "| Corner | Worst | At |", "|---|---|---|"]
    for name, (point, share) in settled.items():
        lines.append(f"| {name} | {share * 100:+.4f}% | {_place(point)} |")
    lines.append("")
    if chosen is None:
        lines.append(f"miss: no window holds every point within {tolerance * 100:g}%")
    else:
        lines.append(f"shortest window kept: {chosen[1]} cycles after {chosen[0]:g} ns "
                     f"({chosen[1] + 1} rising crossings)")
    return "\n".join(lines) + "\n", chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.window_study")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/window_study")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--netlist", help="default BUILD/merged/lcvco.spice")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--corners", nargs="+", help="default: every corner of the specification")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "window_study")
    arguments = argv if argv is not None else sys.argv[1:]
    command = ("python -m galena_tank.lcvco.window_study " + " ".join(arguments)).strip()
    try:
        worsts, settled, cpu, wall = study(args.out, args.jobs, args.limits, args.netlist, args.corners)
        text, chosen = report(worsts, settled, command, cpu, wall)
    except (StudyError, ramp_study.StudyError, tables.TableError, CharacteriseError, BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "window_study.md"), "w") as handle:
        handle.write(text)
    print(text, end="")

    # the bench must read the window the study keeps
    bench = (BENCH_WINDOW[0], tune.RISES - 1)
    if chosen is None or bench not in worsts or any(abs(share) > TOLERANCE for _, share in worsts[bench].values()):
        print(f"miss: the bench's {bench[1]} cycles after {bench[0]:g} ns are not within "
              f"{TOLERANCE * 100:g}% at every corner", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
