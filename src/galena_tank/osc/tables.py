"""Frequency of an oscillator against code and VTUNE at each corner, from VTUNE ramps on our own extraction."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .. import paths
from . import blocks, ngspice, startup
from .ngspice import CharacteriseError

CODES = blocks.CODES
BITS = 4
HEADER = "code,vtune_v,frequency_hz"
SWING_HEADER = "corner,swing_mv"

# each code: kick, settle, hold VTUNE at 0, ramp to the supply, hold there
SETTLE_NS = 2.0
HOLD_NS = 4.0
RAMP_NS = 30.0
TAIL_NS = 4.0
TAIL_SETTLE_NS = 1.0

# a ramp point is a straight-line fit of the nearest cycles, which must lie within this much of the ramp's time
# (0.15 V of a 30 ns ramp), so a shorter ramp fits over more VTUNE
FIT_CYCLES = 6
FIT_SPAN_NS = 3.75
FIT_LEAST_CYCLES = 4

# the grid starts at 0.1 V and is halved where a straight line misses the ramp at the midpoint
START_STEP_V = 0.1
LEAST_STEP_V = 0.0125
REFINE_SHARE = 0.0005
INTERPOLATION_LIMIT = 0.002


class TableError(RuntimeError):
    """A table cannot be read, or its runs cannot be measured."""


@dataclass(frozen=True)
class Ramp:
    """Lengths of one code's run in ns; the held frequency at the supply is read after tail_settle."""
    settle: float = SETTLE_NS
    hold: float = HOLD_NS
    ramp: float = RAMP_NS
    tail: float = TAIL_NS
    tail_settle: float = TAIL_SETTLE_NS

    def __post_init__(self):
        for name in ("settle", "hold", "ramp", "tail"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise TableError(f"{name} of {value} ns is not a length")
        if not 0 <= self.tail_settle < self.tail:
            raise TableError(f"the tail's settling of {self.tail_settle} ns does not lie inside its {self.tail} ns")

    def times(self):
        """Start and end of the VTUNE ramp and the end of the run, in ns."""
        start = self.settle + self.hold
        end = start + self.ramp
        return start, end, end + self.tail

    def fit_span(self, vdd):
        """VTUNE that the ramp sweeps in FIT_SPAN_NS."""
        return FIT_SPAN_NS / self.ramp * vdd


# files

def table_path(folder, corner):
    return os.path.join(folder, f"{corner}.csv")


def write_table(path, corner, table, command, block=None):
    name = (block or blocks.current()).name
    lines = [f"# {name} frequency against code and VTUNE at {corner}, written by {command}", HEADER]
    for code in sorted(table):
        for vtune, frequency in zip(*table[code]):
            lines.append(f"{code},{vtune:.5f},{frequency:.7e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _rows(path, header):
    """Numbered data rows of a file whose comments start with # and whose first row is header."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line and not line.startswith("#")]
    if not lines or lines[0][1] != header:
        raise TableError(f"{path}: the first row is not '{header}'")
    return lines[1:]


def read_table(path, vdd=1.2):
    """{code: (vtune list, frequency list)} for codes 0 to 15, each rising in VTUNE from 0 to vdd."""
    table = {}
    for number, line in _rows(path, HEADER):
        words = line.split(",")
        if len(words) != 3:
            raise TableError(f"{path}:{number}: expected 3 fields, got {len(words)}")
        try:
            code, vtune, frequency = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {line}") from None
        if not 0 <= code < CODES:
            raise TableError(f"{path}:{number}: code {code} is not a 4-bit code")
        if not (math.isfinite(vtune) and math.isfinite(frequency)) or frequency <= 0:
            raise TableError(f"{path}:{number}: {line} is not a frequency at a tuning voltage")
        voltages, frequencies = table.setdefault(code, ([], []))
        if voltages and vtune <= voltages[-1]:
            raise TableError(f"{path}:{number}: VTUNE of code {code} does not rise")
        voltages.append(vtune)
        frequencies.append(frequency)
    for code in range(CODES):
        if code not in table:
            raise TableError(f"{path}: no rows for code {code}")
        voltages = table[code][0]
        if not (math.isclose(voltages[0], 0.0, abs_tol=1e-6) and math.isclose(voltages[-1], vdd, abs_tol=1e-6)):
            raise TableError(f"{path}: code {code} spans {voltages[0]:g} to {voltages[-1]:g} V, not 0 to {vdd:g} V")
    return table


def write_swings(path, swings, command, block=None):
    name = (block or blocks.current()).name
    lines = [f"# start-up bench swing of {name} at each corner, written by {command}", SWING_HEADER]
    lines += [f"{corner},{swing:.3f}" for corner, swing in swings.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_swings(path):
    swings = {}
    for number, line in _rows(path, SWING_HEADER):
        words = line.split(",")
        try:
            if len(words) != 2:
                raise ValueError
            swing = float(words[1])
        except ValueError:
            raise TableError(f"{path}:{number}: expected 'corner,swing_mv', got {line}") from None
        if not math.isfinite(swing) or swing <= 0:
            raise TableError(f"{path}:{number}: swing {words[1]} is not a swing")
        swings[words[0]] = swing
    return swings


def read_all(folder, corner_names, vdd=1.2):
    """Every corner's table and swing; a corner without either is an error."""
    swings = read_swings(os.path.join(folder, "swing.csv"))
    tables = {}
    for corner in corner_names:
        if corner not in swings:
            raise TableError(f"{folder}/swing.csv: no swing for corner {corner}")
        tables[corner] = read_table(table_path(folder, corner), vdd)
    return tables, swings


def interpolate(table, code, vtune):
    voltages, frequencies = table[code]
    if not voltages[0] - 1e-6 <= vtune <= voltages[-1] + 1e-6:
        raise TableError(f"VTUNE = {vtune:g} V lies outside the table")
    return float(np.interp(vtune, voltages, frequencies))


# decks

def netlist_path(block=None):
    return (block or blocks.current()).netlist_path()


def includes(netlist=None, model=None, block=None):
    """The block's model files, or model in their place, then its netlist."""
    block = block or blocks.current()
    files = [model] if model else block.include_paths()
    files.append(netlist or block.netlist_path())
    return "\n".join(f".include {os.path.abspath(path)}" for path in files)


def bits(code, vdd):
    return [vdd if code >> bit & 1 else 0 for bit in range(BITS)]


def ramp_times(lengths=None):
    return (lengths or Ramp()).times()


def ramp_deck(corner, netlist=None, lengths=None, block=None):
    block = block or blocks.current()
    vdd = corner["vdd"]
    start, end, stop = ramp_times(lengths)
    runs = []
    for code in range(CODES):
        runs += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(bits(code, vdd))]
        runs += [f"tran 10p {stop}n 0 10p", f"wrdata wave_{code}.txt v(outp)-v(outn)", "destroy all"]
    return ngspice.deck(block.bench("tune_table.sp"), {
        "MODELS": ngspice.models(corner), "INCLUDES": includes(netlist, block=block), "VDD": vdd,
        "VTUNE_SOURCE": f"pwl(0 0 {start}n 0 {end}n {vdd} {stop}n {vdd})", "RUNS": "\n".join(runs),
    })


def stepped_deck(corner, points, netlist=None, model=None, block=None):
    """One run of fixed (code, VTUNE) points, each read like the tuning bench."""
    block = block or blocks.current()
    vdd = corner["vdd"]
    runs = []
    for index, (code, vtune) in enumerate(points):
        runs += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(bits(code, vdd))]
        runs += [f"alter vtune dc = {vtune}", f"tran 10p {STEP_STOP_NS}n 0 10p",
                 f"wrdata point_{index}.txt v(outp)-v(outn)", "destroy all"]
    return ngspice.deck(block.bench("tune_table.sp"), {
        "MODELS": ngspice.models(corner), "INCLUDES": includes(netlist, model, block), "VDD": vdd,
        "VTUNE_SOURCE": "0", "RUNS": "\n".join(runs),
    })


def startup_deck(corner, netlist=None, model=None, block=None):
    """The start-up bench as signoff runs it: the kit's models and the netlists after the title line."""
    block = block or blocks.current()
    title, body = ngspice.bench_text(block.bench("startup.sp")).split("\n", 1)
    body = body.replace("{vdd}", str(corner["vdd"]))
    return "\n".join([title, ngspice.models(corner), includes(netlist, model, block), body])


# measurements

STEP_STOP_NS = 8.5
STEP_SETTLE_NS = 2.0
STEP_CYCLES = 10


def read_difference(path):
    data = startup.read_waveform(path, columns=2)
    return data[:, 0], data[:, 1]


def cycles(time, difference):
    """Mid time and frequency of every whole cycle, from rising zero crossings."""
    rising = startup.crossings(time, difference, rising_only=True)
    return (rising[1:] + rising[:-1]) / 2, 1 / np.diff(rising), rising


def held_frequency(rising, start, stop, least=FIT_LEAST_CYCLES):
    inside = rising[(rising >= start) & (rising <= stop)]
    if len(inside) < least + 1:
        raise TableError(f"{max(len(inside) - 1, 0)} whole cycles between {start * 1e9:g} and {stop * 1e9:g} ns, "
                         f"{least} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def ramp_samples(time, difference, vdd, lengths=None):
    """VTUNE and frequency of every cycle on the ramp, and the held frequencies at its two ends."""
    lengths = lengths or Ramp()
    start, end, stop = (value * 1e-9 for value in lengths.times())
    middle, frequency, rising = cycles(time, difference)
    if time[-1] < stop * 0.999:
        raise TableError(f"the run ends at {time[-1] * 1e9:.3g} ns, before {stop * 1e9:g} ns")
    on_ramp = (middle > start) & (middle < end)
    vtune = (middle[on_ramp] - start) / (end - start) * vdd
    low = held_frequency(rising, lengths.settle * 1e-9, start)
    high = held_frequency(rising, end + lengths.tail_settle * 1e-9, stop)
    return vtune, frequency[on_ramp], low, high


def fitted(vtune, frequency, at, span_limit):
    if len(vtune) < FIT_CYCLES:
        raise TableError(f"{len(vtune)} cycles on the ramp, {FIT_CYCLES} needed")
    near = np.argsort(np.abs(vtune - at), kind="stable")[:FIT_CYCLES]
    span = np.ptp(vtune[near])
    if span > span_limit:
        raise TableError(f"the {FIT_CYCLES} cycles nearest VTUNE = {at:g} V span {span:.3f} V, "
                         f"over {span_limit:.3f} V")
    slope, offset = np.polyfit(vtune[near] - at, frequency[near], 1)
    return float(offset)


def code_table(vtune, frequency, low, high, vdd, lengths=None):
    """A VTUNE grid halved where a straight line between points misses the ramp; the grid and its worst miss."""
    span_limit = (lengths or Ramp()).fit_span(vdd)

    def value(at):
        if at <= 0:
            return low
        if at >= vdd - 1e-9:
            return high
        return fitted(vtune, frequency, at, span_limit)

    steps = round(vdd / START_STEP_V)
    grid = {round(vdd * index / steps, 6): None for index in range(steps + 1)}
    for at in grid:
        grid[at] = value(at)
    while True:
        points = sorted(grid)
        added = False
        worst = 0.0
        for left, right in zip(points, points[1:]):
            middle = round((left + right) / 2, 6)
            line = (grid[left] + grid[right]) / 2
            measured = value(middle)
            miss = abs(line - measured) / measured
            worst = max(worst, miss)
            if miss > REFINE_SHARE and (right - left) / 2 >= LEAST_STEP_V - 1e-9:
                grid[middle] = measured
                added = True
        if not added:
            break
    if worst > INTERPOLATION_LIMIT:
        raise TableError(f"a straight line between table points misses the ramp by {worst * 100:.3f}%, "
                         f"over the {INTERPOLATION_LIMIT * 100:g}% limit")
    points = sorted(grid)
    return (points, [grid[at] for at in points]), worst


def step_frequency(time, difference):
    after = time >= STEP_SETTLE_NS * 1e-9
    return startup.frequency(time[after], difference[after], least=STEP_CYCLES)


# runs

def run_ramp(folder, corner, netlist=None, lengths=None, block=None):
    for code in range(CODES):
        path = os.path.join(folder, f"wave_{code}.txt")
        if os.path.exists(path):
            os.remove(path)
    log, seconds = ngspice.run_timed(folder, ramp_deck(corner, netlist, lengths, block))
    ngspice.check_log(log)
    return (*measure_ramp(folder, corner["vdd"], lengths), seconds)


def measure_ramp(folder, vdd, lengths=None):
    """Each code's table and worst straight-line miss from the waves of a ramp run."""
    table, misses = {}, {}
    for code in range(CODES):
        wave = read_difference(os.path.join(folder, f"wave_{code}.txt"))
        table[code], misses[code] = code_table(*ramp_samples(*wave, vdd, lengths), vdd, lengths)
    return table, misses


def run_points(folder, text, count):
    """One run of a deck that writes point_0.txt and on; each point's time and difference, and the CPU seconds."""
    for index in range(count):
        path = os.path.join(folder, f"point_{index}.txt")
        if os.path.exists(path):
            os.remove(path)
    log, seconds = ngspice.run_timed(folder, text)
    ngspice.check_log(log)
    return [read_difference(os.path.join(folder, f"point_{index}.txt")) for index in range(count)], seconds


def run_stepped(folder, corner, points, netlist=None, block=None):
    waves, seconds = run_points(folder, stepped_deck(corner, points, netlist, block=block), len(points))
    return {point: step_frequency(*wave) for point, wave in zip(points, waves)}, seconds


def run_swing(folder, corner, netlist=None, block=None):
    block = block or blocks.current()
    path = os.path.join(folder, "startup.txt")
    if os.path.exists(path):
        os.remove(path)
    log, seconds = ngspice.run_timed(folder, startup_deck(corner, netlist, block=block))
    ngspice.check_log(log)
    figures = startup.measure(startup.read_waveform(path), corner["vdd"])
    if figures["swing_mv"] < startup.STARTED_MV:
        raise TableError(f"{block.name} does not start at {corner['name']}: swing {figures['swing_mv']:.1f} mV")
    return figures["swing_mv"], seconds


# a second opinion on the ramp: fixed points between the grid's, read like the tuning bench
CHECK_CORNER = "tt"
CHECK_POINTS = [(code, vtune) for code in (0, 7, 15) for vtune in (0.35, 0.65, 0.95)]


def build(out, jobs=2, limits=None, netlist=None, command="python -m galena_tank.osc.tables", block=None):
    block = block or blocks.current()
    netlist = netlist or block.netlist_path()
    if not os.path.exists(netlist):
        raise TableError(f"no netlist {netlist}")
    found = ngspice.corners(limits or block.limits)
    names = list(found)
    tasks = [("ramp", name) for name in names] + [("swing", name) for name in names] + [("check", CHECK_CORNER)]

    def one(task):
        kind, name = task
        folder = os.path.join(out, "runs", f"{kind}_{name}")
        if kind == "ramp":
            return task, run_ramp(folder, found[name], netlist, block=block)
        if kind == "swing":
            return task, run_swing(folder, found[name], netlist, block)
        return task, run_stepped(folder, found[name], CHECK_POINTS, netlist, block)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, tasks))

    swings = {name: results[("swing", name)][0] for name in names}
    for name in names:
        write_table(table_path(out, name), name, results[("ramp", name)][0], command, block)
    write_swings(os.path.join(out, "swing.csv"), swings, command, block)

    # the written files are read back, so the report and the check see what the model sees
    tables, swings = read_all(out, names, found[CHECK_CORNER]["vdd"])
    stepped = results[("check", CHECK_CORNER)][0]
    rows = []
    for (code, vtune), frequency in stepped.items():
        table_frequency = interpolate(tables[CHECK_CORNER], code, vtune)
        rows.append((code, vtune, frequency, table_frequency, (table_frequency - frequency) / frequency))
    return results, tables, swings, rows


def report(results, tables, swings, rows, command, netlist=None, block=None):
    block = block or blocks.current()
    lines = [f"# {block.name} frequency tables", "", f"Made by `{command}` on `{netlist or block.netlist_path()}`.", "",
             "| Corner | Points | Worst miss of a straight line | f at code 15, 0 V (GHz) | f at code 0, 1.2 V (GHz) | "
             "Swing (mV) | CPU (s) |", "|---|---|---|---|---|---|---|"]
    for name, table in tables.items():
        _, misses, seconds = results[("ramp", name)]
        count = sum(len(table[code][0]) for code in table)
        seconds += results[("swing", name)][1]
        lines.append(f"| {name} | {count} | {max(misses.values()) * 100:.3f}% | {table[15][1][0] / 1e9:.4f} | "
                     f"{table[0][1][-1] / 1e9:.4f} | {swings[name]:.1f} | {seconds:.0f} |")
    lines += ["", f"Fixed points at {CHECK_CORNER}, read like the tuning bench, against the table:", "",
              "| Code | VTUNE (V) | Fixed point (GHz) | Table (GHz) | Difference |", "|---|---|---|---|---|"]
    for code, vtune, frequency, table_frequency, difference in rows:
        lines.append(f"| {code} | {vtune:g} | {frequency / 1e9:.5f} | {table_frequency / 1e9:.5f} | "
                     f"{difference * 100:+.3f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.osc.tables")
    blocks.add_argument(parser)
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/calibration/tables")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--limits", help="default the block's own")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("calibration", "tables")
    os.makedirs(args.out, exist_ok=True)
    command = ("python -m galena_tank.osc.tables " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        blocks.use(args.block)
        results, tables, swings, rows = build(args.out, args.jobs, args.limits, command=command)
    except (TableError, CharacteriseError, startup.BenchError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(results, tables, swings, rows, command)
    with open(os.path.join(args.out, "tables.md"), "w") as handle:
        handle.write(text)
    print(text)
    misses = [row for row in rows if abs(row[4]) > INTERPOLATION_LIMIT]
    if misses:
        print(f"error: the table misses a fixed point by {max(abs(row[4]) for row in misses) * 100:.3f}%, "
              f"over {INTERPOLATION_LIMIT * 100:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
