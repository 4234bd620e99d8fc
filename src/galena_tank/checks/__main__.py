"""Command line for make: own layout checks on DIR/CELL.gds."""
import argparse
import sys

from . import CHECKS, CheckError, run_gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.checks")
    parser.add_argument("check", choices=[*CHECKS, "all"])
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_intermixed_args(argv)

    errors = violations = 0
    for cell in args.cells:
        try:
            results = run_gds(args.check, args.gds, cell)
        except CheckError as error:
            print(f"{cell}: error: {error}", file=sys.stderr)
            errors += 1
            continue
        for result in results:
            for line in result.lines():
                print(line)
            violations += len(result.violations)

    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
