"""Characterisation of the tail mirror: current, leakage, enable settling and a hand check."""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import netlist, paths
from ..design import DesignError, load
from ..osc import ngspice
from ..osc.ngspice import CORNERS, KIT, CharacteriseError, check_log
from . import characterise
from .characterise import NUMBER
from .description import BLOCK

PORTS = ("TAIL", "EN", "VDD", "VSS")
TAIL_VOLTAGES = (0.2, 0.3, 0.4, 0.5, 0.6)
CHECK_TAIL_V = 0.4
LEAKAGE_TAIL_V = 0.6
SETTLE_BAND = 0.01
HAND_LIMIT = 0.10
STOP_S = 50e-9
MAX_STEP_S = 10e-12

# BIAS must stay in the band over the last fifth of the run after EN, or it is taken as never settled
QUIET_SHARE = 0.2

DC_COLUMNS = ("v-sweep", "tail_on", "supply_on", "bias_on", "tail_off", "supply_off", "resistance")
ENABLE_COLUMNS = ("time", "enable", "bias")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# ngspice output

def ngspice_version(log):
    found = re.search(r"ngspice-(\S+) done", log)
    if not found:
        raise CharacteriseError("the ngspice log does not end with its version")
    return found.group(1)


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError:
        raise CharacteriseError(f"no ngspice output {path}") from None
    if not lines:
        raise CharacteriseError(f"{path} is empty")
    if tuple(lines[0]) != tuple(columns):
        raise CharacteriseError(f"{path}: columns {' '.join(lines[0])}, expected {' '.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise CharacteriseError(f"{path}, line {number} cannot be read: {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise CharacteriseError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: values that are not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def at_voltage(sweep, values, voltage):
    found = np.flatnonzero(np.abs(sweep - voltage) < 1e-6)
    if len(found) != 1:
        raise CharacteriseError(f"the sweep holds {len(found)} points at {voltage} V")
    return float(values[found[0]])


def dc_figures(table):
    sweep = table["v-sweep"]
    return {
        "tail": {voltage: at_voltage(sweep, table["tail_on"], voltage) for voltage in TAIL_VOLTAGES},
        "supply": at_voltage(sweep, table["supply_on"], CHECK_TAIL_V),
        "bias": at_voltage(sweep, table["bias_on"], CHECK_TAIL_V),
        "tail_off": at_voltage(sweep, table["tail_off"], LEAKAGE_TAIL_V),
        "supply_off": at_voltage(sweep, table["supply_off"], LEAKAGE_TAIL_V),
        "resistance": at_voltage(sweep, table["resistance"], CHECK_TAIL_V),
    }


# judgements

def settling(time, enable, bias, vdd, band=SETTLE_BAND, quiet=QUIET_SHARE):
    """Time from EN rising through half supply until BIAS stays within band of its final value."""
    time, enable, bias = (np.asarray(values, dtype=float) for values in (time, enable, bias))
    if not (len(time) == len(enable) == len(bias)) or len(time) < 2:
        raise CharacteriseError("the waveform's time, EN and BIAS differ in length or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(enable)) and np.all(np.isfinite(bias))):
        raise CharacteriseError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise CharacteriseError("the waveform's time runs backwards")

    half = vdd / 2
    rising = np.flatnonzero((enable[:-1] < half) & (enable[1:] >= half))
    if not len(rising):
        raise CharacteriseError("EN never rises through half supply")
    index = rising[0]
    start = time[index] + (half - enable[index]) / (enable[index + 1] - enable[index]) * (time[index + 1] - time[index])

    final = bias[-1]
    if final <= 0:
        raise CharacteriseError(f"BIAS ends at {final:.4g} V, so the mirror is not on")
    limit = band * final
    deviation = np.abs(bias - final)
    outside = np.flatnonzero(deviation > limit)
    if not len(outside) or time[outside[-1]] < start:
        raise CharacteriseError("BIAS does not leave its final band after EN rises")
    last = outside[-1]
    if last == len(time) - 1:
        raise CharacteriseError("BIAS never settles within the run")
    settled = time[last] + ((deviation[last] - limit) / (deviation[last] - deviation[last + 1])
                            * (time[last + 1] - time[last]))
    if settled > time[-1] - quiet * (time[-1] - start):
        raise CharacteriseError(f"BIAS never settles within the run: it leaves the band at "
                                f"{settled * 1e9:.2f} ns of {time[-1] * 1e9:.2f} ns")
    return {"start": start, "settled": settled, "time": settled - start, "final": final}


def worst(values):
    """Corner and value of the greatest magnitude."""
    name, _ = characterise.greatest({key: abs(value) for key, value in values.items()})
    return name, values[name]


def hand_check(ratio, vdd, vgs, resistance, simulated, limit=HAND_LIMIT):
    hand = ratio * (vdd - vgs) / resistance
    difference = (hand - simulated) / simulated
    return {"ratio": ratio, "vdd": vdd, "vgs": vgs, "resistance": resistance, "hand": hand,
            "simulated": simulated, "difference": difference, "limit": limit, "met": abs(difference) <= limit}


# kit resistance

def spice_number(text):
    found = re.fullmatch(rf"({NUMBER})([fpnumk]?)", text.strip(), re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2).lower(), 1.0)


def subckt_ports(text, cell):
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"no subcircuit {cell} in the netlist")
    return [port.upper() for port in found.group(1).split() if "=" not in port]


def reference_resistor(text):
    """The w, l and b of the reference rppd as the netlist writes them."""
    found = re.search(r"^XRREF\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CharacteriseError("no rppd XRREF in the tail_mirror netlist")
    values = dict(item.split("=", 1) for item in found.group(1).split() if "=" in item)
    missing = [key for key in ("w", "l", "b") if key not in values]
    if missing:
        raise CharacteriseError(f"XRREF has no {missing[0]}")
    return values


def _section(text, start, end, what):
    found = re.search(rf"^{start}\s*$(.*?)^{end}\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"no {what} in the kit's model files")
    return found.group(1)


def _parameter(section, name, what):
    found = re.search(rf"(?:^|[\s+]){name}\s*=\s*([^\s;]+)", section, re.MULTILINE)
    if not found:
        raise CharacteriseError(f"no {name} in {what}")
    return found.group(1)


def rppd_resistance(corner_text, model_text, width, length, bends, library="res_typ"):
    """The rppd's resistance from the kit's sheet resistance, heads and geometry, in ohm.

    width and length in m. Returns the figure with the kit's numbers that make it.
    """
    library_text = _section(corner_text, rf"\.LIB\s+{library}", rf"\.ENDL\s+{library}", f"library {library}")
    sheet = spice_number(_parameter(library_text, "rsh_rppd", library))
    device = _section(model_text, r"\.subckt\s+rppd\b[^\n]*", r"\.ends\s+rppd", "subcircuit rppd")
    model = _section(model_text, r"\.model\s+res_rppd\s+r3_cmc", r"\.ends\s+rppd", "model res_rppd")

    # the body's formulas are checked as text, so that a kit change is not read with the wrong sum
    expected = {"weff": "w+", "leff": "(b+1)*l+(2/kappa*weff+ps)*b", "rz": "rzspec/w-(postsim>0)*rqrc/w"}
    for name, formula in expected.items():
        written = _parameter(device, name, "rppd").replace(" ", "")
        if not (written.startswith(formula) if name == "weff" else written == formula):
            raise CharacteriseError(f"rppd's {name} is {written}, not the {formula} the hand check works from")
    for name, value in (("rsh", "rsh_rppd"), ("rc", "rz"), ("postsim", "0")):
        source = device if name == "postsim" else model
        if _parameter(source, name, "rppd") != value:
            raise CharacteriseError(f"rppd's {name} is not {value}")

    offset = spice_number(_parameter(device, "weff", "rppd").replace(" ", "")[len("w+"):])
    kappa = spice_number(_parameter(device, "kappa", "rppd"))
    spacing = spice_number(_parameter(device, "ps", "rppd"))
    head = spice_number(_parameter(device, "rzspec", "rppd"))
    # r3_cmc takes xw in um and adds it to the weff it is given
    widening = spice_number(_parameter(model, "xw", "res_rppd")) * 1e-6

    effective_width = width + offset
    effective_length = (bends + 1) * length + (2 / kappa * effective_width + spacing) * bends
    body_width = effective_width + widening
    head_resistance = head / width
    resistance = sheet * effective_length / body_width + 2 * head_resistance
    return {"sheet": sheet, "width": width, "length": length, "bends": bends, "offset": offset,
            "widening": widening, "effective_length": effective_length, "body_width": body_width,
            "head": head, "head_resistance": head_resistance, "resistance": resistance}


def kit_resistance(text, library="res_typ"):
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", "ngspice", "models")
    texts = []
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        try:
            with open(os.path.join(root, name)) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise CharacteriseError(f"cannot read the kit's {name}: {error.strerror}") from None
    geometry = reference_resistor(text)
    return rppd_resistance(texts[0], texts[1], spice_number(geometry["w"]), spice_number(geometry["l"]),
                           round(spice_number(geometry["b"])), library)


# study

def _fresh_run(folder, bench, values, output, columns):
    path = os.path.join(folder, output)
    if os.path.exists(path):
        os.remove(path)
    log = ngspice.run(folder, ngspice.deck(BLOCK.bench(bench), values))
    check_log(log)
    return read_table(path, columns), ngspice_version(log)


def dc_run(corner, folder, values):
    values = dict(values, MODELS=ngspice.models(corner), VDD=corner["vdd"])
    table, version = _fresh_run(folder, "char_tail_dc.sp", values, "dc.txt", DC_COLUMNS)
    return dict(dc_figures(table), version=version)


def enable_run(corner, folder, values):
    values = dict(values, MODELS=ngspice.models(corner), VDD=corner["vdd"])
    waveform, _ = _fresh_run(folder, "char_tail_enable.sp", values, "enable.txt", ENABLE_COLUMNS)
    if waveform["time"][-1] < STOP_S * (1 - 1e-9):
        raise CharacteriseError(f"{folder}: the enable run stops at {waveform['time'][-1] * 1e9:.3f} ns")
    return settling(waveform["time"], waveform["enable"], waveform["bias"], corner["vdd"])


def _corner_study(corner, folder, values):
    result = dc_run(corner, os.path.join(folder, f"dc_{corner['name']}"), values)
    result["settling"] = enable_run(corner, os.path.join(folder, f"enable_{corner['name']}"), values)
    return result


def bench_values(path, schematic):
    geometry = reference_resistor(schematic)
    return {"NETLIST": path, "RES_W": geometry["w"], "RES_L": geometry["l"], "RES_B": geometry["b"],
            "STOP": f"{STOP_S:g}", "STEP": f"{MAX_STEP_S:g}"}


def mirror_netlist(design, folder, extracted=None):
    os.makedirs(folder, exist_ok=True)
    schematic = netlist.tail_mirror(design)
    if extracted:
        try:
            with open(extracted) as handle:
                text = handle.read()
        except OSError as error:
            raise CharacteriseError(f"cannot read {extracted}: {error.strerror}") from None
        path = os.path.abspath(extracted)
    else:
        text = schematic
        path = os.path.join(os.path.abspath(folder), "tail_mirror.spice")
        with open(path, "w") as handle:
            handle.write(text)
    ports = subckt_ports(text, "tail_mirror")
    if tuple(ports) != PORTS:
        raise CharacteriseError(f"tail_mirror's ports are {' '.join(ports)}, the benches need {' '.join(PORTS)}")
    return path, schematic


def study(design, limits_path, out, jobs=2, extracted=None):
    by_name = ngspice.corners(limits_path)
    path, schematic = mirror_netlist(design, os.path.join(out, "netlist"), extracted)
    values = bench_values(path, schematic)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tasks = {name: pool.submit(_corner_study, by_name[name], os.path.join(out, "runs"), values)
                 for name in CORNERS}
        results = {name: task.result() for name, task in tasks.items()}

    resistor = kit_resistance(schematic)
    typical = results["tt"]
    check = hand_check(design.tail_mirror.ratio, by_name["tt"]["vdd"], typical["bias"], resistor["resistance"],
                       typical["tail"][CHECK_TAIL_V])
    return {"corners": results, "resistor": resistor, "hand": check, "netlist": path, "extracted": bool(extracted),
            "leakage": {"tail": worst({name: results[name]["tail_off"] for name in CORNERS}),
                        "supply": worst({name: results[name]["supply_off"] for name in CORNERS})}}


# reports

def report(results, command):
    corners = results["corners"]
    version = corners["tt"]["version"]
    source = f"extracted netlist {results['netlist']}" if results["extracted"] else "schematic netlist"
    lines = [f"# tail_mirror, {source}, ngspice {version}", "", f"Made by `{command}`.", ""]

    lines += ["## Tail current (mA), VDD = 1.2 V, EN high", "",
              "| Corner | " + " | ".join(f"{voltage} V" for voltage in TAIL_VOLTAGES) + " | I(VDD) mA | V(BIAS) V |",
              "|---" * (len(TAIL_VOLTAGES) + 3) + "|"]
    for name in CORNERS:
        entry = corners[name]
        lines.append(f"| {name} | " + " | ".join(f"{entry['tail'][voltage] * 1e3:.3f}" for voltage in TAIL_VOLTAGES)
                     + f" | {entry['supply'] * 1e3:.4f} | {entry['bias']:.4f} |")

    lines += ["", f"## Leakage (nA), EN = 0, V(TAIL) = {LEAKAGE_TAIL_V} V", "",
              "| Corner | I(TAIL) | I(VDD) |", "|---|---|---|"]
    for name in CORNERS:
        entry = corners[name]
        lines.append(f"| {name} | {entry['tail_off'] * 1e9:.3f} | {entry['supply_off'] * 1e9:.3f} |")
    for what, label in (("tail", "I(TAIL)"), ("supply", "I(VDD)")):
        name, value = results["leakage"][what]
        lines.append(f"\nWorst {label}: {value * 1e9:.3f} nA at {name}.")

    lines += ["", f"## Settling of V(BIAS) to {SETTLE_BAND:.0%} after EN at half supply, V(TAIL) = {CHECK_TAIL_V} V",
              "", "| Corner | Settling (ns) | Final V(BIAS) V |", "|---|---|---|"]
    for name in CORNERS:
        entry = corners[name]["settling"]
        lines.append(f"| {name} | {entry['time'] * 1e9:.3f} | {entry['final']:.4f} |")

    resistor = results["resistor"]
    check = results["hand"]
    verdict = "met" if check["met"] else "MISSED"
    lines += ["", "## Hand check at tt", "",
              f"R = {resistor['sheet']:g} ohm/sq x {resistor['effective_length'] * 1e6:.4g} um / "
              f"({resistor['width'] * 1e6:.4g} um + {resistor['offset'] * 1e6:.4g} um + "
              f"{resistor['widening'] * 1e6:.4g} um) + 2 x {resistor['head'] * 1e6:g} ohm um / "
              f"{resistor['width'] * 1e6:.4g} um = {resistor['resistance'] - 2 * resistor['head_resistance']:.1f} ohm"
              f" + {2 * resistor['head_resistance']:.1f} ohm = {resistor['resistance']:.1f} ohm "
              f"(a lone rppd simulates at {corners['tt']['resistance']:.1f} ohm)", "",
              f"I = {check['ratio']:g} x ({check['vdd']:g} V - {check['vgs']:.4f} V) / {check['resistance']:.1f} ohm "
              f"= {check['hand'] * 1e3:.4f} mA", "",
              f"Simulated at V(TAIL) = {CHECK_TAIL_V} V: {check['simulated'] * 1e3:.4f} mA. The hand figure is "
              f"{check['difference']:+.2%} from it, limit {check['limit']:.0%}: {verdict}.", ""]
    return "\n".join(lines)


def _serial(results):
    corners = {name: {**entry, "tail": {str(voltage): value for voltage, value in entry["tail"].items()}}
               for name, entry in results["corners"].items()}
    return {**results, "corners": corners}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.tail")
    parser.add_argument("--design", default="design/lcvco.yaml")
    parser.add_argument("--limits", default="signoff/lcvco.limits.toml")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/tail")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--extracted", help="extracted tail_mirror.spice to run instead of the schematic")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.out = args.out or paths.build("characterise", "tail")
    command = "python -m galena_tank.lcvco.tail " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        design = load(args.design)
        results = study(design, args.limits, args.out, args.jobs, args.extracted)
    except (DesignError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(results, command.strip())
    with open(os.path.join(args.out, "tail.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, "results.json"), "w") as handle:
        json.dump(_serial(results), handle, indent=1)
    print(text, end="")
    return 0 if results["hand"]["met"] else 1


if __name__ == "__main__":
    sys.exit(main())
