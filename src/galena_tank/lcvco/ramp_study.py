"""Frequency tables built with shorter VTUNE ramps and holds, against fixed points read like the tuning bench."""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from .. import paths
from ..osc import ngspice, tables
from ..osc.ngspice import CharacteriseError
from ..osc.startup import BenchError
from . import block_study

LIMITS = "signoff/lcvco.limits.toml"
CORNERS = ("tt", "ff_cold")
RAMPS_NS = (30.0, 20.0, 15.0, 10.0)
HOLDS_NS = (4.0, 3.0)
END_CODES = (0, 7, 15)

# every fixed point must be met this closely at every corner
LIMIT = 0.001

# the same points run on and read once the tank has settled after its kick
SETTLED_FROM_NS = 10.0
SETTLED_STOP_NS = 20.0


class StudyError(RuntimeError):
    """A run of the study cannot be made or read, or no length passes."""


@dataclass
class Outcome:
    """One corner's table at one set of lengths, or why the ramp gives none.

    differences and settled hold (table - fixed point) / fixed point for the bench's reading and the settled
    one, and against_reference the worst difference from the longest run's table at the points of both.
    """
    corner: str
    lengths: tables.Ramp
    seconds: float
    differences: dict = field(default_factory=dict)
    refusal: str = ""
    table: dict = field(default_factory=dict)
    settled: dict = field(default_factory=dict)
    against_reference: tuple = (None, math.nan)


def study_lengths(ramps=RAMPS_NS, holds=HOLDS_NS):
    """One set of lengths for each ramp and hold; both ends are held alike, and the tail settles for its usual share."""
    return [tables.Ramp(hold=hold, ramp=ramp, tail=hold, tail_settle=hold * tables.TAIL_SETTLE_NS / tables.TAIL_NS)
            for ramp in ramps for hold in holds]


def code_ns(lengths):
    return lengths.times()[2]


def fixed_points(vdd):
    ends = [(code, vtune) for code in END_CODES for vtune in (0.0, vdd)]
    return list(dict.fromkeys(tables.CHECK_POINTS + ends))


def is_end(point, vdd):
    return point[1] <= 0 or math.isclose(point[1], vdd)


def differences(table, fixed):
    """(table - fixed point) / fixed point at each fixed point."""
    found = {}
    for point, frequency in fixed.items():
        if not (math.isfinite(frequency) and frequency > 0):
            raise StudyError(f"the fixed point at code {point[0]}, {point[1]:g} V reads {frequency} Hz")
        found[point] = (tables.interpolate(table, *point) - frequency) / frequency
    return found


def worst(found):
    """The point of greatest |difference| and its difference; the first of equal ones."""
    if not found:
        raise StudyError("no differences to judge")
    best = None
    for point, share in found.items():
        if not math.isfinite(share):
            raise StudyError(f"the difference at code {point[0]}, {point[1]:g} V is {share}")
        if best is None or abs(share) > abs(best[1]):
            best = (point, share)
    return best


def against(table, reference):
    """Worst (code, VTUNE) and difference of table from reference, at the points of both."""
    found = {}
    for code in range(tables.CODES):
        if code not in table or code not in reference:
            raise StudyError(f"no rows for code {code}")
        for vtune in sorted(set(table[code][0]) | set(reference[code][0])):
            expected = tables.interpolate(reference, code, vtune)
            found[(code, vtune)] = tables.interpolate(table, code, vtune) / expected - 1
    return worst(found)


def reference_lengths(outcomes):
    return max((outcome.lengths for outcome in outcomes), key=lambda lengths: (code_ns(lengths), lengths.ramp))


def compare_with_reference(outcomes):
    """Fill in each table's difference from the table of the longest run at its corner."""
    longest = reference_lengths(outcomes)
    references = {outcome.corner: outcome for outcome in outcomes if outcome.lengths == longest}
    for outcome in outcomes:
        reference = references.get(outcome.corner)
        if reference is None or reference.refusal:
            raise StudyError(f"no table at {outcome.corner} from the longest run, a {longest.ramp:g} ns ramp "
                             f"and {longest.hold:g} ns hold")
        if not outcome.refusal:
            outcome.against_reference = against(outcome.table, reference.table)
    return longest


def passes(outcome, limit=LIMIT):
    return not outcome.refusal and abs(worst(outcome.differences)[1]) <= limit


def pick(outcomes, corners=CORNERS, limit=LIMIT):
    """The shortest lengths whose table meets every fixed point within limit at every corner."""
    by_lengths = {}
    for outcome in outcomes:
        by_lengths.setdefault(outcome.lengths, {})[outcome.corner] = outcome
    if not by_lengths:
        raise StudyError("no outcomes to pick from")
    passing = []
    for lengths, found in by_lengths.items():
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise StudyError(f"no outcome at {missing[0]} for a {lengths.ramp:g} ns ramp and {lengths.hold:g} ns hold")
        if all(passes(found[corner], limit) for corner in corners):
            passing.append(lengths)
    if not passing:
        raise StudyError(f"no ramp and hold meets every fixed point within {limit * 100:g}% at every corner")
    return min(passing, key=lambda lengths: (code_ns(lengths), lengths.ramp, lengths.hold))


# runs

def settled_deck(corner, points, netlist=None, stop_ns=SETTLED_STOP_NS):
    """tables.stepped_deck with every transient run on to stop_ns."""
    text = tables.stepped_deck(corner, points, netlist)
    bench = f"tran 10p {tables.STEP_STOP_NS}n 0 10p"
    found = text.count(bench)
    if found != len(points):
        raise StudyError(f"the stepped deck holds {found} transients of the form '{bench}', not {len(points)}")
    return text.replace(bench, f"tran 10p {stop_ns:g}n 0 10p")


def run_settled(folder, corner, points, netlist=None):
    waves, seconds = tables.run_points(folder, settled_deck(corner, points, netlist), len(points))
    found = {}
    for index, (point, (time_s, difference)) in enumerate(zip(points, waves)):
        if time_s[-1] < SETTLED_STOP_NS * 1e-9 * 0.999:
            raise StudyError(f"{folder}: point {index} ends at {time_s[-1] * 1e9:.3g} ns, "
                             f"before {SETTLED_STOP_NS:g} ns")
        _, _, rising = tables.cycles(time_s, difference)
        found[point] = tables.held_frequency(rising, SETTLED_FROM_NS * 1e-9, SETTLED_STOP_NS * 1e-9)
    return found, seconds


def ramp_outcome(folder, corner, lengths, fixed, settled, netlist=None):
    """The ramp run at these lengths, its table written and read back like the build's."""
    for code in range(tables.CODES):
        path = os.path.join(folder, f"wave_{code}.txt")
        if os.path.exists(path):
            os.remove(path)
    log, seconds = ngspice.run_timed(folder, tables.ramp_deck(corner, netlist, lengths))
    ngspice.check_log(log)
    outcome = Outcome(corner["name"], lengths, seconds)

    # a table the ramp cannot give is a result of the study, and a wave that is missing or garbled is not
    try:
        table, _ = tables.measure_ramp(folder, corner["vdd"], lengths)
    except tables.TableError as error:
        outcome.refusal = str(error)
        return outcome
    path = os.path.join(folder, "table.csv")
    tables.write_table(path, corner["name"], table, "python -m galena_tank.lcvco.ramp_study")
    outcome.table = tables.read_table(path, corner["vdd"])
    outcome.differences = differences(outcome.table, fixed)
    outcome.settled = differences(outcome.table, settled)
    return outcome


def study(out, jobs=2, limits_path=LIMITS, netlist=None, corners=CORNERS, lengths=None):
    lengths = lengths or study_lengths()
    found = ngspice.corners(limits_path)
    netlist = netlist or tables.netlist_path()
    for path in (netlist, block_study.model_path()):
        if not os.path.exists(path):
            raise StudyError(f"no {path}")
    for name in corners:
        if name not in found:
            raise StudyError(f"{limits_path}: no corner {name}")
    if jobs < 1:
        raise StudyError(f"--jobs {jobs}: at least one run at a time is needed")

    def folder(name, kind):
        return os.path.join(out, "runs", name, kind)

    def fixed_run(task):
        name, kind = task
        points = fixed_points(found[name]["vdd"])
        if kind == "fixed":
            return task, tables.run_stepped(folder(name, kind), found[name], points, netlist)
        return task, run_settled(folder(name, kind), found[name], points, netlist)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fixed = dict(pool.map(fixed_run, [(name, kind) for name in corners for kind in ("fixed", "settled")]))

        # longest runs first, so the two workers end together
        tasks = sorted(((name, each) for name in corners for each in lengths), key=lambda task: -code_ns(task[1]))

        def one(task):
            name, each = task
            kind = f"ramp_{each.ramp:g}ns_hold_{each.hold:g}ns"
            return ramp_outcome(folder(name, kind), found[name], each, fixed[(name, "fixed")][0],
                                fixed[(name, "settled")][0], netlist)

        outcomes = list(pool.map(one, tasks))
    wall = time.monotonic() - started
    cpu = sum(seconds for _, seconds in fixed.values()) + sum(outcome.seconds for outcome in outcomes)
    order = [(name, each) for name in corners for each in lengths]
    outcomes.sort(key=lambda outcome: order.index((outcome.corner, outcome.lengths)))
    compare_with_reference(outcomes)
    readings = {name: {"fixed": fixed[(name, "fixed")][0], "settled": fixed[(name, "settled")][0]} for name in corners}
    return outcomes, readings, cpu, wall


def _percent(share):
    return f"{share * 100:+.3f}%"


def report(outcomes, readings, vdd, command, cpu, wall, corners=CORNERS, limit=LIMIT):
    longest = reference_lengths(outcomes)
    lines = [f"Made by `{command}`, {cpu:.0f} CPU s, {wall:.0f} s of wall time.", "",
             f"Fixed points are read like the tuning bench (after {tables.STEP_SETTLE_NS:g} ns to "
             f"{tables.STEP_STOP_NS:g} ns) and once the tank has settled ({SETTLED_FROM_NS:g} to "
             f"{SETTLED_STOP_NS:g} ns). Each table is also compared with the {longest.ramp:g} ns ramp's own at the "
             f"points of both. Only the bench's reading is judged, within {limit * 100:g}%.", "",
             "| Corner | Ramp (ns) | Hold (ns) | Run a code (ns) | Bench, mid-range | Bench, ends | Bench, worst at | "
             f"Settled, mid-range | Settled, ends | Against {longest.ramp:g} ns | At | Ramp run CPU (s) | Passes |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        lengths = outcome.lengths
        head = f"| {outcome.corner} | {lengths.ramp:g} | {lengths.hold:g} | {code_ns(lengths):g} |"
        if outcome.refusal:
            lines.append(f"{head} no table | | {outcome.refusal} | | | | | {outcome.seconds:.0f} | no |")
            continue
        cells = []
        for found in (outcome.differences, outcome.settled):
            cells.append(_percent(worst({point: share for point, share in found.items() if not is_end(point, vdd)})[1]))
            cells.append(_percent(worst({point: share for point, share in found.items() if is_end(point, vdd)})[1]))
        (code, vtune), _ = worst(outcome.differences)
        cells.insert(2, f"code {code}, {vtune:g} V")
        (code, vtune), share = outcome.against_reference
        cells += [_percent(share), f"code {code}, {vtune:g} V", f"{outcome.seconds:.0f}",
                  "yes" if passes(outcome, limit) else "no"]
        lines.append(f"{head} {' | '.join(cells)} |")

    try:
        chosen = pick(outcomes, corners, limit)
    except StudyError as error:
        chosen = None
        lines += ["", f"miss: {error}"]
    else:
        lines += ["", f"The shortest passing run is a {chosen.ramp:g} ns ramp with {chosen.hold:g} ns holds, "
                  f"{code_ns(chosen):g} ns a code."]

    # each point of the longest run's table, and of the pick's
    shown = [longest] + ([chosen] if chosen and chosen != longest else [])
    lines += ["", "| Ramp (ns) | Hold (ns) | Corner | Code | VTUNE (V) | Bench (GHz) | Settled (GHz) | Against bench | "
              "Against settled |", "|---|---|---|---|---|---|---|---|---|"]
    for lengths in shown:
        for outcome in outcomes:
            if outcome.lengths != lengths or outcome.refusal:
                continue
            fixed, settled = readings[outcome.corner]["fixed"], readings[outcome.corner]["settled"]
            for point in sorted(outcome.differences):
                lines.append(f"| {lengths.ramp:g} | {lengths.hold:g} | {outcome.corner} | {point[0]} | {point[1]:g} | "
                             f"{fixed[point] / 1e9:.5f} | {settled[point] / 1e9:.5f} | "
                             f"{_percent(outcome.differences[point])} | {_percent(outcome.settled[point])} |")
    return "\n".join(lines) + "\n", chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.ramp_study")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/ramp_study")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--netlist", help="default BUILD/merged/lcvco.spice")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--ramps", type=float, nargs="+", default=list(RAMPS_NS), help="ramp lengths in ns")
    parser.add_argument("--holds", type=float, nargs="+", default=list(HOLDS_NS), help="hold lengths in ns")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners of the specification")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "ramp_study")
    command = ("python -m galena_tank.lcvco.ramp_study " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        lengths = study_lengths(args.ramps, args.holds)
        outcomes, readings, cpu, wall = study(args.out, args.jobs, args.limits, args.netlist, args.corners, lengths)
        vdd = ngspice.corners(args.limits)[args.corners[0]]["vdd"]
        text, chosen = report(outcomes, readings, vdd, command, cpu, wall, args.corners)
    except (StudyError, tables.TableError, CharacteriseError, BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "ramp_study.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
