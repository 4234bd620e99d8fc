"""First probe of the ring: devices only, then with varactors and slices, at the band's ends.

Run from the project's root with PDK=ihp-sg13g2:

    .venv/bin/python tests/cases/ring/probe.py OUT [JOBS]

Each ring is written here from the sizes below, apart from the design file and the netlister, and run
from a 200 uA, 90 ps kick for 14 ns at a 2 ps step. The rings with wiring carry the capacitance that signoff's
extraction of the first layout found on each stage output. The frequency comes from five cycles after 6 ns and
the swing and current from the last 4 ns. It prints the probe table of the ringvco notes and judges nothing.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CORNERS = {
    "tt": ("tt", 27, "typ", "typ"), "ss_hot": ("ss", 125, "wcs", "wcs"), "ss_cold": ("ss", -40, "wcs", "wcs"),
    "ff_hot": ("ff", 125, "bcs", "bcs"), "ff_cold": ("ff", -40, "bcs", "bcs"),
}

# sizes in um of the first probe; a tail unit is two fingers of 2 um at L = 0.5 um, about 22 uA at tt
FIRST = {
    "reference": (1.0, 15.0), "unit": 4.0, "unit_fingers": 2, "tail_length": 0.5,
    "fixed_units": 12, "diode_units": 2, "input": (10.0, 2), "cross": (4.0, 2),
    "varactor": (2.0, 0.5, 2), "load_width": 0.5, "fixed_length": 4.0, "slice_length": 40.0, "switch": 0.5,
}

# the sizes of design/ringvco.yaml, after signoff's extraction of the first layout
FINAL = dict(FIRST, reference=(1.0, 9.6), varactor=(6.0, 0.5, 6), fixed_length=5.1, slice_length=41.6)

# wiring that the first layout's extraction put on each stage output: to ground and from OUTP to OUTN
WIRING = ("30f", "10f")


# devices only: 800 ohm loads and a fixed tail, the first probe of the plan
DEVICES_ONLY = {"load_length": 1.5, "load_width": 0.5, "tail_units": 24}


def um(value):
    return f"{value:.4f}u"


def mos(name, drain, gate, source, kind, width, length, fingers):
    bulk = "0" if kind == "n" else "vdd"
    return f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos w={um(width)} l={um(length)} ng={fingers}"


def rppd(name, one, two, width, length):
    return f"X{name} {one} {two} 0 rppd w={um(width)} l={um(length)} b=0"


def stage(k, inputs, outputs, full, code, size):
    (inp, inn), (outp, outn) = inputs, outputs
    unit, fingers, length = size["unit"], size["unit_fingers"], size["tail_length"]
    lines = [
        mos(f"A{k}", outp, inn, f"t{k}", "n", size["input"][0], 0.13, size["input"][1]),
        mos(f"B{k}", outn, inp, f"t{k}", "n", size["input"][0], 0.13, size["input"][1]),
        mos(f"C{k}", outp, outn, "vdd", "p", size["cross"][0], 0.13, size["cross"][1]),
        mos(f"D{k}", outn, outp, "vdd", "p", size["cross"][0], 0.13, size["cross"][1]),
    ]
    if not full:
        only = DEVICES_ONLY
        units = only["tail_units"]
        lines += [rppd(f"RP{k}", "vdd", outp, only["load_width"], only["load_length"]),
                  rppd(f"RN{k}", "vdd", outn, only["load_width"], only["load_length"]),
                  mos(f"T{k}", f"t{k}", "bias", "0", "n", unit * units, length, fingers * units)]
        return lines
    width, length_v, fingers_v = size["varactor"]
    lines += [mos(f"VP{k}", "vtune", outp, "vtune", "n", width, length_v, fingers_v),
              mos(f"VN{k}", "vtune", outn, "vtune", "n", width, length_v, fingers_v)]
    fixed, diodes = size["fixed_units"], size["diode_units"]
    lines += [mos(f"T{k}", f"t{k}", "bias", "0", "n", unit * fixed, length, fingers * fixed),
              mos(f"R{k}", "bias", "bias", "0", "n", unit * diodes, length, fingers * diodes)]
    for side, out in (("P", outp), ("N", outn)):
        lines.append(rppd(f"RF{side}{k}", "vdd", out, size["load_width"], size["fixed_length"]))
        for bit in range(4):
            weight = 2 ** bit
            lines += [mos(f"S{side}{k}_{bit}", f"x{side}{k}_{bit}", f"b{bit}", "vdd", "p", size["switch"] * weight,
                          0.13, weight),
                      rppd(f"R{side}{k}_{bit}", f"x{side}{k}_{bit}", out, size["load_width"],
                           size["slice_length"] / weight)]
    for bit in range(4):
        weight = 2 ** bit
        lines.append(mos(f"S{k}_{bit}", f"t{k}", f"g{bit}", "0", "n", unit * weight, length, fingers * weight))
    return lines


def deck(stages, full, corner, code, vtune, size=FIRST, wiring=None):
    process, temp, res, cap = CORNERS[corner]
    lines = ["ring probe", f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/models/cornerCAP.lib cap_{cap}", f".lib {MODELS}/models/cornerRES.lib res_{res}",
             f".temp {temp}", "VDD vdd 0 1.2", f"VTUNE vtune 0 {vtune}"]
    resistor_width, resistor_length = size["reference"]
    lines.append(rppd("REF", "vdd", "bias", resistor_width, resistor_length))
    if not full:
        # the devices-only ring has one diode of 10 units for its reference
        lines.append(mos("DIODE", "bias", "bias", "0", "n", size["unit"] * 10, size["tail_length"],
                         size["unit_fingers"] * 10))
    for bit in range(4):
        level = 1.2 if (code >> bit) & 1 else 0.0
        lines += [f"VB{bit} b{bit} 0 {level}", f"VNB{bit} nb{bit} 0 {1.2 - level}",
                  mos(f"G{bit}", f"g{bit}", f"nb{bit}", "bias", "n", 1.0, 0.13, 1),
                  mos(f"Q{bit}", f"g{bit}", f"b{bit}", "0", "n", 1.0, 0.13, 1)]
    nodes = [(f"p{k}", f"n{k}") for k in range(stages)]
    for k in range(stages):
        # the last stage's outputs come back crossed
        inputs = nodes[k - 1] if k else (nodes[-1][1], nodes[-1][0])
        lines += stage(k, inputs, nodes[k], full, code, size)
        if wiring:
            lines += [f"CWP{k} {nodes[k][0]} 0 {wiring[0]}", f"CWN{k} {nodes[k][1]} 0 {wiring[0]}",
                      f"CPN{k} {nodes[k][0]} {nodes[k][1]} {wiring[1]}"]
    last = nodes[-1]
    lines += [f"CLP {last[0]} 0 20f", f"CLN {last[1]} 0 20f", "IKICK p0 n0 pulse(0 200u 50p 10p 10p 80p 1)",
              ".control", "set num_threads=1", "tran 2p 14n 0 2p", "let d = v(p0) - v(n0)",
              "meas tran t1 when d=0 rise=2 td=6n", "meas tran t2 when d=0 rise=7 td=6n",
              "let f = 5 / (t2 - t1)", "print f", "meas tran swing max d from=10n to=14n",
              "meas tran ivdd avg i(vdd) from=10n to=14n", ".endc", ".end"]
    return "\n".join(lines)


def run(out, case):
    name, stages, full, corner, code, vtune, size, wiring = case
    folder = os.path.join(out, f"{name}_{corner}_{code}_{vtune}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(MODELS, ".spiceinit"), folder)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck(stages, full, corner, code, vtune, size, wiring))
    env = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True).stdout

    def value(key):
        found = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        return float(found.group(1)) if found else float("nan")

    return value("f") / 1e9, value("swing") * 1e3, -value("ivdd") * 1e3


def main(out, jobs=8):
    cases = []
    for corner in ("tt", "ss_hot"):
        cases.append(("devices only", 4, False, corner, 0, 0.0, FIRST, None))
    rings = [("first, 4 stages", 4, FIRST, None), ("first, 3 stages", 3, FIRST, None),
             ("first, 4 stages, wiring", 4, FIRST, WIRING), ("final, 3 stages, wiring", 3, FINAL, WIRING)]
    for name, stages, size, wiring in rings:
        for corner in CORNERS:
            cases += [(name, stages, True, corner, 0, 1.2, size, wiring),
                      (name, stages, True, corner, 15, 0.0, size, wiring)]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: run(out, case), cases))
    print("| Ring | Corner | Code, VTUNE (V) | Frequency (GHz) | Swing (mV) | Supply current (mA) |")
    print("|---|---|---|---|---|---|")
    for (name, _, full, corner, code, vtune, _, _), (frequency, swing, current) in zip(cases, results):
        point = f"{code}, {vtune:g}" if full else "no slices, no varactor"
        print(f"| {name} | {corner} | {point} | {frequency:.3f} | {swing:.0f} | {current:.2f} |")


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 8)
