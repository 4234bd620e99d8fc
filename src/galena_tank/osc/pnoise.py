"""Phase noise of an oscillator at 1 MHz offset, from the diffusion of its zero crossings under its devices' noise."""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, ngspice, startup

# the operating point: the block's centre code near the middle of VTUNE
VTUNE_V = 0.6
OFFSET_HZ = 1e6

# The transient holds one period of the offset after settling, and a little more to hold whole cycles.
SETTLE_NS = 20.0
MARGIN = 0.02
STEP_PS = 10.0
SEED = 1

# Each source holds a Gaussian sample for 20 ps. Its density falls as sinc^2(pi f 20 ps), by 0.03 dB at 2.4 GHz
# and 0.3 dB at the third harmonic. Samples every 10 ps would cost twice the run time.
SOURCE_STEP_PS = 20.0

# The noise is scaled up by this factor in power, and c scaled back, to stand well clear of the timing error
# that the 10 ps steps leave in each crossing. c is linear in the noise power while the jitter is small.
SCALE = 100.0

# diffusion fitted over these lags, in cycles
LAGS = tuple(range(1, 33))

BOLTZMANN = 1.380649e-23


class NoiseError(RuntimeError):
    """A noise run failed or its output cannot be read."""


def stop_ns(offset=OFFSET_HZ):
    return SETTLE_NS + (1 + MARGIN) * 1e9 / offset


def sources(vdd, code=None, vtune=VTUNE_V, block=None):
    block = block or blocks.current()
    code = block.centre_code if code is None else code
    bits = "\n".join(f"VB{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    return "\n".join([f"VDD vdd 0 {vdd}", f"VEN en 0 {vdd}", f"VTUNE vtune 0 {vtune}", bits,
                      block.instance(), "CLP outp 0 20f", "CLN outn 0 20f"])


def noise_deck(header, netlist, vdd, frequency=None, block=None):
    block = block or blocks.current()
    frequency = frequency or block.target_hz
    return "\n".join([
        f"{block.name} noise at the operating point, referred to a current across the tank",
        # ngspice has no .noise under KLU, which the header may choose for the transients
        f".include {header}", ".option sparse", f".include {netlist}", sources(vdd, block=block),
        "IIN outn outp dc 0 ac 1",
        ".control", "set num_threads=1", f"noise v(outp,outn) iin lin 1 {frequency:g} {frequency:g} 1",
        "setplot noise1", "set filetype=ascii", "write noise.raw", "quit", ".endc", ".end", ""])


def transient_deck(header, netlist, vdd, densities, scale=SCALE, stop=None, seed=SEED, block=None):
    """The block kicked near its final swing, with one random current source across the tank for each group.

    trnoise gives a new sequence on every run whatever the seed, so the sources are trrandom's Gaussian
    samples held for SOURCE_STEP_PS, whose one-sided density well below 1/step is 2 sigma^2 step.
    """
    block = block or blocks.current()
    step = SOURCE_STEP_PS * 1e-12
    lines = [f"{block.name} phase-noise transient", f".include {header}", f".include {netlist}",
             f".option seed={seed}", sources(vdd, block=block),
             f"IKICK outn outp pulse(0 {block.kick():.4g} 100p 10p 10p 80p 1)"]
    for index, (name, density) in enumerate(sorted(densities.items())):
        sigma = math.sqrt(density * scale / (2 * step))
        lines.append(f"* {name}: {density:.4e} A2/Hz, times {scale:g}")
        lines.append(f"INOISE{index} outp outn trrandom(2 {SOURCE_STEP_PS:g}p 0 {sigma:.6e} 0)")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"tran {STEP_PS:g}p {stop or stop_ns():.3f}n 0 {STEP_PS:g}p", "wrdata pnoise.txt v(outp)-v(outn)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# noise

def read_raw(path):
    """{vector: value} of an ascii rawfile with one point."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    head, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise NoiseError(f"{path}: no Values section")
    found = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.MULTILINE)
    variables = head.partition("\nVariables:\n")[2]
    if not found or not points or not variables:
        raise NoiseError(f"{path}: no variable list")
    if int(points.group(1)) != 1:
        raise NoiseError(f"{path}: {points.group(1)} points, one expected")
    names = []
    for line in variables.splitlines():
        words = line.strip().split("\t")
        if len(words) < 3 or not words[0].isdigit():
            raise NoiseError(f"{path}: cannot read the variable line {line!r}")
        names.append(words[1])
    if len(names) != int(found.group(1)):
        raise NoiseError(f"{path}: {len(names)} variables listed, {found.group(1)} announced")
    numbers = body.split()
    if len(numbers) != len(names) + 1 or numbers[0] != "0":
        raise NoiseError(f"{path}: {len(numbers) - 1} values for {len(names)} variables")
    values = {}
    for name, number in zip(names, numbers[1:]):
        try:
            values[name] = float(number)
        except ValueError:
            raise NoiseError(f"{path}: {name} = {number!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise NoiseError(f"{path}: {name} is not finite")
    return values


def device_densities(values):
    """Each device's noise as a current density across the tank (A^2/Hz), and the total.

    ngspice writes a total for every device and one vector for each of its generators, named after the
    device with a suffix, so a device's total is a vector whose name extends no other vector's name.
    """
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise NoiseError(f"no {name} in the noise output")
    output, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    if output <= 0 or referred <= 0:
        raise NoiseError("the noise output is not positive")
    gain = output / referred
    names = sorted(name[len("onoise_"):] for name in values
                   if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    if not totals:
        raise NoiseError("no device noise in the noise output")
    densities = {name: (values["onoise_" + name] / gain) ** 2 for name in totals}
    total = referred ** 2
    summed = sum(densities.values())
    if not math.isclose(summed, total, rel_tol=0.02):
        raise NoiseError(f"the devices add up to {summed:.4e} A2/Hz, the total is {total:.4e}")
    return densities, total


def group(name):
    """The kind of a device from its flattened name (n.xdut.x9.nsg13_lv_nmos, r.xdut.x318.r1)."""
    last = name.split(".")[-1].lower()
    if "pmos" in last:
        return "pmos"
    if "nmos" in last:
        return "nmos"
    if name.lower().startswith("r"):
        return "resistors"
    return "other"


def grouped(densities):
    groups = {}
    for name, density in densities.items():
        groups[group(name)] = groups.get(group(name), 0.0) + density
    return groups


# the transient

def crossings(time, difference, settle=SETTLE_NS * 1e-9):
    after = time >= settle
    return startup.crossings(time[after], difference[after], rising_only=True)


def diffusion(times, lags=LAGS):
    """Frequency and diffusion constant c (s) of a run of rising crossing times."""
    count = len(times)
    if count < 4 * max(lags):
        raise NoiseError(f"{count} crossings, {4 * max(lags)} needed for lags up to {max(lags)} cycles")
    index = np.arange(count)
    slope, offset = np.polyfit(index, times, 1)
    error = times - (offset + slope * index)
    spans, variances, weights = [], [], []
    for lag in lags:
        steps = error[lag:] - error[:-lag]
        variance = float(np.mean(steps ** 2))
        spans.append(lag * slope)
        variances.append(variance)
        weights.append((count - lag) / lag)
    spans, variances, weights = np.array(spans), np.array(variances), np.array(weights)
    # each lag's variance is weighted by its number of independent spans over its own size
    scale = np.sqrt(weights) / variances
    design = np.column_stack([spans, np.ones_like(spans)]) * scale[:, None]
    (c, floor), *_ = np.linalg.lstsq(design, variances * scale, rcond=None)
    if not c > 0:
        raise NoiseError(f"the timing variance does not grow with the lag (slope {c:.3e} s)")
    return 1 / slope, float(c), float(floor)


def phase_noise_dbc(frequency, c, offset=OFFSET_HZ):
    """Single-sideband phase noise of white phase diffusion."""
    return 10 * math.log10(frequency ** 2 * c / (math.pi ** 2 * frequency ** 4 * c ** 2 + offset ** 2))


def measure(time, difference, scale=SCALE, offset=OFFSET_HZ):
    """pn_1mhz_dbc and the figures behind it from one transient's V(OUTP) - V(OUTN)."""
    times = crossings(time, difference)
    if len(times) < 2:
        raise NoiseError("the block does not oscillate")
    frequency, c, floor = diffusion(times)
    needed = math.ceil(frequency / offset)
    if len(times) - 1 < needed:
        raise NoiseError(f"{len(times) - 1} whole cycles after settling, {needed} needed to span one period "
                         f"of the {offset / 1e6:g} MHz offset")
    after = time >= SETTLE_NS * 1e-9
    swing = float(np.max(np.abs(difference[after])))
    return {"pn_1mhz_dbc": phase_noise_dbc(frequency, c / scale, offset), "f_hz": frequency, "c_s": c / scale,
            "floor_s2": floor, "cycles": len(times) - 1, "swing_v": swing}


def read_difference(path):
    data = startup.read_waveform(path, columns=2)
    return data[:, 0], data[:, 1]


# runs

def run(folder, header, netlist, vdd, scale=SCALE, stop=None, block=None):
    """The noise run, then the transient; the figures, the groups' densities and the CPU seconds."""
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    for path in (header, netlist):
        if not os.path.exists(path):
            raise NoiseError(f"no {path}")
    # outputs of an earlier run would otherwise be read if this one writes none
    raw = os.path.join(folder, "noise", "noise.raw")
    wave = os.path.join(folder, "tran", "pnoise.txt")
    for path in (raw, wave):
        if os.path.exists(path):
            os.remove(path)
    log, noise_seconds = ngspice.run_timed(os.path.dirname(raw), noise_deck(header, netlist, vdd, block=block))
    ngspice.check_log(log)
    densities, total = device_densities(read_raw(raw))
    groups = grouped(densities)
    text = transient_deck(header, netlist, vdd, groups, scale, stop, block=block)
    log, seconds = ngspice.run_timed(os.path.dirname(wave), text)
    ngspice.check_log(log)
    figures = measure(*read_difference(wave), scale)
    figures["density_a2_hz"] = total
    return figures, groups, densities, noise_seconds + seconds


def command(block=None):
    """The pnoise bench's command: signoff's header and netlist in, pn_1mhz_dbc out."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff's environment lacks {error}", file=sys.stderr)
        return 1
    try:
        figures, groups, _, seconds = run(folder, header, netlist, vdd, block=block)
    except (NoiseError, ngspice.CharacteriseError, startup.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "pnoise.md"), "w") as handle:
        handle.write(report(figures, groups, seconds))
    print(f"pn_1mhz_dbc = {figures['pn_1mhz_dbc']:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.osc.pnoise")
    blocks.add_argument(parser)
    args = parser.parse_args(argv)
    try:
        block = blocks.load(args.block)
    except blocks.BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return command(block)


def report(figures, groups, seconds):
    lines = ["| Figure | Value |", "|---|---|",
             f"| frequency | {figures['f_hz'] / 1e9:.5f} GHz |",
             f"| swing, peak differential | {figures['swing_v'] * 1e3:.1f} mV |",
             f"| cycles after settling | {figures['cycles']} |",
             f"| diffusion constant c | {figures['c_s']:.4e} s |",
             f"| phase noise at 1 MHz | {figures['pn_1mhz_dbc']:.2f} dBc/Hz |",
             f"| tank noise current | {figures['density_a2_hz']:.4e} A2/Hz |",
             f"| CPU | {seconds:.0f} s |", "", "| Devices | Noise current across the tank (A2/Hz) |", "|---|---|"]
    lines += [f"| {name} | {density:.4e} |" for name, density in sorted(groups.items())]
    return "\n".join(lines) + "\n"




# every corner on our own extraction

def header_text(corner, block=None):
    """The models of one corner and the block's own model files, as signoff's header gives them."""
    block = block or blocks.current()
    includes = [f".include {os.path.abspath(path)}" for path in block.include_paths()]
    return "\n".join([f"* {corner['name']}", ngspice.models(corner), *includes, ""])


def corner_runs(out, tasks, jobs=2, limits=None, block=None):
    """{(corner, scale): run()} for each (corner, scale) task, each in its own folder under out."""
    block = block or blocks.current()
    found = ngspice.corners(limits or block.limits)

    def one(task):
        name, scale = task
        folder = os.path.join(out, f"{name}_x{scale:g}")
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(header_text(found[name], block))
        return task, run(folder, header, block.netlist_path(), found[name]["vdd"], scale, block=block)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, tasks)), found


if __name__ == "__main__":
    sys.exit(main())
