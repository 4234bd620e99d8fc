"""Our own extraction of a cell that holds the spiral.

Magic cannot extract an inductor, so Magic extracts the cell with the spiral's
metal removed, and the inductor2 instance and the spiral's shunt branches are
put back between its ports.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import klayout.db as kdb

from ..tech.layers import LAYERS
from . import model, segments
from .recognise import SPIRAL_LAYERS
MAGIC_STEPS = 1000
MAGIC_SCRIPT = """gds read {gds}
load {cell}
select top cell
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o {netlist}
quit -noprompt
"""


class ExtractionError(RuntimeError):
    """The cell cannot be extracted."""


def strip_spiral(source, target, cell_name):
    layout = kdb.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"{source} has no cell {cell_name}")
    cell.flatten(True)
    marker = kdb.Region(cell.shapes(layout.layer(*LAYERS["IND"])))
    if marker.is_empty():
        raise ExtractionError(f"{cell_name} has no IND marker, so there is no spiral to put back")
    for name in SPIRAL_LAYERS:
        index = layout.layer(*LAYERS[name])
        kept = kdb.Region(cell.shapes(index)) - marker
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(target, options)


def run_magic(gds, cell, folder):
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    if shutil.which("magic") is None:
        raise ExtractionError("magic is not on the PATH")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell, netlist=f"{cell}.magic.spice"))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                            cwd=folder, capture_output=True, text=True)
    netlist = os.path.join(folder, f"{cell}.magic.spice")
    if result.returncode != 0 or not os.path.exists(netlist):
        raise ExtractionError(f"Magic failed on {cell}:\n{result.stdout[-MAGIC_STEPS:]}{result.stderr[-MAGIC_STEPS:]}")
    with open(netlist) as handle:
        return handle.read()


def magic_body(text):
    """Options and element lines of Magic's flat netlist, without its own subcircuit wrapper."""
    options, body = [], []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".option"):
            options.append(stripped)
        elif lower.startswith((".subckt", ".ends", ".end")):
            continue
        elif stripped[0] in "+CRMXDLQcrmxdlq":
            body.append(stripped)
        else:
            raise ExtractionError(f"unexpected line in Magic's netlist: {stripped}")
    return options, body


def schematic_parts(text, cell):
    """The schematic's port list and its inductor2 instances."""
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise ExtractionError(f"the schematic has no subcircuit {cell}")
    ports = header.group(1).split()
    inductors = [line.strip() for line in text.splitlines()
                 if line.strip()[:1] in "Xx" and re.search(r"\sinductor2(\s|$)", line)]
    if not inductors:
        raise ExtractionError(f"the schematic of {cell} has no inductor2")
    if len(inductors) > 1:
        raise ExtractionError(f"the schematic of {cell} has {len(inductors)} inductor2 instances, one is supported")
    return ports, inductors[0]


def extract(gds, schematic, cell, folder):
    with open(schematic) as handle:
        ports, inductor = schematic_parts(handle.read(), cell)
    terminals = inductor.split()[1:4]

    geometry = segments.read(gds, cell)
    spiral = model.build(geometry)

    stripped = os.path.join(folder, f"{cell}.stripped.gds")
    strip_spiral(gds, stripped, cell)
    options, body = magic_body(run_magic(stripped, cell, folder))

    names = {port.lower(): port for port in ports}
    body = [_rename(line, names) for line in body]

    lines = [f"* own extraction of {cell}: Magic's netlist without the spiral metal, "
             "with inductor2 and its shunt branches put back"]
    lines += options
    lines.append(f".subckt {cell} {' '.join(ports)}")
    lines += body
    lines.append(inductor)
    lines += model.shunt_elements(spiral, *terminals)
    lines += [".ends", ""]
    return "\n".join(lines)


def _rename(line, names):
    # Magic keeps label case, the schematic may not
    return " ".join(names.get(word.lower(), word) for word in line.split())


def command(argv, prog, extractor):
    """Command line shared by our extractions: the netlist is written whole or not at all."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True, help="output netlist")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    directory = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(directory, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=directory) as folder:
        try:
            text = extractor(args.gds, args.schematic, args.cell, folder)
        except (ExtractionError, segments.GeometryError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        temporary = os.path.join(folder, "out.spice")
        with open(temporary, "w") as handle:
            handle.write(text)
        os.replace(temporary, args.out)
    return 0


def main(argv=None):
    return command(argv, "python -m galena_tank.inductor.extract", extract)


if __name__ == "__main__":
    sys.exit(main())
