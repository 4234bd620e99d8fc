"""Start-up and band edges of lcvco where transistor, cap and res corners cross, on our own extraction."""
import argparse
import json
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from ..osc import ngspice, startup, tables
from ..osc.ngspice import CharacteriseError
from ..osc.startup import BenchError
from ..osc.tables import TableError

LIMITS = "signoff/lcvco.limits.toml"
LIBRARIES = ("typ", "bcs", "wcs")

SLOW_COLD = "slow and cold"
FAST_HOT = "fast and hot"
PASSIVES = "passives against transistors"
SKEWED = "sf and fs"
SLOW_COLD_LOW = "slow and cold, low supply"
FAST_HOT_LOW = "fast and hot, low supply"

# slow-and-cold and fast-and-hot again at 10% under the specification's supply, where it has no corner
LOW_SUPPLY = 0.9

# specification rows these benches give: our figure, its bound and the row's unit
ROWS = {
    "startup_time": ("startup_ns", "max", "ns"),
    "swing": ("swing_mv", "min", "mV"),
    "core_current": ("i_core_ma", "max", "mA"),
    "band_low": ("f_low_ghz", "max", "GHz"),
    "band_high": ("f_high_ghz", "min", "GHz"),
}
STARTUP_FIGURES = ("startup_ns", "swing_mv", "i_core_ma")
DIGITS = {"ns": 1, "mV": 1, "mA": 3, "GHz": 4}


class CrossingError(RuntimeError):
    """The limits cannot be read, or a crossing cannot be judged."""


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path} is not TOML: {error}") from None


# the specification

def spec_corners(path=LIMITS):
    """Every corner of the specification by name, with typ passives where it names none."""
    found = {}
    for index, corner in enumerate(_load(path).get("corner", []), 1):
        label = corner.get("name", f"corner {index}")
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CrossingError(f"{path}: corner {label} has no {key}")
        if not isinstance(corner["process"], str):
            raise CrossingError(f"{path}: corner {label} has process {corner['process']!r}")
        for key in ("vdd", "temp"):
            if not _number(corner[key]):
                raise CrossingError(f"{path}: corner {label} has {key} = {corner[key]!r}, not a number")
        entry = {"name": label, "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"]}
        for key in ("cap", "res"):
            entry[key] = corner.get(key, "typ")
            if entry[key] not in LIBRARIES:
                raise CrossingError(f"{path}: corner {label} has {key} = {entry[key]!r}, not one of {LIBRARIES}")
        found[label] = entry
    return found


def spec_limits(path=LIMITS):
    """Limit of each row in ROWS, from its one row in the specification."""
    found = {}
    rows = _load(path).get("spec", [])
    for name, (_, bound, unit) in ROWS.items():
        matches = [row for row in rows if row.get("name") == name]
        if len(matches) != 1:
            raise CrossingError(f"{path}: {len(matches)} rows named {name}, one expected")
        row = matches[0]
        if not _number(row.get(bound)):
            raise CrossingError(f"{path}: row {name} has {bound} = {row.get(bound)!r}, not a number")
        if row.get("unit") != unit:
            raise CrossingError(f"{path}: row {name} is in {row.get('unit')!r}, not {unit}")
        found[name] = row[bound]
    return found


# the crossings

def crossing_name(process, temp, cap, res, vdd=None):
    """Libraries and temperature, then any supply other than the specification's (ss_m40_captyp_restyp_1v08)."""
    name = f"{process}_{temp:g}_cap{cap}_res{res}".replace("-", "m").replace(".", "p")
    return name if vdd is None else name + f"_{vdd:.2f}".replace(".", "v")


def crossing_list(path=LIMITS):
    """Each crossing once, in the order of the lists, with the lists it is on and the spec corner it equals."""
    corners = spec_corners(path)
    for name in ("ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"):
        if name not in corners:
            raise CrossingError(f"{path}: no corner {name}")
    supplies = {corner["vdd"] for corner in corners.values()}
    if len(supplies) != 1:
        raise CrossingError(f"{path}: the corners give {len(supplies)} supplies, one expected")
    vdd = supplies.pop()
    low = round(vdd * LOW_SUPPLY, 6)
    found = {}

    def add(corner, cap, res, group, supply=vdd):
        process, temp = corners[corner]["process"], corners[corner]["temp"]
        name = crossing_name(process, temp, cap, res, None if supply == vdd else supply)
        entry = found.setdefault(name, {"name": name, "process": process, "temp": temp, "cap": cap, "res": res,
                                        "vdd": supply, "lists": [], "corner": None})
        if group not in entry["lists"]:
            entry["lists"].append(group)

    for cap in LIBRARIES:
        for res in LIBRARIES:
            add("ss_cold", cap, res, SLOW_COLD)
    for cap in LIBRARIES:
        for res in LIBRARIES:
            add("ff_hot", cap, res, FAST_HOT)
    for corner in ("ss_cold", "ss_hot"):
        add(corner, "bcs", "bcs", PASSIVES)
    for corner in ("ff_cold", "ff_hot"):
        add(corner, "wcs", "wcs", PASSIVES)
    for corner in ("sf", "fs"):
        for cap in LIBRARIES:
            add(corner, cap, corners[corner]["res"], SKEWED)

    for corner, group in (("ss_cold", SLOW_COLD_LOW), ("ff_hot", FAST_HOT_LOW)):
        for cap in LIBRARIES:
            for res in LIBRARIES:
                add(corner, cap, res, group, low)

    for entry in found.values():
        for corner in corners.values():
            if all(entry[key] == corner[key] for key in ("process", "temp", "cap", "res", "vdd")):
                entry["corner"] = corner["name"]
    return list(found.values())


# judgement

def judge(figures, limits):
    """Names of the rows missed, in ROWS' order."""
    missed = []
    for name, (figure, bound, _) in ROWS.items():
        value = figures.get(figure)
        if not _number(value):
            raise CrossingError(f"{figure} = {value!r} is not a figure, so row {name} cannot be judged")
        if name not in limits:
            raise CrossingError(f"no limit for row {name}")
        if (value > limits[name]) if bound == "max" else (value < limits[name]):
            missed.append(name)
    return missed


def margin(name, value, limits):
    """Distance inside the limit, negative when missed."""
    _, bound, _ = ROWS[name]
    return limits[name] - value if bound == "max" else value - limits[name]


def verdict(result, limits):
    """Whether a crossing passes, and the words for the report. A failed run never passes."""
    if result["errors"]:
        return False, "failed: " + "; ".join(result["errors"])
    missed = judge(result["figures"], limits)
    if missed:
        return False, "missed " + ", ".join(missed)
    return True, "met"


def worst_cases(results, limits):
    """For each row, the crossing with the least margin, its figure and margin. Ties go to the name that sorts first."""
    worst = {}
    for name, (figure, _, _) in ROWS.items():
        candidates = [(margin(name, result["figures"][figure], limits), result["crossing"]["name"],
                       result["figures"][figure])
                      for result in results if not result["errors"]]
        if candidates:
            least, crossing, value = min(candidates)
            worst[name] = (crossing, value, least)
    return worst


# decks

def netlist_path():
    return paths.build("merged", "lcvco.spice")


def model_path():
    return paths.build("model", "inductor2.lib")


def band_points(vdd):
    return (15, 0.0), (0, vdd)


def startup_deck(crossing, netlist, model):
    """The start-up bench as signoff runs it, with supply, EN and bits at the crossing's VDD."""
    return tables.startup_deck(crossing, netlist, model)


def band_deck(crossing, netlist, model):
    """The two band points in one run of the tuning bench, read like the frequency tables' fixed points."""
    return tables.stepped_deck(crossing, list(band_points(crossing["vdd"])), netlist, model)


# runs

def run_startup(folder, crossing, netlist, model):
    path = os.path.join(folder, "startup.txt")
    if os.path.exists(path):
        os.remove(path)
    log, seconds = ngspice.run_timed(folder, startup_deck(crossing, netlist, model))
    ngspice.check_log(log)

    # a run that never starts reads as the whole run with its small swing, which the judge then misses
    figures = startup.measure(startup.read_waveform(path), crossing["vdd"])
    return {key: figures[key] for key in STARTUP_FIGURES}, seconds


def run_band(folder, crossing, netlist, model):
    points = band_points(crossing["vdd"])
    waves, seconds = tables.run_points(folder, band_deck(crossing, netlist, model), len(points))
    low, high = (tables.step_frequency(*wave) for wave in waves)
    return {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9}, seconds


RUNS = {"startup": run_startup, "band": run_band}


def study(out, jobs=2, limits_path=LIMITS, netlist=None, model=None):
    """A start-up run and a run of the two band points at every crossing. A run that fails is kept as an error."""
    netlist = netlist or netlist_path()
    model = model or model_path()
    crossings = crossing_list(limits_path)
    limits = spec_limits(limits_path)
    if jobs < 1:
        raise CrossingError(f"--jobs {jobs}: at least one run at a time is needed")
    for path in (netlist, model):
        if not os.path.exists(path):
            raise CrossingError(f"no {path}")

    # start-up runs are the long ones, so they go first
    tasks = [(kind, crossing) for kind in RUNS for crossing in crossings]

    def one(task):
        kind, crossing = task
        folder = os.path.join(out, "runs", crossing["name"], kind)
        try:
            figures, seconds = RUNS[kind](folder, crossing, netlist, model)
        except (CharacteriseError, BenchError, TableError, OSError) as error:
            return kind, crossing["name"], {}, 0.0, f"{kind}: {error}"
        return kind, crossing["name"], figures, seconds, None

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, tasks))
    wall = time.monotonic() - started

    results = {crossing["name"]: {"crossing": crossing, "figures": {}, "cpu_s": 0.0, "errors": []}
               for crossing in crossings}
    for kind, name, figures, seconds, error in done:
        entry = results[name]
        entry["figures"].update(figures)
        entry["cpu_s"] += seconds
        if error:
            entry["errors"].append(error)
    return list(results.values()), limits, wall


# report

def _cell(figures, key, digits):
    value = figures.get(key)
    return f"{value:.{digits}f}" if _number(value) else "-"


def supplies(results):
    """Each crossing supply once, in the order of the results."""
    return list(dict.fromkeys(result["crossing"]["vdd"] for result in results))


def report(results, limits, command, wall=None, netlist=None, model=None):
    lines = ["# lcvco at crossings of transistor, cap and res corners", "",
             f"Made by `{command}` on `{netlist or netlist_path()}` with `{model or model_path()}`. "
             "A corner of the specification is named in brackets after the crossing that equals it, "
             "and a crossing off the specification's supply equals none. "
             "The top band point is code 0 at VTUNE = VDD.", "",
             "| Crossing | List | MOS | Temp (C) | Cap | Res | VDD (V) | Start-up (ns) | Swing (mV) | Current (mA) | "
             "f code 15, 0 V (GHz) | f code 0, VDD (GHz) | Result | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    passed = {}
    for result in results:
        crossing, figures = result["crossing"], result["figures"]
        met, words = verdict(result, limits)
        passed.setdefault(crossing["vdd"], []).append(met)
        name = crossing["name"] + (f" ({crossing['corner']})" if crossing["corner"] else "")
        lines.append(f"| {name} | {', '.join(crossing['lists'])} | mos_{crossing['process']} | {crossing['temp']:g} | "
                     f"cap_{crossing['cap']} | res_{crossing['res']} | {crossing['vdd']:g} | "
                     f"{_cell(figures, 'startup_ns', 1)} | "
                     f"{_cell(figures, 'swing_mv', 1)} | {_cell(figures, 'i_core_ma', 3)} | "
                     f"{_cell(figures, 'f_low_ghz', 4)} | {_cell(figures, 'f_high_ghz', 4)} | {words} | "
                     f"{result['cpu_s']:.0f} |")

    for vdd in supplies(results):
        lines += ["", f"Worst crossing of each row at VDD {vdd:g} V:", ""]
        worst = worst_cases([result for result in results if result["crossing"]["vdd"] == vdd], limits)
        if not worst:
            lines.append("- none, every run at this supply failed")
        for name, (crossing, value, least) in worst.items():
            _, bound, unit = ROWS[name]
            side = "inside" if least >= 0 else "past"
            digits = DIGITS[unit]
            lines.append(f"- {name}: {value:.{digits}f} {unit} at {crossing}, {abs(least):.{digits}f} {unit} {side} "
                         f"the {bound} of {limits[name]:g} {unit}")

    counts = ", ".join(f"{sum(met)} of {len(met)} at VDD {vdd:g} V" for vdd, met in passed.items())
    total = sum(sum(met) for met in passed.values())
    cpu = sum(result["cpu_s"] for result in results)
    lines += ["", f"{total} of {len(results)} crossings meet every row ({counts}). ngspice CPU {cpu:.0f} s"
              + (f", wall {wall:.0f} s." if wall is not None else ".")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.crossings")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "crossings")
    command = ("python -m galena_tank.lcvco.crossings " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        results, limits, wall = study(args.out, args.jobs, args.limits)
        text = report(results, limits, command, wall)
        verdicts = [verdict(result, limits)[0] for result in results]
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "crossings.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, "results.json"), "w") as handle:
        json.dump({"command": command, "netlist": netlist_path(), "model": model_path(), "limits": limits,
                   "wall_s": wall, "results": results}, handle, indent=1)
    print(text, end="")
    if not all(verdicts):
        print(f"error: {verdicts.count(False)} of {len(verdicts)} crossings miss a row or failed a run",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
