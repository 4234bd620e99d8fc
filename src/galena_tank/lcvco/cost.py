"""CPU cost of a simulated nanosecond on the schematic, signoff's extraction and our merged extraction."""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from .. import merged, paths
from ..inductor.extract import ExtractionError
from ..osc import ngspice
from ..osc.ngspice import CharacteriseError
from .tail import check_log, ngspice_version, read_table

CELLS = ("cap_bank", "pair_n", "pair_p")
KINDS = ("schematic", "signoff", "merged")
CODES = (15, 0)

L_TANK_H = 3.246e-9
R_TANK_OHM = 800.0
# with the pairs' own capacitance the tank rings near 2.4 GHz
C_TANK_F = 0.85e-12
TAIL_A = 1.5e-3
COMMON_MODE_V = 0.6
KICK_V = 60e-6
KICK_S = 50e-12
MAX_STEP_S = 10e-12
PAIRS_STOP_S = 20e-9
BANK_STOP_S = 10e-9

# the bank's active part is a limited negative conductance of 40 mS, which holds about 0.4 V peak a side
NEGATIVE_A = 0.8e-3
NEGATIVE_V = 0.02

# The wave is taken as settled once it first reaches half its final peak, since the bank's bias network
# keeps its amplitude creeping up for nanoseconds after.
SETTLED_SHARE = 0.5
MIN_CYCLES = 10
REPEATS = 5

PAIRS_DECK = """* cross-coupled pairs in an ideal tank, started by a kick
{models}
.include {pair_n}
.include {pair_p}

VDD vdd 0 {vdd}
ITAIL tail 0 dc {tail}
XN outp outn tail 0 pair_n
XP outp outn vdd pair_p
Ltank outp outn {inductance}
Rtank outp outn {resistance}
Ctank outp outn {capacitance}
Ikick outn outp pulse(0 {kick} 0 1p 1p {kick_width} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
quit
.endc
.end
"""

BANK_DECK = """* bank at one code in an ideal tank with an ideal negative conductance, started by a kick
{models}
.include {cap_bank}

VDD vdd 0 {vdd}
VCODE code 0 {code}
XB outp outn code code code code vdd 0 cap_bank
Lp outp cm {half_inductance}
Ln cm outn {half_inductance}
VCM cm 0 {common_mode}
Rtank outp outn {resistance}
Ctank outp outn {capacitance}
Bactive outp outn I=-{negative_a}*tanh(V(outp,outn)/{negative_v})
Ikick outn outp pulse(0 {kick} 0 1p 1p {kick_width} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
quit
.endc
.end
"""

WAVE_COLUMNS = ("time", "v(outp)", "v(outn)")


# netlists

def netlist_paths(folders, cells=CELLS):
    return {(cell, kind): os.path.join(folders[kind], f"{cell}.spice") for cell in cells for kind in KINDS}


def make_extractions(config, gds, schematic, merged_folder, cells=CELLS, extracted="build/extracted", build="build"):
    """signoff's extraction into extracted and ours into merged_folder."""
    result = subprocess.run(["signoff", "extract", config, *cells, "-D", f"build={build}", "--to", extracted],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacteriseError(f"signoff extract failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    os.makedirs(merged_folder, exist_ok=True)
    for cell in cells:
        with tempfile.TemporaryDirectory(dir=merged_folder) as work:
            text = merged.extract(os.path.join(gds, f"{cell}.gds"), os.path.join(schematic, f"{cell}.spice"),
                                  cell, work)
        with open(os.path.join(merged_folder, f"{cell}.spice"), "w") as handle:
            handle.write(text)


def variants(paths, folder):
    """Netlists of the bank that show where its cost lies: ours without wiring, and each extraction's floating
    nodes tied as the other ties them."""
    with open(paths[("cap_bank", "merged")]) as handle:
        ours = handle.read()
    with open(paths[("cap_bank", "signoff")]) as handle:
        theirs = handle.read()
    tie = re.compile(r"^(Rfloat\S* \S+ 0) \S+$", re.MULTILINE)
    if not (tie.search(ours) and tie.search(theirs)):
        raise CharacteriseError("a netlist of the bank has no Rfloat line, so the ties cannot be swapped")
    texts = {
        "merged_no_wiring": "".join(line + "\n" for line in ours.splitlines() if not line.startswith(("C", "Rfloat"))),
        "merged_tie_1e15": tie.sub(r"\1 1e15", ours),
        "signoff_tie_1e9": tie.sub(r"\1 1e9", theirs),
    }
    os.makedirs(folder, exist_ok=True)
    found = {}
    for name, text in texts.items():
        found[("cap_bank", name)] = os.path.join(folder, f"cap_bank.{name}.spice")
        with open(found[("cap_bank", name)], "w") as handle:
            handle.write(text)
    return found


def counts(path, cell):
    """Transistors, other devices and capacitors in the cell's subcircuit."""
    if not os.path.exists(path):
        raise CharacteriseError(f"no netlist {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    inside = False
    found = {"transistors": 0, "devices": 0, "capacitors": 0}
    seen = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = seen = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            found["devices"] += 1
            found["transistors"] += any(word in merged.MOS_MODELS for word in words)
        elif inside and words[0][0] in "Cc":
            found["capacitors"] += 1
    if not seen:
        raise CharacteriseError(f"{path} has no subcircuit {cell}")
    return found


# benches

def _common(corner):
    return {"models": ngspice.models(corner), "vdd": corner["vdd"], "inductance": L_TANK_H,
            "resistance": R_TANK_OHM, "capacitance": C_TANK_F,
            "kick": f"{KICK_V * C_TANK_F / KICK_S:.6g}", "kick_width": f"{KICK_S:g}"}


def _analysis(stop, transient):
    if not transient:
        return "op"
    return f"tran {MAX_STEP_S:g} {stop:g} 0 {MAX_STEP_S:g}\nrusage all\nwrdata wave.txt v(outp) v(outn)"


def pairs_deck(corner, pair_n, pair_p, transient=True):
    return PAIRS_DECK.format(**_common(corner), pair_n=os.path.abspath(pair_n), pair_p=os.path.abspath(pair_p),
                             tail=TAIL_A, analysis=_analysis(PAIRS_STOP_S, transient))


def bank_deck(corner, cap_bank, code, transient=True):
    if code not in (0, 2 ** 4 - 1):
        raise CharacteriseError(f"code {code}: the bench ties every B pin together, so only 0 and 15")
    return BANK_DECK.format(**_common(corner), cap_bank=os.path.abspath(cap_bank),
                            code=corner["vdd"] if code else 0, half_inductance=L_TANK_H / 2,
                            common_mode=COMMON_MODE_V, negative_a=NEGATIVE_A, negative_v=NEGATIVE_V,
                            analysis=_analysis(BANK_STOP_S, transient))


def cases(paths):
    """(case, netlist) -> (stop, deck writer, netlists). Each pair is run beside the other's schematic, and
    both together, and the bank at both codes."""
    found = {}
    for kind in KINDS:
        found[("pair_n", kind)] = (PAIRS_STOP_S, pairs_deck, (paths[("pair_n", kind)], paths[("pair_p", "schematic")]))
        found[("pair_p", kind)] = (PAIRS_STOP_S, pairs_deck, (paths[("pair_n", "schematic")], paths[("pair_p", kind)]))
        found[("pairs", kind)] = (PAIRS_STOP_S, pairs_deck, (paths[("pair_n", kind)], paths[("pair_p", kind)]))
        for code in CODES:
            found[(f"cap_bank_{code}", kind)] = (BANK_STOP_S, bank_deck, (paths[("cap_bank", kind)], code))
    for cell, kind in paths:
        if kind not in KINDS:
            found[("cap_bank_15", kind)] = (BANK_STOP_S, bank_deck, (paths[(cell, kind)], 15))
    return found


# runs

def measured_run(folder, text):
    """Log and CPU seconds (user and system) of one ngspice run."""
    log, cpu = ngspice.run_timed(folder, text)
    check_log(log)
    return log, cpu


def oscillation(time, differential, stop):
    """Frequency from the rising zero crossings after settling, and the peak over the last fifth of the run."""
    if time[-1] < stop * (1 - 1e-6):
        raise CharacteriseError(f"the transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
    final = np.max(np.abs(differential[time >= 0.8 * time[-1]]))
    if final <= 0:
        raise CharacteriseError("no oscillation")
    settled = time[np.flatnonzero(np.abs(differential) >= SETTLED_SHARE * final)[0]]
    rising = np.flatnonzero((differential[:-1] < 0) & (differential[1:] >= 0) & (time[:-1] >= settled))
    crossings = time[rising] - differential[rising] * (time[rising + 1] - time[rising]) / (
        differential[rising + 1] - differential[rising])
    cycles = len(crossings) - 1
    if cycles < MIN_CYCLES:
        raise CharacteriseError(f"{cycles} cycles after settling at {settled * 1e9:.2f} ns, under {MIN_CYCLES}")
    return {"frequency": cycles / (crossings[-1] - crossings[0]), "peak": float(final), "settled": float(settled),
            "cycles": cycles}


def _measure(folder, name, kind, stop, transient_text, op_text, repeats):
    cpu_tran, cpu_op, version = [], [], None
    for repeat in range(repeats):
        tran_folder = os.path.join(folder, f"tran{repeat}")
        log, cpu = measured_run(tran_folder, transient_text)
        cpu_tran.append(cpu)
        version = ngspice_version(log)
        if repeat == 0:
            table = read_table(os.path.join(tran_folder, "wave.txt"), WAVE_COLUMNS)
            wave = oscillation(table["time"], table["v(outp)"] - table["v(outn)"], stop)
            fill = re.search(r"^Circuit fill-in non-zeroes = (\d+)\s*$", log, re.MULTILINE)
            if fill is None:
                raise CharacteriseError(f"{tran_folder}: no fill-in count in the ngspice log")
        _, cpu = measured_run(os.path.join(folder, f"op{repeat}"), op_text)
        cpu_op.append(cpu)
    per_ns = (min(cpu_tran) - min(cpu_op)) / (stop * 1e9)
    return {"name": name, "kind": kind, "stop_ns": stop * 1e9, "cpu_tran": cpu_tran, "cpu_op": cpu_op,
            "cpu_per_ns": per_ns, "fill_in": int(fill.group(1)), "ngspice": version, **wave}


def study(paths, limits, out, jobs=2, repeats=REPEATS):
    corner = ngspice.corners(limits)["tt"]
    counted = {key: counts(path, key[0]) for key, path in paths.items()}
    paths = {**paths, **variants(paths, os.path.join(out, "netlist"))}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        tasks = {}
        for (name, kind), (stop, writer, netlists) in cases(paths).items():
            folder = os.path.join(out, "runs", f"{name}_{kind}")
            tasks[(name, kind)] = pool.submit(_measure, folder, name, kind, stop, writer(corner, *netlists),
                                              writer(corner, *netlists, transient=False), repeats)
        results = {key: task.result() for key, task in tasks.items()}
    return results, counted


# reports

def _ratio(results, name, kind):
    return results[(name, kind)]["cpu_per_ns"] / results[(name, "schematic")]["cpu_per_ns"]


def report(results, counted, repeats):
    names = sorted({name for name, _ in results}, key=lambda name: (name.startswith("pair"), name))
    lines = ["case,netlist,cpu_s_per_ns,vs_schematic,cpu_tran_s,cpu_op_s,fill_in,f_GHz,peak_V"]
    for name in names:
        for kind in [kind for case, kind in results if case == name]:
            entry = results[(name, kind)]
            lines.append(f"{name},{kind},{entry['cpu_per_ns']:.4g},{_ratio(results, name, kind):.3g},"
                         f"{min(entry['cpu_tran']):.3f},{min(entry['cpu_op']):.3f},{entry['fill_in']},"
                         f"{entry['frequency'] / 1e9:.4f},{entry['peak']:.3f}")
    cost_text = "\n".join(lines) + "\n"
    lines = ["cell,netlist,transistors,devices,capacitors"]
    for (cell, kind), found in counted.items():
        lines.append(f"{cell},{kind},{found['transistors']},{found['devices']},{found['capacitors']}")
    counts_text = "\n".join(lines) + "\n"
    version = next(iter(results.values()))["ngspice"]
    method = (f"ngspice {version}, one thread a run, CPU (user and system) of the ngspice child, least of {repeats} "
              "repeats, transient run less an op run of the same deck")
    return method, cost_text, counts_text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.lcvco.cost")
    paths.add_argument(parser)
    parser.add_argument("--out", help="default BUILD/characterise/cost")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--repeats", type=int, default=REPEATS, help="runs of each deck, the least CPU is kept")
    parser.add_argument("--config", default="signoff/lcvco.toml")
    parser.add_argument("--limits", default="signoff/lcvco.limits.toml")
    parser.add_argument("--gds", help="default BUILD/gds")
    parser.add_argument("--schematic", help="default BUILD/netlist")
    parser.add_argument("--extracted", help="where signoff extract writes (default BUILD/extracted)")
    parser.add_argument("--merged", help="default BUILD/merged")
    args = parser.parse_args(argv)
    paths.use(args.build)
    for name, folder in (("out", ("characterise", "cost")), ("gds", ("gds",)), ("schematic", ("netlist",)),
                         ("extracted", ("extracted",)), ("merged", ("merged",))):
        if getattr(args, name) is None:
            setattr(args, name, paths.build(*folder))
    if args.repeats < 1 or args.jobs < 1:
        parser.error("--repeats and --jobs take a count of at least 1")

    folders = {"schematic": args.schematic, "signoff": args.extracted, "merged": args.merged}
    try:
        make_extractions(args.config, args.gds, args.schematic, args.merged, extracted=args.extracted,
                         build=args.build)
        results, counted = study(netlist_paths(folders), args.limits, args.out, args.jobs, args.repeats)
    except (CharacteriseError, ExtractionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    method, cost_text, counts_text = report(results, counted, args.repeats)
    os.makedirs(args.out, exist_ok=True)
    for name, text in (("cost.csv", cost_text), ("counts.csv", counts_text)):
        with open(os.path.join(args.out, name), "w") as handle:
            handle.write(text)
    with open(os.path.join(args.out, "results.json"), "w") as handle:
        json.dump({"method": method, "cost": {f"{name}/{kind}": entry for (name, kind), entry in results.items()},
                   "counts": {f"{cell}/{kind}": found for (cell, kind), found in counted.items()}}, handle, indent=1)
    print(method, cost_text, counts_text, sep="\n", end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
