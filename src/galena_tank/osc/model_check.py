"""The compiled Verilog-A model against transistor-level runs of our own extraction."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from . import blocks, ngspice, startup, tables, veriloga
from .ngspice import CharacteriseError

# tt, and ff_cold where the band's top lies
CORNERS = ("tt", "ff_cold")
POINTS = tuple((code, vtune) for code in (0, 7, 15) for vtune in (0.0, 1.2))
TOLERANCE = 0.01


class ModelCheckError(RuntimeError):
    """The model or the extraction cannot be run."""


def compare(out, osdi=None, corners=CORNERS, points=POINTS, limits=None, netlist=None, jobs=2, block=None):
    """Rows of corner, code, VTUNE, model and extraction frequencies and their difference."""
    block = block or blocks.current()
    osdi = osdi or paths.build("va", f"{block.name}.osdi")
    netlist = netlist or block.netlist_path()
    limits = limits or block.limits
    for path in (osdi, netlist):
        if not os.path.exists(path):
            raise ModelCheckError(f"no {path}; make veriloga builds it from the extraction")
    found = ngspice.corners(limits)

    def one(name):
        measured, _ = tables.run_stepped(os.path.join(out, "extraction", name), found[name], list(points), netlist,
                                         block)
        return name, measured

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulated = dict(pool.map(one, corners))
    rows = []
    for name in corners:
        index = veriloga.corner_index(limits, name)
        for code, vtune in points:
            folder = os.path.join(out, "model", f"{name}_{code}_{vtune:g}")
            model = veriloga.osdi_frequency(osdi, folder, index, code, vtune, block=block)
            extraction = simulated[name][(code, vtune)]
            rows.append((name, code, vtune, model, extraction, (model - extraction) / extraction))
    return rows


def misses(rows, tolerance=TOLERANCE):
    return [row for row in rows if not abs(row[5]) <= tolerance]


def report(rows, command):
    lines = [f"Made by `{command}`.", "", "| Corner | Code | VTUNE (V) | Model (GHz) | Extraction (GHz) | Difference |",
             "|---|---|---|---|---|---|"]
    for name, code, vtune, model, extraction, difference in rows:
        lines.append(f"| {name} | {code} | {vtune:g} | {model / 1e9:.5f} | {extraction / 1e9:.5f} | "
                     f"{difference * 100:+.3f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.osc.model_check")
    blocks.add_argument(parser)
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/va/check")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("va", "check")
    command = ("python -m galena_tank.osc.model_check " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        blocks.use(args.block)
        rows = compare(args.out, jobs=args.jobs)
    except (ModelCheckError, veriloga.ModelError, tables.TableError, CharacteriseError, startup.BenchError,
            blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(rows, command)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "model_check.md"), "w") as handle:
        handle.write(text)
    print(text)
    if misses(rows):
        print(f"error: the model misses the extraction by more than {TOLERANCE * 100:g}% at "
              f"{len(misses(rows))} points", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
