"""Datasheet of lcvco from signoff's last run, the locked limits, the pending list and our own benches."""
import argparse
import csv
import datetime
import math
import os
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

from .. import paths
from ..lcvco.description import BLOCK
from ..osc import ngspice, startup, tables
from ..osc.ngspice import CharacteriseError
from . import symbol

CELL = "lcvco"
DESIGN = "design/lcvco.yaml"
LIMITS = "signoff/lcvco.limits.toml"
PENDING = "signoff/pending"
SPIRAL_BENCH = BLOCK.bench("spiral.sp")
SPIRAL_TEMPERATURES = (27, 125)
TARGET_GHZ = 2.4

# inside the build folder, joined at call time
SPEC_FOLDER = ("signoff", "lcvco", "spec")
NETLIST = ("netlist", "lcvco.spice")
MERGED = ("merged", "lcvco.spice")
GDS = ("gds", "lcvco.gds")
TABLES = ("calibration", "tables")
SPIRAL_NETLIST = ("pex", "spiral.spice")
SPIRAL_LIBRARY = ("model", "inductor2.lib")

# the slow corner's start-up run, written by the table build
STARTUP_CORNER = "ss_hot"
TUNING_CORNERS = ("tt", "ss_hot", "ff_cold")

PORTS = {
    "VDD": ("supply", "1.2 V"),
    "VSS": ("ground", "0 V, also the substrate"),
    "EN": ("input", "high to oscillate; low stops the reference and the tail"),
    "VTUNE": ("analog input", "0 to 1.2 V, frequency rises with VTUNE"),
    "B0": ("input", "bank code, least significant bit; a set bit switches capacitance in"),
    "B1": ("input", "bank code"),
    "B2": ("input", "bank code"),
    "B3": ("input", "bank code, most significant bit"),
    "OUTP": ("analog output", "tank, positive side"),
    "OUTN": ("analog output", "tank, negative side"),
}


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or cannot be read."""


# inputs

def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    rows = table.get("spec", [])
    if not rows:
        raise DatasheetError(f"{path}: no specification rows")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a row without a name or a figure")
    return table.get("corner", []), rows


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the first row is not 'row,where,value,unit,netlist'")
    values = {}
    for number, words in enumerate(lines[1:], 2):
        if not words:
            continue
        if len(words) != 5:
            raise DatasheetError(f"{path}:{number}: expected 5 fields, got {len(words)}")
        try:
            value = float(words[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {words[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {words[2]} is not finite")
        values.setdefault(words[0], []).append((words[1], value, words[3]))
    return values


def read_table_status(path):
    """{about: status} from signoff's table.md."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip().startswith("|")]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: the table has no Row and Status columns")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row with {len(cells)} cells under {len(header)} columns: {line}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def read_pending(path=PENDING):
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    pending = {}
    for line in lines:
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def ports(path=None, cell=CELL):
    path = path or paths.build(*NETLIST)
    try:
        return symbol.ports(path, cell)
    except symbol.SymbolError as error:
        raise DatasheetError(str(error)) from None


# the run that made the figures

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    return head.stdout.strip() + (" (with uncommitted changes)" if dirty.stdout.strip() else "")


def signoff_version():
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"signoff cannot name its version: {error}") from None
    return result.stdout.strip().splitlines()[0]


def modified(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# specification rows

def pending_reason(row, pending, cell=CELL):
    bench = row["figure"].split(".")[0]
    for key in (f"{cell}:spec:{row['name']}", f"plan:bench:{bench}"):
        if key in pending:
            return key, pending[key]
    return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        parts.append(f"{row.get('statistic', 'value')}, no limit")
    return " and ".join(parts)


def worst(row, figures):
    """The value and place that come nearest to failing, with the margin to the limit in %."""
    if not figures:
        raise DatasheetError(f"row {row['name']}: no figures")
    if "max" in row and "min" not in row:
        where, value, _ = max(figures, key=lambda item: item[1])
        return value, where, (row["max"] - value) / abs(row["max"]) * 100
    if "min" in row and "max" not in row:
        where, value, _ = min(figures, key=lambda item: item[1])
        return value, where, (value - row["min"]) / abs(row["min"]) * 100
    if "min" in row and "max" in row:
        margins = [((row["max"] - value) / abs(row["max"]), (value - row["min"]) / abs(row["min"]), where, value)
                   for where, value, _ in figures]
        low = min(margins, key=lambda item: min(item[0], item[1]))
        return low[3], low[2], min(low[0], low[1]) * 100
    if len(figures) != 1:
        raise DatasheetError(f"row {row['name']} has no limit and {len(figures)} figures")
    where, value, _ = figures[0]
    return value, where, None


def spec_rows(limit_rows, values, status, pending):
    """One line per locked row; a row with no figure must stand on the pending list."""
    lines = []
    for row in limit_rows:
        about = row.get("about", row["name"])
        figures = values.get(row["name"])
        if not figures:
            found = pending_reason(row, pending)
            if not found:
                raise DatasheetError(f"no figure for row {row['name']} in values.csv, and no pending row for it")
            lines.append({"row": row, "about": about, "pending": found})
            continue
        if about not in status:
            raise DatasheetError(f"row {row['name']} ({about}) is not in signoff's table")
        value, where, margin = worst(row, figures)
        lines.append({"row": row, "about": about, "value": value, "where": where, "margin": margin,
                      "status": status[about], "count": len(figures)})
    return lines


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure_title(subject, design, run):
    """The block, its design file and what is shown, then the run that drew it."""
    return f"{CELL} ({design}): {subject}\n{run}"


def _finish(plt, figure, title, path, right=1.0):
    # a long command is wrapped, since the title is clipped at the figure's edge
    width = int(figure.get_figwidth() * 72 / (9 * 0.6))
    lines = []
    for line in title.splitlines():
        lines += textwrap.wrap(line, width, break_long_words=False, break_on_hyphens=False)
    figure.suptitle("\n".join(lines), fontsize=9)
    figure.tight_layout(rect=(0, 0, right, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return figure


def spiral_runs(out, limits=LIMITS):
    """Q and L of the extracted spiral against frequency from the spiral bench, at 27 C and 125 C."""
    from ..inductor import q_post

    corner = dict(ngspice.corners(limits)["tt"])
    with open(SPIRAL_BENCH) as handle:
        title, body = handle.read().split("\n", 1)
    library = os.path.abspath(paths.build(*SPIRAL_LIBRARY))
    netlist = os.path.abspath(paths.build(*SPIRAL_NETLIST))
    curves = {}
    for temperature in SPIRAL_TEMPERATURES:
        corner["temp"] = temperature
        folder = os.path.join(out, "runs", f"spiral_{temperature}")
        deck = "\n".join([title, ngspice.models(corner), f".include {library}", f".include {netlist}", body])
        path = os.path.join(folder, "zin.txt")
        if os.path.exists(path):
            os.remove(path)
        log = ngspice.run(folder, deck)
        ngspice.check_log(log)
        try:
            frequency, impedance = q_post.read_impedance(path)
        except q_post.BenchError as error:
            raise DatasheetError(str(error)) from None
        curves[temperature] = (frequency, impedance.imag / impedance.real, impedance.imag / (2 * math.pi * frequency))
    return curves


def spiral_plot(curves, path, design, run):
    if not curves:
        raise DatasheetError("no spiral curves to plot")
    plt = _pyplot()
    figure, (quality, inductance) = plt.subplots(1, 2, figsize=(9, 4))
    for temperature, (frequency, q, l) in curves.items():
        inside = frequency <= 6e9
        quality.plot(frequency[inside] / 1e9, q[inside], label=f"{temperature} C")
        inductance.plot(frequency[inside] / 1e9, l[inside] * 1e9, label=f"{temperature} C")
    quality.set(xlabel="Frequency (GHz)", ylabel="Q", title="Q, port 2 grounded")
    inductance.set(xlabel="Frequency (GHz)", ylabel="L (nH)", title="L, port 2 grounded")
    for axis in (quality, inductance):
        axis.axvline(TARGET_GHZ, color="grey", linewidth=0.5, label=f"{TARGET_GHZ:g} GHz")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    temperatures = " C and ".join(str(temperature) for temperature in curves)
    subject = f"extracted spiral from the spiral bench at {temperatures} C"
    return _finish(plt, figure, figure_title(subject, design, run), path)


def tuning_plot(corner_tables, temperatures, path, design, run, tables_folder):
    if not corner_tables or not all(corner_tables.values()):
        raise DatasheetError("no frequency table to plot")
    for name in corner_tables:
        if name not in temperatures:
            raise DatasheetError(f"corner {name} has no temperature")
    plt = _pyplot()
    figure, axes = plt.subplots(1, len(corner_tables), figsize=(4 * len(corner_tables) + 1.2, 4.4), sharey=True)
    for axis, (name, table) in zip(np.atleast_1d(axes), corner_tables.items()):
        for code in sorted(table):
            voltages, frequencies = table[code]
            colour = plt.cm.viridis(code / 15)
            axis.plot(voltages, np.array(frequencies) / 1e9, linewidth=0.9, color=colour, label=f"code {code}")
            axis.text(voltages[-1] + 0.02, frequencies[-1] / 1e9, str(code), fontsize=6, va="center", color=colour)
        axis.axhline(TARGET_GHZ, color="grey", linewidth=0.5, label=f"{TARGET_GHZ:g} GHz")
        axis.set(xlabel="VTUNE (V)", title=f"{name} at {temperatures[name]:g} C, codes 0 (top) to 15",
                 xlim=(0, 1.32))
        axis.grid(True, linewidth=0.3)
    first = np.atleast_1d(axes)[0]
    first.set_ylabel("Frequency (GHz)")

    # one legend for every panel, since each holds the same codes
    figure.legend(*first.get_legend_handles_labels(), loc="center right", fontsize=6, frameon=False)
    title = figure_title(f"frequency against VTUNE from the tables in {tables_folder}", design, run)
    return _finish(plt, figure, title, path, right=1 - 1.0 / figure.get_figwidth())


def startup_plot(waveform, temperature, path, design, run, corner=STARTUP_CORNER):
    try:
        data = startup.read_waveform(waveform)
    except startup.BenchError as error:
        raise DatasheetError(str(error)) from None
    time = data[:, 0]
    difference = data[:, 1] - data[:, 2]
    peaks_t, peaks_v = startup.envelope(time, difference)
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.8))
    axis.plot(time * 1e9, difference, linewidth=0.3, color="lightsteelblue", label="V(OUTP) - V(OUTN)")
    axis.plot(peaks_t * 1e9, peaks_v, color="navy", label="envelope")
    axis.plot(time * 1e9, data[:, 4], color="darkorange", linewidth=0.8, label="EN")
    axis.set(xlabel="Time (ns)", ylabel="Voltage (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    subject = f"start-up at {corner} ({temperature:g} C), code 15, VTUNE = 0"
    return _finish(plt, figure, figure_title(subject, design, run), path)


def floorplan(gds=None, cell=CELL):
    """Boxes of the block and of the cells one and two levels down, and the top cell's port labels, in um."""
    import klayout.db as db

    gds = gds or paths.build(*GDS)
    if not os.path.exists(gds):
        raise DatasheetError(f"no {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: cannot read GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"{gds}: no cell {cell}")
    boxes = []

    def walk(parent, transform, depth):
        for instance in parent.each_inst():
            child = layout.cell(instance.cell_index)
            placed = transform * instance.dcplx_trans
            boxes.append((child.name, depth, child.dbbox().transformed(placed)))
            if depth == 0:
                walk(child, placed, 1)

    walk(top, db.DCplxTrans(), 0)
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            labels.append((text.string, text.x, text.y))
    return top.dbbox(), boxes, labels


def floorplan_plot(outline, boxes, labels, path, design, run, gds=None):
    from matplotlib.patches import Patch, Rectangle

    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 8))
    axis.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(), fill=False,
                             linewidth=1.2))
    colours = {0: "tab:blue", 1: "tab:green"}
    for name, depth, box in boxes:
        axis.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=depth == 1, alpha=0.25 if depth else 1,
                                 edgecolor=colours[depth], facecolor=colours[depth], linewidth=0.8))
        if depth == 1 or name == "spiral":
            axis.text(box.center().x, box.center().y, name, ha="center", va="center", fontsize=7)
    if labels:
        axis.plot([x for _, x, _ in labels], [y for _, _, y in labels], "r.", markersize=3, label="port label")
    for name, x, y in labels:
        axis.text(x + 2, y + 2, name, fontsize=6, color="red")
    axis.set_xlim(outline.left - 10, outline.right + 10)
    axis.set_ylim(outline.bottom - 10, outline.top + 10)
    axis.set_aspect("equal")
    axis.set(xlabel="x (um)", ylabel="y (um)")

    # the boxes are patches, so the legend is given explicit keys
    keys = [Patch(fill=False, edgecolor="black", linewidth=1.2, label=f"{CELL} outline"),
            Patch(fill=False, edgecolor=colours[0], linewidth=0.8, label="cell one level down"),
            Patch(facecolor=colours[1], edgecolor=colours[1], alpha=0.25, label="cell two levels down")]
    lines, names = axis.get_legend_handles_labels()
    axis.legend(keys + lines, [key.get_label() for key in keys] + names, fontsize=7, loc="upper center",
                bbox_to_anchor=(0.5, -0.08), ncol=4, frameon=False)
    subject = f"floorplan of {gds or paths.build(*GDS)}, {outline.width():.2f} um by {outline.height():.2f} um"
    return _finish(plt, figure, figure_title(subject, design, run), path)


# the document

def _number(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.0f}"


def spec_table(lines):
    text = ["| Row | Description | Limit | Worst | Unit | Where | Margin | Status |", "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        row = line["row"]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        unit = row.get("unit", "")
        if "pending" in line:
            key, reason = line["pending"]
            text.append(f"| {name} | {line['about']} | {limit_text(row)} | pending | {unit} | | | "
                        f"pending ({key}): {reason} |")
            continue
        margin = "" if line["margin"] is None else f"{line['margin']:+.1f}%"
        # a share of a level in dB means nothing, so the margin is the distance in dB
        if line["margin"] is not None and unit.lower().startswith("db"):
            limit = row["max"] if "max" in row else row["min"]
            margin = f"{abs(limit - line['value']) * (1 if line['margin'] >= 0 else -1):+.1f} dB"
        text.append(f"| {name} | {line['about']} | {limit_text(row)} | {_number(line['value'])} | {unit} | "
                    f"{line['where']} | {margin} | {line['status']} |")
    return "\n".join(text)


def document(context):
    corners = context["corners"]
    lines = [
        "# lcvco, a trimmable 2.4 GHz LC VCO on IHP SG13G2", "",
        "lcvco is a complementary cross-coupled LC oscillator. A spiral inductor that we draw and model ourselves "
        "resonates with a 4-bit binary-weighted bank of MIM capacitors and a pair of NMOS varactors. The bank code "
        "sets the band (a set bit switches capacitance in, so a higher code gives a lower frequency) and VTUNE tunes "
        "within it. An NMOS tail mirrored from an rppd reference sets the core current, so the block needs no bias pin.",
        "",
        f"Written by `{context['command']}` for `{context['design']}` on {context['date']}, on commit "
        f"{context['commit']} with {context['signoff']}. The specification's figures come from signoff's last run, "
        f"whose `{context['values']}` was written {context['values_date']}.", "",
        "## Ports", "", "| Port | Direction | Description |", "|---|---|---|",
    ]
    for port in context["ports"]:
        direction, description = PORTS[port]
        lines.append(f"| {port} | {direction} | {description} |")
    lines += ["", "## Operating conditions", "",
              "The block is specified at every corner below, each at one supply. Mismatch rows run 30 samples with "
              "fixed seeds.", "",
              "| Corner | MOS | Supply (V) | Temperature (C) | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    lines += ["", "## Specification", "",
              "Every row is judged on the extraction at every corner it names. The worst figure is the one nearest "
              "its limit, and the margin is its distance from the limit as a share of the limit (in dB for a "
              "level in dB). A stretch row gates nothing.", "",
              spec_table(context["rows"]), "",
              "## Figures", "",
              f"![Spiral Q and L]({context['images']['spiral']})", "",
              f"Q and L of the extracted spiral (`{paths.build(*SPIRAL_NETLIST)}`) from the spiral bench at 27 C and "
              f"125 C ({context['run']}, {context['date']}).", "",
              f"![Frequency against VTUNE]({context['images']['tuning']})", "",
              f"Frequency against VTUNE for every code at {', '.join(TUNING_CORNERS)}, from the frequency tables "
              f"(`python -m galena_tank.osc.tables` into `{paths.build(*TABLES)}`, {context['run']}, "
              f"{context['tables_date']}).", "",
              f"![Start-up]({context['images']['startup']})", "",
              f"The start-up bench at {STARTUP_CORNER}, the slowest start, on `{paths.build(*MERGED)}` "
              f"(the same table build, {context['run']}, {context['tables_date']}).", "",
              f"![Floorplan]({context['images']['floorplan']})", "",
              f"The floorplan drawn from `{paths.build(*GDS)}`: the spiral above, the core below with its cells "
              f"(shaded), and the top cell's port labels in red ({context['run']}, {context['date']}).", "",
              "## Open items", "",
              "These stand on the project's pending list, so the block is not released while any is open.", "",
              "| Item | Reason |", "|---|---|"]
    lines += [f"| {key} | {reason} |" for key, reason in context["pending"].items()]
    return "\n".join(lines) + "\n"


def build(out, spec_folder=None, limits=LIMITS, pending_path=PENDING, command="python -m galena_tank.views.datasheet",
          runs=True, design=DESIGN):
    spec_folder = spec_folder or paths.build(*SPEC_FOLDER)
    corners, limit_rows = read_limits(limits)
    values_path = os.path.join(spec_folder, "values.csv")
    values = read_values(values_path)
    status = read_table_status(os.path.join(spec_folder, "table.md"))
    pending = read_pending(pending_path)
    rows = spec_rows(limit_rows, values, status, pending)
    context = {
        "corners": corners, "rows": rows, "ports": ports(), "values": values_path,
        "values_date": modified(values_path), "signoff": signoff_version(), "commit": commit(),
        "command": command, "design": design,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "pending": pending, "images": {},
        "run": "",
    }
    context["run"] = f"commit {context['commit']}, {context['signoff']}"
    for port in context["ports"]:
        if port not in PORTS:
            raise DatasheetError(f"port {port} has no description")
    os.makedirs(out, exist_ok=True)
    if runs:
        temperatures = {corner["name"]: corner["temp"] for corner in corners}
        for name in (*TUNING_CORNERS, STARTUP_CORNER):
            if name not in temperatures:
                raise DatasheetError(f"{limits}: no corner {name}")
        folder = paths.build(*TABLES)
        corner_tables = {name: tables.read_table(tables.table_path(folder, name)) for name in TUNING_CORNERS}
        context["tables_date"] = modified(os.path.join(folder, "swing.csv"))
        waveform = os.path.join(folder, "runs", f"swing_{STARTUP_CORNER}", "startup.txt")
        if not os.path.exists(waveform):
            raise DatasheetError(f"no {waveform}; make tables writes it")
        images = {"spiral": "spiral.png", "tuning": "tuning.png", "startup": "startup.png", "floorplan": "floorplan.png"}
        run = f"{command}, commit {context['commit']}"
        spiral_plot(spiral_runs(out, limits), os.path.join(out, images["spiral"]), design, run)
        tuning_plot(corner_tables, temperatures, os.path.join(out, images["tuning"]), design, run, folder)
        startup_plot(waveform, temperatures[STARTUP_CORNER], os.path.join(out, images["startup"]), design, run)
        floorplan_plot(*floorplan(), os.path.join(out, images["floorplan"]), design, run)
        context["images"] = images
        text = document(context)
    else:
        text = spec_table(rows)
    return text, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.views.datasheet")
    parser.add_argument("--out", help="output folder (default doc in the build folder)")
    parser.add_argument("--spec", help="signoff's spec folder of the last run (default signoff/lcvco/spec in the "
                                       "build folder)")
    parser.add_argument("--design", default=DESIGN, help="design file the build folder was made from, named in the "
                                                         "figures and the text")
    paths.add_argument(parser)
    args = parser.parse_args(argv)
    paths.use(args.build)
    out = args.out or paths.build("doc")
    command = ("python -m galena_tank.views.datasheet " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        text, _ = build(out, args.spec, command=command, design=args.design)
    except (DatasheetError, tables.TableError, CharacteriseError, startup.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = os.path.join(out, "datasheet.md")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"{path} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
