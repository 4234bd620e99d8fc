"""Characterisation of the bank, the varactor and the pairs, and the tank budget worked from them."""
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import netlist, paths
from ..design import DesignError, load
from ..osc.ngspice import CORNERS, CharacteriseError, corners, deck, models, run
from .description import BLOCK

SLOW_CORNERS = ("ss_hot", "ss_cold")
VTUNE = [round(0.1 * step, 2) for step in range(13)]

COMMON_MODE_V = 0.6
SWING_PEAK_V = 0.4
TAIL_CURRENT_A = 1.5e-3
F_TANK = 2.4e9
F_Q = 2.7e9
UNIT_Q_MIN = 30.0

# band edges, with 2% margin
F_TOP = 2.75e9
F_BOTTOM = 2.15e9
LSB_SHARE_MAX = 0.45
INDUCTANCE_H = 3.4e-9

# not probed here: the 20 fF loads a side, and the plan's estimate of spiral and wiring until extraction
LOADS_F = 10e-15
SPIRAL_AND_WIRING_F = 70e-15

# the large-signal deck runs 12 cycles
FOURIER_CYCLES = 8

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_admittances(log, tags, points):
    """Complex admittance of each probe at each frequency point, from the deck's re_ and im_ lines."""
    error = re.search(r"^\s*(?:Error|ERROR)\b.*$", log, re.MULTILINE)
    if error:
        raise CharacteriseError(f"ngspice: {error.group(0).strip()}")
    values = {}
    for match in re.finditer(r"^(re|im)_(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        text = match.group(3)
        if not re.fullmatch(NUMBER, text):
            raise CharacteriseError(f"{match.group(1)}_{match.group(2)} is not a number: {text!r}")
        values[(match.group(1), match.group(2))] = float(text)
    result = {}
    for tag in tags:
        row = []
        for point in range(points):
            name = f"{tag}_{point}"
            if ("re", name) not in values or ("im", name) not in values:
                raise CharacteriseError(f"no admittance {name} in the ngspice output")
            value = complex(values[("re", name)], values[("im", name)])
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise CharacteriseError(f"admittance {name} is not finite")
            row.append(value)
        result[tag] = row
    return result


def capacitance(admittance, frequency):
    return admittance.imag / (2 * math.pi * frequency)


def quality(admittance):
    if admittance.real <= 0:
        raise CharacteriseError(f"no loss in admittance {admittance}, so Q cannot be read")
    return admittance.imag / admittance.real


def read_currents(path, count):
    """Time and currents from wrdata with a single time column."""
    if not os.path.exists(path):
        raise CharacteriseError(f"no ngspice output {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path} cannot be read: {error}") from None
    if table.shape[1] != count + 1 or table.shape[0] < 2:
        raise CharacteriseError(f"{path}: expected time and {count} currents, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: values that are not finite")
    return table[:, 0], table[:, 1:]


def fundamental(time, signal, frequency, cycles):
    """Complex amplitude at frequency over the last whole cycles, as a cos + b sin -> a - jb."""
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - 1e-15:
        raise CharacteriseError(f"run too short for {cycles} cycles")
    window = time >= start - 1e-15
    t = time[window]
    x = signal[window]
    if len(t) < 16 * cycles:
        raise CharacteriseError(f"too few points for {cycles} cycles")
    omega = 2 * math.pi * frequency
    span = t[-1] - t[0]
    cosine = 2 / span * np.trapezoid(x * np.cos(omega * t), t)
    sine = 2 / span * np.trapezoid(x * np.sin(omega * t), t)
    return complex(cosine, -sine)


def large_signal_capacitance(current_amplitude, frequency, differential_peak):
    # drive is sin, so a capacitor's current is the cos term
    return current_amplitude.real / (2 * math.pi * frequency * differential_peak)


# judgements

def unit_q_misses(qualities, limit=UNIT_Q_MIN):
    """Bits whose on-state Q is under the limit."""
    return [bit for bit, value in sorted(qualities.items()) if value < limit]


def least(values):
    """Name and value of the least entry."""
    if not values:
        raise CharacteriseError("nothing to compare")
    name = min(values, key=lambda key: (values[key], key))
    return name, values[name]


def greatest(values):
    if not values:
        raise CharacteriseError("nothing to compare")
    name = max(values, key=lambda key: (values[key], key))
    return name, values[name]


def model_inductance(path):
    """Ls of the spiral model's series branch, in H."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read the spiral model {path}: {error.strerror}") from None
    found = re.findall(r"^L\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CharacteriseError(f"{path}: expected one inductor line in the model, found {len(found)}")
    value = float(found[0])
    if not 0 < value < 1e-6:
        raise CharacteriseError(f"{path}: inductance {value} H is not a spiral's")
    return value


def tank_capacitance(frequency, inductance=INDUCTANCE_H):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def budget(pairs, bank, varactor_small, varactor_large, inductance=INDUCTANCE_H,
           extra_fixed=LOADS_F + SPIRAL_AND_WIRING_F):
    """Both band edges and the LSB share, every figure in F.

    pairs: corner -> differential C of the pairs. bank: (corner, cap) -> dict with code0, code15,
    cell_step (bit -> the cell's C at that bit's code minus at code 0). varactor_*: corner -> list of C over VTUNE. extra_fixed holds the
    spiral, wiring and loads, which no probe here covers. Each edge takes the varactor figure, small or
    large signal, that is worse for it.
    """
    top_limit = tank_capacitance(F_TOP, inductance)
    bottom_limit = tank_capacitance(F_BOTTOM, inductance)
    top, bottom, parts = {}, {}, {}
    for corner in pairs:
        small = varactor_small[corner]
        large = varactor_large[corner]
        var_min = max(min(small), min(large))
        var_max = min(max(small), max(large))
        code0 = bank[(corner, "wcs")]["code0"]
        code15 = bank[(corner, "bcs")]["code15"]
        top[corner] = pairs[corner] + var_min + code0 + extra_fixed
        bottom[corner] = pairs[corner] + var_max + code15 + extra_fixed
        parts[corner] = {"pairs": pairs[corner], "varactor_min": var_min, "varactor_max": var_max,
                         "code0_wcs": code0, "code15_bcs": code15, "other": extra_fixed}
    top_corner, top_value = greatest(top)
    bottom_corner, bottom_value = least(bottom)
    tt_range = max(varactor_small["tt"]) - min(varactor_small["tt"])
    lsb = {corner: bank[(corner, "wcs")]["cell_step"][0] for corner in SLOW_CORNERS if corner in pairs}
    lsb_corner, lsb_value = greatest(lsb)
    share = lsb_value / tt_range if tt_range > 0 else math.inf
    return {
        "parts": parts,
        "top": {"limit": top_limit, "by_corner": top, "worst": top_corner, "value": top_value,
                "met": top_value <= top_limit},
        "bottom": {"limit": bottom_limit, "by_corner": bottom, "worst": bottom_corner, "value": bottom_value,
                   "met": bottom_value >= bottom_limit},
        "lsb": {"by_corner": lsb, "worst": lsb_corner, "value": lsb_value, "tt_range": tt_range,
                "share": share, "limit": LSB_SHARE_MAX, "met": share <= LSB_SHARE_MAX},
    }


def frequency(capacitance_value, inductance=INDUCTANCE_H):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance_value))


def overlap_min(fixed, steps, curve, inductance=INDUCTANCE_H):
    """Least overlap of neighbouring codes in frequency, as a share of the smaller range.

    fixed: C at code 0 without the varactor. steps: bit -> C added by that bit. curve: varactor C over VTUNE.
    Returns ((code, next code), share).
    """
    if not curve or not steps:
        raise CharacteriseError("no varactor curve or bank steps")
    ranges = []
    for code in range(2 ** len(steps)):
        base = fixed + sum(step for bit, step in steps.items() if code >> bit & 1)
        ranges.append((frequency(base + max(curve), inductance), frequency(base + min(curve), inductance), code))
    ranges.sort()
    shares = {}
    for (low, high, code), (next_low, next_high, next_code) in zip(ranges, ranges[1:]):
        shares[(code, next_code)] = (high - next_low) / min(high - low, next_high - next_low)
    return least(shares)


# study

def _values(corner, **paths):
    values = {"MODELS": models(corner), "VDD": corner["vdd"]}
    values.update({key.upper(): os.path.abspath(path) for key, path in paths.items()})
    return values


def _bank_study(corner, folder, netlists, bits):
    log = run(os.path.join(folder, "cell"), deck(BLOCK.bench("char_bank.sp"),
                                                 _values(corner, netlist=netlists["cap_bank"])))
    cell = parse_admittances(log, ["c0", "c15"] + [f"c{2 ** bit}" for bit in range(bits)], 2)
    log = run(os.path.join(folder, "bits"), deck(BLOCK.bench("char_bank_bit.sp"),
                                                 _values(corner, bits=netlists["bank_bits"])))
    single = parse_admittances(log, [f"b{bit}{state}" for bit in range(bits) for state in ("on", "off")], 2)
    tran_folder = os.path.join(folder, "large")
    run(tran_folder, deck(BLOCK.bench("char_bank_tran.sp"), _values(corner, netlist=netlists["cap_bank"])))
    time, currents = read_currents(os.path.join(tran_folder, "currents.txt"), 2)
    large = [large_signal_capacitance(fundamental(time, -currents[:, index], F_TANK, FOURIER_CYCLES),
                                      F_TANK, 2 * SWING_PEAK_V) for index in range(2)]
    result = {"code0": capacitance(cell["c0"][0], F_TANK), "code15": capacitance(cell["c15"][0], F_TANK),
              "code0_large": large[0], "code15_large": large[1],
              "on": {}, "off": {}, "step": {}, "q_on": {}, "cell_step": {}}
    for bit in range(bits):
        on = capacitance(single[f"b{bit}on"][0], F_TANK)
        off = capacitance(single[f"b{bit}off"][0], F_TANK)
        result["on"][bit] = on
        result["off"][bit] = off
        result["step"][bit] = on - off
        result["q_on"][bit] = quality(single[f"b{bit}on"][1])
        result["cell_step"][bit] = capacitance(cell[f"c{2 ** bit}"][0], F_TANK) - result["code0"]
    return result


def _varactor_study(corner, folder, netlists):
    values = _values(corner, netlist=netlists["varactor"])
    log = run(os.path.join(folder, "small"), deck(BLOCK.bench("char_varactor.sp"), values))
    table = parse_admittances(log, [f"v{index}" for index in range(len(VTUNE))], 1)
    small = [capacitance(table[f"v{index}"][0], F_TANK) for index in range(len(VTUNE))]
    tran_folder = os.path.join(folder, "large")
    run(tran_folder, deck(BLOCK.bench("char_varactor_tran.sp"), values))
    time, currents = read_currents(os.path.join(tran_folder, "currents.txt"), len(VTUNE))
    # wrdata holds the source currents, which flow out of the cell
    large = [large_signal_capacitance(fundamental(time, -currents[:, index], F_TANK, FOURIER_CYCLES),
                                      F_TANK, 2 * SWING_PEAK_V) for index in range(len(VTUNE))]
    return {"small": small, "large": large}


def _pairs_study(corner, folder, netlists):
    log = run(folder, deck(BLOCK.bench("char_pairs.sp"),
                           _values(corner, pair_n=netlists["pair_n"], pair_p=netlists["pair_p"])))
    return capacitance(parse_admittances(log, ["pair"], 1)["pair"][0], F_TANK)


def write_netlists(design, folder, cells_from=None):
    """Schematic netlists for the benches, or the cells' own files where cells_from is given."""
    os.makedirs(folder, exist_ok=True)
    paths = {}
    texts = {
        "cap_bank": netlist.cap_bank(design),
        "varactor": netlist.varactor(design),
        "pair_n": netlist.pair(design, "pair_n"),
        "pair_p": netlist.pair(design, "pair_p"),
        "bank_bits": "\n".join(netlist.cap_bank(design, bits=[bit], fixed=False, cell=f"bank_bit{bit}")
                               for bit in range(design.cap_bank.bits)),
    }
    for name, text in texts.items():
        paths[name] = os.path.join(folder, f"{name}.spice")
        with open(paths[name], "w") as handle:
            handle.write(text)
    for name in cells_from or {}:
        if not os.path.exists(cells_from[name]):
            raise CharacteriseError(f"no netlist {cells_from[name]}")
        paths[name] = cells_from[name]
    return paths


def study(design, limits_path, out, jobs=2, cells_from=None, inductance=INDUCTANCE_H):
    by_name = corners(limits_path)
    netlists = write_netlists(design, os.path.join(out, "netlist"), cells_from)
    bits = design.cap_bank.bits
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name in CORNERS:
            for cap in ("typ", "bcs", "wcs"):
                corner = dict(by_name[name], cap=cap)
                tasks[("bank", name, cap)] = pool.submit(
                    _bank_study, corner, os.path.join(out, "runs", f"bank_{name}_{cap}"), netlists, bits)
            tasks[("varactor", name)] = pool.submit(
                _varactor_study, by_name[name], os.path.join(out, "runs", f"varactor_{name}"), netlists)
            tasks[("pairs", name)] = pool.submit(
                _pairs_study, by_name[name], os.path.join(out, "runs", f"pairs_{name}"), netlists)
        results = {key: task.result() for key, task in tasks.items()}

    bank = {(name, cap): results[("bank", name, cap)] for name in CORNERS for cap in ("typ", "bcs", "wcs")}
    own_cap = {name: by_name[name]["cap"] for name in CORNERS}
    varactor = {name: results[("varactor", name)] for name in CORNERS}
    pairs = {name: results[("pairs", name)] for name in CORNERS}
    tank = budget(pairs, bank, {name: varactor[name]["small"] for name in CORNERS},
                  {name: varactor[name]["large"] for name in CORNERS}, inductance)
    tank["inductance"] = inductance
    tank["overlap"] = {}
    for name in CORNERS:
        curve = varactor[name]["large"]
        for cap in ("bcs", "wcs"):
            entry = bank[(name, cap)]
            fixed = pairs[name] + entry["code0"] + LOADS_F + SPIRAL_AND_WIRING_F
            codes, share = overlap_min(fixed, entry["cell_step"], curve, inductance)
            full = fixed + sum(entry["cell_step"].values())
            tank["overlap"][(name, cap)] = {"codes": codes, "share": share,
                                            "f_min": frequency(full + max(curve), inductance),
                                            "f_max": frequency(fixed + min(curve), inductance)}
    return {"bank": bank, "own_cap": own_cap, "varactor": varactor, "pairs": pairs, "budget": tank}


# reports

def _ff(value):
    return f"{value * 1e15:.1f}"


def report(results, design):
    bits = design.cap_bank.bits
    lines = ["corner,cap," + ",".join(f"b{bit}_off,b{bit}_on,b{bit}_q,b{bit}_step" for bit in range(bits))
             + ",code0,code15,code0_large,code15_large"]
    for name in CORNERS:
        for cap in ("typ", "bcs", "wcs"):
            entry = results["bank"][(name, cap)]
            row = [name, cap]
            for bit in range(bits):
                row += [_ff(entry["off"][bit]), _ff(entry["on"][bit]), f"{entry['q_on'][bit]:.1f}",
                        _ff(entry["cell_step"][bit])]
            row += [_ff(entry["code0"]), _ff(entry["code15"]), _ff(entry["code0_large"]), _ff(entry["code15_large"])]
            lines.append(",".join(row))
    bank_text = "\n".join(lines) + "\n"

    lines = ["vtune_v," + ",".join(f"{name}_small,{name}_large" for name in CORNERS)]
    for index, vtune in enumerate(VTUNE):
        row = [f"{vtune:.1f}"]
        for name in CORNERS:
            row += [_ff(results["varactor"][name]["small"][index]), _ff(results["varactor"][name]["large"][index])]
        lines.append(",".join(row))
    varactor_text = "\n".join(lines) + "\n"

    tank = results["budget"]
    inductance = tank["inductance"]
    lines = [f"L = {inductance * 1e9:.3f} nH, common mode {COMMON_MODE_V} V, pairs fed {TAIL_CURRENT_A * 1e3} mA, "
             f"loads {_ff(LOADS_F)} fF and spiral with wiring {_ff(SPIRAL_AND_WIRING_F)} fF added"]
    lines.append("corner,pairs_fF,varactor_min_fF,code0_wcs_fF,top_fF,f_top_GHz,"
                 "varactor_max_fF,code15_bcs_fF,bottom_fF,f_bottom_GHz")
    for name in CORNERS:
        top = tank["top"]["by_corner"][name]
        bottom = tank["bottom"]["by_corner"][name]
        part = tank["parts"][name]
        lines.append(f"{name},{_ff(part['pairs'])},{_ff(part['varactor_min'])},{_ff(part['code0_wcs'])},"
                     f"{_ff(top)},{frequency(top, inductance) / 1e9:.3f},{_ff(part['varactor_max'])},"
                     f"{_ff(part['code15_bcs'])},{_ff(bottom)},{frequency(bottom, inductance) / 1e9:.3f}")
    for edge, sign in (("top", "<="), ("bottom", ">=")):
        entry = tank[edge]
        lines.append(f"{edge}: worst {entry['worst']} {_ff(entry['value'])} fF {sign} {_ff(entry['limit'])} fF: "
                     f"{'met' if entry['met'] else 'MISSED'}")
    lsb = tank["lsb"]
    lines.append(f"lsb: worst {lsb['worst']} {_ff(lsb['value'])} fF, tt small-signal range {_ff(lsb['tt_range'])} fF, "
                 f"share {lsb['share']:.3f} <= {lsb['limit']}: {'met' if lsb['met'] else 'MISSED'}")
    lines.append("corner,cap,f_min_GHz,f_max_GHz,overlap_min_pct,codes")
    for name in CORNERS:
        for cap in ("bcs", "wcs"):
            entry = tank["overlap"][(name, cap)]
            lines.append(f"{name},{cap},{entry['f_min'] / 1e9:.3f},{entry['f_max'] / 1e9:.3f},"
                         f"{100 * entry['share']:.1f},{entry['codes'][0]}-{entry['codes'][1]}")
    misses = {}
    least_q = {}
    for name in CORNERS:
        entry = results["bank"][(name, results["own_cap"][name])]
        for bit in unit_q_misses(entry["q_on"]):
            misses[f"{name} bit {bit}"] = entry["q_on"][bit]
        for bit, value in entry["q_on"].items():
            least_q[f"{name} bit {bit}"] = value
    where, value = least(least_q)
    lines.append(f"unit Q at 2.7 GHz: least {value:.1f} at {where}, limit {UNIT_Q_MIN}")
    for key, value in misses.items():
        lines.append(f"unit Q under {UNIT_Q_MIN}: {key} {value:.1f} MISSED")
    budget_text = "\n".join(lines) + "\n"
    return bank_text, varactor_text, budget_text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.characterise")
    parser.add_argument("--design", default="design/lcvco.yaml")
    parser.add_argument("--limits", default="signoff/lcvco.limits.toml")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--extracted", help="folder of extracted cap_bank.spice and varactor.spice to run instead")
    parser.add_argument("--model", help="spiral model whose Ls sizes the tank (default BUILD/model/inductor2.lib)")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise")
    args.model = args.model or paths.build("model", "inductor2.lib")
    cells_from = None
    if args.extracted:
        cells_from = {cell: os.path.join(args.extracted, f"{cell}.spice") for cell in ("cap_bank", "varactor")}
    try:
        design = load(args.design)
        inductance = model_inductance(args.model)
        results = study(design, args.limits, args.out, args.jobs, cells_from, inductance)
    except (DesignError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    bank_text, varactor_text, budget_text = report(results, design)
    for name, text in (("bank.csv", bank_text), ("varactor.csv", varactor_text), ("budget.txt", budget_text)):
        with open(os.path.join(args.out, name), "w") as handle:
            handle.write(text)
    serial = {
        "bank": {f"{name}/{cap}": value for (name, cap), value in results["bank"].items()},
        "varactor": results["varactor"], "pairs": results["pairs"],
        "budget": {key: value for key, value in results["budget"].items() if key != "overlap"},
        "overlap": {f"{name}/{cap}": value for (name, cap), value in results["budget"]["overlap"].items()},
    }
    with open(os.path.join(args.out, "results.json"), "w") as handle:
        json.dump(serial, handle, indent=1)
    print(budget_text, end="")
    failed = not (results["budget"]["top"]["met"] and results["budget"]["bottom"]["met"]
                  and results["budget"]["lsb"]["met"]) or "unit Q under" in budget_text
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
