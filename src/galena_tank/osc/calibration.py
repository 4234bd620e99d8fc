"""Bank code of an oscillator for a target frequency at each corner, by a binary search on the VTUNE tables."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .. import paths
from . import blocks, ngspice, startup, tables, tune
from .ngspice import CharacteriseError

CODES = tables.CODES
TARGET_HZ = 2.4e9


class CalibrationError(RuntimeError):
    """The search cannot place the target on a table."""


@dataclass(frozen=True)
class Calibration:
    """The code picked for target_hz, with its centre at v_half and its range over VTUNE.

    share places the target in the range (0 at low_hz, 1 at high_hz), and lies outside 0 to 1 when the
    code cannot reach the target at any VTUNE. probes holds the codes the binary search compared with
    the target, in order.
    """
    target_hz: float
    code: int
    v_half: float
    centre_hz: float
    low_hz: float
    high_hz: float
    share: float
    probes: tuple


def half_range_vtune(table, vdd, code=tune.CENTRE_CODE):
    """VTUNE at which 1/f^2 of the code's curve lies midway between its values at 0 and vdd."""
    if code not in table:
        raise CalibrationError(f"no rows for code {code}")
    ends = [tables.interpolate(table, code, vtune) for vtune in (0.0, vdd)]
    if ends[0] == ends[1]:
        raise CalibrationError(f"code {code} has no tuning range, {ends[0] / 1e6:.6f} MHz at both ends of VTUNE")
    middle = 1 / math.sqrt((ends[0] ** -2 + ends[1] ** -2) / 2)

    # f is linear within a row pair and 1/f^2 falls with f, so we solve for the midway frequency itself
    voltages, frequencies = table[code]
    points = [(vtune, frequency - middle) for vtune, frequency in zip(voltages, frequencies)]
    found = []
    for (v0, d0), (v1, d1) in zip(points, points[1:]):
        if d0 == 0 and d1 == 0:
            raise CalibrationError(f"code {code} stays at its midway frequency {middle / 1e6:.6f} MHz "
                                   f"from {v0:g} to {v1:g} V")
        if d0 == 0:
            found.append(v0)
        elif d0 * d1 < 0:
            found.append(v0 + (v1 - v0) * d0 / (d0 - d1))
    if points[-1][1] == 0:
        found.append(points[-1][0])
    if len(found) != 1:
        listed = ", ".join(f"{vtune:.4f}" for vtune in found)
        raise CalibrationError(f"code {code} reaches its midway frequency {middle / 1e6:.6f} MHz "
                               f"{len(found)} times, not once (VTUNE = {listed} V)")
    return found[0]


def search(table, vdd, target_hz=TARGET_HZ, centre_code=tune.CENTRE_CODE):
    """The code whose centre lies nearest target_hz, taking the lower code number on a tie.

    Every code's centre is read at the VTUNE that puts centre_code halfway through its range.
    """
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise CalibrationError(f"no rows for codes {missing}")
    v_half = half_range_vtune(table, vdd, centre_code)
    centres = [tables.interpolate(table, code, v_half) for code in range(CODES)]

    # direction, then every step the same way
    rising = centres[-1] > centres[0]
    for code in range(CODES - 1):
        step = centres[code + 1] - centres[code]
        if not (step > 0 if rising else step < 0):
            raise CalibrationError(
                f"centres at VTUNE = {v_half:.4f} V are not strictly monotone in code: "
                f"code {code} at {centres[code] / 1e6:.6f} MHz, code {code + 1} at {centres[code + 1] / 1e6:.6f} MHz")

    # band
    everything = [frequency for code in range(CODES) for frequency in table[code][1]]
    band_low, band_high = min(everything), max(everything)
    if not band_low <= target_hz <= band_high:
        raise CalibrationError(f"target {target_hz / 1e6:.6f} MHz lies outside the band "
                               f"{band_low / 1e6:.6f} to {band_high / 1e6:.6f} MHz")

    # first code whose centre is at or past the target, counting codes upwards
    probes = []
    first, last = 0, CODES
    while first < last:
        probe = (first + last) // 2
        probes.append(probe)
        past = centres[probe] >= target_hz if rising else centres[probe] <= target_hz
        if past:
            last = probe
        else:
            first = probe + 1

    # nearest of the bracketing pair
    if first == 0:
        code = 0
    elif first == CODES:
        code = CODES - 1
    else:
        below, above = first - 1, first
        nearer_above = abs(centres[above] - target_hz) < abs(centres[below] - target_hz)
        code = above if nearer_above else below

    # the code's range
    low, high = sorted(tables.interpolate(table, code, vtune) for vtune in (0.0, vdd))
    if low == high:
        raise CalibrationError(f"code {code} has no tuning range, {low / 1e6:.6f} MHz at both ends of VTUNE")
    return Calibration(target_hz=target_hz, code=code, v_half=v_half, centre_hz=centres[code],
                       low_hz=low, high_hz=high, share=(target_hz - low) / (high - low), probes=tuple(probes))


def calibrate(folder, corner_names, vdd=1.2, target_hz=TARGET_HZ, centre_code=tune.CENTRE_CODE):
    """{corner: Calibration} for every named corner of a tables folder."""
    if not corner_names:
        raise CalibrationError(f"{folder}: no corners to calibrate")
    corner_tables, _ = tables.read_all(folder, corner_names, vdd)
    results = {}
    for corner in corner_names:
        try:
            results[corner] = search(corner_tables[corner], vdd, target_hz, centre_code)
        except (CalibrationError, tables.TableError) as error:
            raise CalibrationError(f"{corner}: {error}") from None
    return results


# the chosen code again at transistor level, read like the tuning bench
CHECK_VTUNE = (0.0, 0.3, 0.6, 0.9, 1.2)


def simulated_range(points):
    """Least and greatest frequency of {(code, vtune): f} runs of one code."""
    if len(points) < 2:
        raise CalibrationError(f"{len(points)} transistor-level points, 2 or more needed")
    values = list(points.values())
    return min(values), max(values)


def holds(low, high, target_hz=TARGET_HZ):
    return low <= target_hz <= high


def verify(out, picked, limits=None, jobs=2, netlist=None, block=None):
    """{corner: (low, high, CPU s)} of each picked code over VTUNE on the extraction."""
    block = block or blocks.current()
    limits = limits or block.limits
    found = ngspice.corners(limits)
    for corner in picked:
        if corner not in found:
            raise CalibrationError(f"{limits}: no corner {corner}")

    def one(corner):
        points = [(picked[corner].code, vtune) for vtune in CHECK_VTUNE]
        measured, seconds = tables.run_stepped(os.path.join(out, "runs", corner), found[corner], points, netlist, block)
        return corner, (*simulated_range(measured), seconds)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, picked))


def report(picked, simulated, command):
    target = next(iter(picked.values())).target_hz if picked else TARGET_HZ
    lines = ["| Corner | Code | Probes | VTUNE at half range (V) | Table range (GHz) | Simulated range (GHz) | "
             f"{target / 1e9:g} GHz at | Inside |", "|---|---|---|---|---|---|---|---|"]
    for corner, result in picked.items():
        low, high, _ = simulated[corner]
        share = (result.target_hz - low) / (high - low)
        lines.append(f"| {corner} | {result.code} | {' '.join(str(code) for code in result.probes)} | "
                     f"{result.v_half:.3f} | {result.low_hz / 1e9:.4f} to {result.high_hz / 1e9:.4f} | "
                     f"{low / 1e9:.4f} to {high / 1e9:.4f} | {share * 100:.0f}% | "
                     f"{'yes' if holds(low, high, result.target_hz) else 'no'} |")
    return "\n".join([f"Made by `{command}`.", ""] + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.osc.calibration")
    blocks.add_argument(parser)
    paths.add_argument(parser)
    parser.add_argument("--tables", help="default BUILD/calibration/tables")
    parser.add_argument("--out", help="default BUILD/calibration")
    parser.add_argument("--limits", help="default the block's own")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.tables = args.tables or paths.build("calibration", "tables")
    args.out = args.out or paths.build("calibration")
    os.makedirs(args.out, exist_ok=True)
    command = ("python -m galena_tank.osc.calibration " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        blocks.use(args.block)
        block = blocks.current()
        args.limits = args.limits or block.limits
        found = ngspice.corners(args.limits)
        supplies = {corner["vdd"] for corner in found.values()}
        if len(supplies) != 1:
            raise CalibrationError(f"{args.limits}: corners at {len(supplies)} supplies, one expected")
        picked = calibrate(args.tables, list(found), supplies.pop(), block.target_hz, block.centre_code)
        simulated = verify(args.out, picked, args.limits, args.jobs, block=block)
    except (CalibrationError, tables.TableError, CharacteriseError, startup.BenchError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(picked, simulated, command)
    with open(os.path.join(args.out, "calibration.md"), "w") as handle:
        handle.write(text)
    print(text)
    outside = [corner for corner, (low, high, _) in simulated.items() if not holds(low, high, block.target_hz)]
    if outside:
        print(f"error: {block.target_hz / 1e9:g} GHz lies outside the chosen code's simulated range at "
              f"{', '.join(outside)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
