"""Own layout checks on built GDS cells: latch-up, wide-line spacing and guard rings."""
import os

from . import guard_ring, latchup, wide_spacing
from .common import CheckError, Result, Source, Violation, load

CHECKS = {
    latchup.NAME: latchup.check,
    wide_spacing.NAME: wide_spacing.check,
    guard_ring.NAME: guard_ring.check,
}

__all__ = ["CHECKS", "CheckError", "Result", "Source", "Violation", "load", "run", "run_gds"]


def run(name, source):
    """Results of one check, or of every check for "all", on a loaded cell."""
    if name == "all":
        return [check(source) for check in CHECKS.values()]
    if name not in CHECKS:
        raise CheckError(f"unknown check {name} (checks: {', '.join(CHECKS)}, all)")
    return [CHECKS[name](source)]


def run_gds(name, directory, cell):
    """Results on the cell of DIRECTORY/CELL.gds."""
    return run(name, load(os.path.join(directory, f"{cell}.gds"), cell))
