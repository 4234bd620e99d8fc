"""Start-up figures of an oscillator from one transient: start-up time, swing, core current and frequency."""
import argparse
import math
import os
import sys

import numpy as np

RUN_NS = 255.0
WINDOW_NS = 25.0
STARTED_MV = 400.0
SETTLED_SHARE = 0.9
# frequency from whole cycles inside the last window
LEAST_CYCLES = 20
# a whole cycle down to 0.67 GHz, under the ring's lowest band
SETTING_WINDOW_NS = 3.0
# a control column within a tenth of the supply of either rail holds its level
RAIL_SHARE = 0.1

COLUMNS = ("time", "v(outp)", "v(outn)", "i(vdd)", "v(en)")


class BenchError(RuntimeError):
    """The bench's output cannot be read or measured."""


def read_waveform(path, columns=len(COLUMNS)):
    """wrdata output with one time column: time and the vectors in COLUMNS' order, or as many as the first row
    holds where columns is None."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 2:
        raise BenchError(f"{path} holds no waveform")
    if columns is None:
        columns = len(rows[0])
    values = []
    for number, row in enumerate(rows, 1):
        if len(row) != columns:
            raise BenchError(f"{path}:{number}: expected {columns} columns, got {len(row)}")
        parsed = _numbers(row)
        if parsed is None:
            raise BenchError(f"{path}:{number}: not a number in {' '.join(row)}")
        values.append(parsed)
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return data


def _numbers(row):
    try:
        return [float(item) for item in row]
    except ValueError:
        return None


def crossings(time, signal, rising_only=False):
    """Times where signal crosses zero, linearly interpolated."""
    sign = np.signbit(signal)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if rising_only:
        index = index[sign[index] & ~sign[index + 1]]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 - s0 * (t1 - t0) / (s1 - s0)


def envelope(time, difference):
    """Peak of |difference| in every half cycle, at the time of the peak.

    Where the signal never crosses zero (a kick that dies), every sample is its own envelope point.
    """
    sign = np.signbit(difference)
    edges = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    if len(edges) < 2:
        return time, np.abs(difference)
    bounds = np.concatenate(([0], edges, [len(time)]))
    peaks_t, peaks_v = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop <= start:
            continue
        part = np.abs(difference[start:stop])
        where = start + int(np.argmax(part))
        peaks_t.append(time[where])
        peaks_v.append(part[where - start])
    return np.array(peaks_t), np.array(peaks_v)


def settling_time(peaks_t, peaks_v, level, start):
    """Where the envelope first reaches level after start, interpolated between the peaks either side.

    Taking the first peak at or above the level would move the figure in half periods, about 3% of a
    start-up time of 8 ns.
    """
    reached = np.nonzero((peaks_t >= start) & (peaks_v >= level))[0]
    if not len(reached):
        raise BenchError("the envelope never reaches 90% of its final value after EN")
    index = reached[0]
    crossing = peaks_t[index]
    if index > 0 and peaks_v[index - 1] < level:
        t0, v0 = peaks_t[index - 1], peaks_v[index - 1]
        t1, v1 = peaks_t[index], peaks_v[index]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return max(crossing, start)


def enable_time(time, enable, vdd):
    rising = crossings(time, enable - vdd / 2, rising_only=True)
    if not len(rising):
        raise BenchError("EN never crosses half supply")
    return rising[0]


def measure(data, vdd, run_ns=RUN_NS, window_ns=WINDOW_NS, least=LEAST_CYCLES):
    """startup_ns, swing_mv, i_core_ma and f_ghz from one run's columns."""
    time = data[:, 0]
    difference = data[:, 1] - data[:, 2]
    supply = -data[:, 3]
    window = window_ns * 1e-9
    if time[-1] - time[0] < window * 1.0001:
        raise BenchError(f"the run is {(time[-1] - time[0]) * 1e9:.3g} ns, shorter than the {window_ns} ns window")
    start = enable_time(time, data[:, 4], vdd)
    last = time >= time[-1] - window

    swing = np.max(np.abs(difference[last])) * 1e3
    current = np.trapezoid(supply[last], time[last]) / (time[last][-1] - time[last][0]) * 1e3
    figures = {"swing_mv": swing, "i_core_ma": current, "startup_ns": run_ns, "f_ghz": float("nan")}

    # a run that never started, or that latched without oscillating, reads as the whole run
    cycles = len(crossings(time[last], difference[last], rising_only=True)) - 1
    if swing < STARTED_MV or cycles < least:
        return figures

    peaks_t, peaks_v = envelope(time, difference)
    final = np.mean(peaks_v[peaks_t >= time[-1] - window])
    figures["startup_ns"] = (settling_time(peaks_t, peaks_v, SETTLED_SHARE * final, start) - start) * 1e9
    figures["f_ghz"] = frequency(time[last], difference[last], least) / 1e9
    return figures


def frequency(time, difference, least=LEAST_CYCLES):
    rising = crossings(time, difference, rising_only=True)
    if len(rising) < least + 1:
        raise BenchError(f"{max(len(rising) - 1, 0)} whole cycles in the window, {least} needed for the frequency")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def setting_swings(data, vdd, window_ns=SETTING_WINDOW_NS):
    """Swing in mV at each band code and each end of VTUNE of a run that steps them.

    The columns after OUTP and OUTN are VTUNE and then the code bits from the MSB. A stretch of the run holds a
    setting while every control column stays near a rail, and its swing is read over the final window of that
    stretch. A setting whose window holds no whole cycle reads 0, and one met twice keeps the lesser reading.
    """
    if data.shape[1] < 5:
        raise BenchError(f"the swing run has {data.shape[1]} columns, not time, OUTP, OUTN, VTUNE and the code bits")
    time = data[:, 0]
    difference = data[:, 1] - data[:, 2]
    control = data[:, 3:]
    bits = control.shape[1] - 1
    high = control > vdd * (1 - RAIL_SHARE)
    steady = np.all(high | (control < vdd * RAIL_SHARE), axis=1)
    code = high[:, 1:] @ (1 << np.arange(bits - 1, -1, -1))
    key = np.where(steady, code * 2 + high[:, 0], -1)

    window = window_ns * 1e-9
    edges = np.nonzero(key[1:] != key[:-1])[0] + 1
    swings = {}
    for start, stop in zip(np.concatenate(([0], edges)), np.concatenate((edges, [len(key)]))):
        if key[start] < 0:
            continue
        setting = (int(key[start]) // 2, bool(key[start] % 2))
        held = time[stop - 1] - time[start]
        if held < window:
            raise BenchError(f"code {setting[0]} with VTUNE {'high' if setting[1] else 'low'} holds for "
                             f"{held * 1e9:.3g} ns, under the {window_ns:g} ns window")
        last = slice(start, stop)
        inside = time[last] >= time[stop - 1] - window
        part = difference[last][inside]
        cycles = len(crossings(time[last][inside], part, rising_only=True)) - 1
        swing = float(np.max(np.abs(part)) * 1e3) if cycles >= 1 else 0.0
        swings[setting] = min(swing, swings.get(setting, swing))

    for code in range(1 << bits):
        for tuned in (False, True):
            if (code, tuned) not in swings:
                raise BenchError(f"the swing run never holds code {code} with VTUNE {'high' if tuned else 'low'}")
    return swings


def run_supply():
    """The folder and supply of the signoff run that called a post script."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None
    return os.environ.get("SIGNOFF_DIR", "."), vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.osc.startup")
    parser.add_argument("--window", type=float, default=WINDOW_NS, help=f"final window in ns (default {WINDOW_NS:g})")
    parser.add_argument("--cycles", type=int, default=LEAST_CYCLES,
                        help=f"whole cycles the final window must hold (default {LEAST_CYCLES})")
    parser.add_argument("--current", help="a second run's waveform in the run folder, whose final window gives the "
                                          "current in place of the start-up run's")
    parser.add_argument("--swing", help="a run in the run folder that steps VTUNE and the band code, whose least "
                                        "swing over its settings is given in place of the start-up run's")
    parser.add_argument("--swing-window", type=float, default=SETTING_WINDOW_NS,
                        help=f"window in ns at the end of each setting of the swing run (default {SETTING_WINDOW_NS:g})")
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.window) and args.window > 0):
            raise BenchError(f"--window {args.window:g} ns is no final window")
        if args.cycles < 1:
            raise BenchError(f"--cycles {args.cycles} counts no cycle")
        if not (math.isfinite(args.swing_window) and args.swing_window > 0):
            raise BenchError(f"--swing-window {args.swing_window:g} ns is no window")
        folder, vdd = run_supply()
        figures = measure(read_waveform(os.path.join(folder, "startup.txt")), vdd, window_ns=args.window,
                          least=args.cycles)
        if args.current:
            second = measure(read_waveform(os.path.join(folder, args.current)), vdd, window_ns=args.window,
                             least=args.cycles)
            if second["startup_ns"] >= RUN_NS:
                raise BenchError(f"the run of {args.current} did not oscillate, so its current is no core current")
            figures["i_core_ma"] = second["i_core_ma"]
        least = None
        if args.swing:
            swings = setting_swings(read_waveform(os.path.join(folder, args.swing), columns=None), vdd,
                                    args.swing_window)
            least = min(swings, key=lambda setting: (swings[setting], setting))
            figures["swing_mv"] = swings[least]
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"startup_ns = {figures['startup_ns']:.4f}")
    print(f"swing_mv = {figures['swing_mv']:.3f}")
    print(f"i_core_ma = {figures['i_core_ma']:.5f}")
    if least is not None:
        print(f"swing_code = {least[0]}")
        print(f"swing_vtune_v = {vdd if least[1] else 0.0:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
