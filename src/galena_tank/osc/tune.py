"""Tuning figures of an oscillator from the frequency of every code at the two ends of VTUNE."""
import argparse
import math
import os
import sys

from . import blocks, startup

CODES = blocks.CODES
BITS = 4
CENTRE_CODE = blocks.CENTRE_CODE
# the first and the ninth rising crossing after 2 ns give 8 cycles, as tune_rises in each block's bench
RISES = 9


class BenchError(RuntimeError):
    """The bench's output cannot be read or measured."""


def read_points(path, vdd):
    """Frequency of every (code, VTUNE) point.

    The bench writes 'b3 b2 b1 b0 vtune frequency' for a point that made its nine rising crossings, and
    'b3 b2 b1 b0 vtune short rises limit' for one that reached the run limit first.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    points, short = {}, []
    for number, words in enumerate(lines, 1):
        where = f"{path}:{number}"
        is_short = len(words) > BITS + 1 and words[BITS + 1] == "short"
        expected = BITS + 4 if is_short else BITS + 2
        if len(words) != expected:
            raise BenchError(f"{where}: expected {expected} words, got {len(words)}")
        values = _numbers(words[:BITS + 1] + words[BITS + 2:] if is_short else words, where)
        code, vtune = _code(values[:BITS], vdd, where), values[BITS]
        key = (code, round(vtune, 6))
        if key in points or key in [point[:2] for point in short]:
            raise BenchError(f"{where}: code {code} at VTUNE = {vtune} appears twice")
        if is_short:
            short.append((*key, values[BITS + 1], values[BITS + 2]))
            continue
        frequency = values[BITS + 1]
        if not math.isfinite(frequency) or frequency <= 0:
            raise BenchError(f"{where}: frequency {frequency} of code {code} is not a frequency")
        points[key] = frequency
    if short:
        code, vtune, rises, limit = short[0]
        more = f", and {len(short) - 1} more points fell short" if len(short) > 1 else ""
        raise BenchError(f"code {code} at VTUNE = {vtune:g} V made only {rises:g} rising crossings after its settling "
                         f"time by the run limit of {limit * 1e9:.4g} ns{more}")
    return points


def _numbers(words, where):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{where}: not a number in {' '.join(words)}") from None


def _code(bits, vdd, where):
    if any(not (math.isclose(bit, 0.0) or math.isclose(bit, vdd)) for bit in bits):
        raise BenchError(f"{where}: bit voltages {bits} are neither 0 nor {vdd}")
    return sum(1 << (BITS - 1 - index) for index, bit in enumerate(bits) if math.isclose(bit, vdd))


def ranges(points, vdd):
    """[f_lo, f_hi] of every code over VTUNE from 0 to vdd."""
    found = {}
    for code in range(CODES):
        ends = []
        for vtune in (0.0, vdd):
            key = (code, round(vtune, 6))
            if key not in points:
                raise BenchError(f"no frequency for code {code} at VTUNE = {vtune:g} V")
            ends.append(points[key])
        found[code] = (min(ends), max(ends))
    return found


def overlaps(code_ranges):
    """Share of the smaller range that each code shares with the next one up in frequency, in %."""
    ordered = sorted(code_ranges.items(), key=lambda item: (item[1][0], item[1][1], item[0]))
    shares = []
    for (low_code, low), (high_code, high) in zip(ordered, ordered[1:]):
        smaller = min(low[1] - low[0], high[1] - high[0])
        if smaller <= 0:
            raise BenchError(f"code {low_code if low[1] - low[0] <= 0 else high_code} has no tuning range")
        shares.append(((low_code, high_code), (low[1] - high[0]) / smaller * 100))
    return shares


def centre(code_ranges, code=CENTRE_CODE):
    """The centre code's frequency with its tank capacitance halfway between the two ends of VTUNE."""
    low, high = code_ranges[code]
    return 1 / math.sqrt((1 / low ** 2 + 1 / high ** 2) / 2)


def figures(points, vdd, centre_code=CENTRE_CODE):
    code_ranges = ranges(points, vdd)
    shares = overlaps(code_ranges)
    return {
        "f_min_ghz": min(low for low, _ in code_ranges.values()) / 1e9,
        "f_max_ghz": max(high for _, high in code_ranges.values()) / 1e9,
        "overlap_min_pct": min(share for _, share in shares),
        "f_center_ghz": centre(code_ranges, centre_code) / 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.osc.tune")
    blocks.add_argument(parser)
    args = parser.parse_args(argv)
    try:
        block = blocks.load(args.block)
        folder, vdd = startup.run_supply()
        result = figures(read_points(os.path.join(folder, "tune.txt"), vdd), vdd, block.centre_code)
    except (BenchError, startup.BenchError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f_min_ghz = {result['f_min_ghz']:.5f}")
    print(f"f_max_ghz = {result['f_max_ghz']:.5f}")
    print(f"overlap_min_pct = {result['overlap_min_pct']:.3f}")
    print(f"f_center_ghz = {result['f_center_ghz']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
