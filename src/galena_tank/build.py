"""Command line for make: layouts and schematic netlists from the design YAML."""
import argparse
import importlib
import os
import sys
import tempfile

from .design import SECTIONS, DesignError, RingDesign, load
from .primitives.pair import PairError
from .primitives.tail_mirror import MirrorError
from .tech.export import Writer
from .tech.templates import TemplateError
from .lcvco.block import BlockError
from .ringvco import cells as ring_cells

# cell name, module with layout(design) and its schematic writer
CELLS = {
    "spiral": "galena_tank.primitives.spiral",
    "spiral_strapped": "galena_tank.primitives.spiral",
    "ring_sub": "galena_tank.primitives.pair",
    "ring_nwell": "galena_tank.primitives.pair",
    "pair_n": "galena_tank.primitives.pair",
    "pair_p": "galena_tank.primitives.pair",
    "cap_bank": "galena_tank.primitives.cap_bank",
    "varactor": "galena_tank.primitives.varactor",
    "tail_mirror": "galena_tank.primitives.tail_mirror",
    "load": "galena_tank.primitives.load",
    "bias": "galena_tank.primitives.bias",
    "lcvco_core": "galena_tank.lcvco.block",
    "lcvco": "galena_tank.lcvco.block",
    "ring_stage": "galena_tank.ringvco.block",
    "ringvco": "galena_tank.ringvco.block",
}

# the cells of a ringvco design, which has no spiral, bank or lcvco core, by the names the build writes
RING_CELLS = ring_cells.CELLS

# generated cells that only a ringvco design draws
RING_ONLY = ("ring_stage", ring_cells.TOP)

# cells drawn from a section of the same name that a design may leave out
OPTIONAL_CELLS = ("load", "bias")


def _layout(design, cell, ring=False):
    """The cell and its subcells in one layout. A ringvco design draws its cells by their generators' names."""
    generated = ring_cells.generated(cell) if ring else cell
    module = importlib.import_module(CELLS[generated])
    designs = module.layout(design, generated)
    writer = Writer(ring_cells.name if ring else None)
    for item in designs:
        writer.add_design(item)
    return writer


# what the generators raise for parameters they cannot draw
GENERATOR_ERRORS = (DesignError, PairError, MirrorError, TemplateError, BlockError)


def _generator_message(error, cell):
    """The generator's message, led by the design section it names or else by the cell."""
    message = " ".join(str(error).split())
    if message.split(":")[0].split(".")[0] not in SECTIONS:
        message = f"{cell}: {message}"
    return message


def _write_text(path, text):
    directory = os.path.dirname(os.path.abspath(path))
    os.makedirs(directory, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=directory)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.build")
    parser.add_argument("view", choices=["gds", "netlist"])
    parser.add_argument("--design", default="design/lcvco.yaml")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_intermixed_args(argv)

    try:
        design = load(args.design)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    ring = isinstance(design, RingDesign)
    if ring:
        default = list(RING_CELLS)
    else:
        default = [cell for cell in CELLS if cell not in RING_ONLY
                   and (cell not in OPTIONAL_CELLS or getattr(design, cell) is not None)]
    cells = args.cells or default
    for cell in cells:
        if cell not in CELLS and cell not in RING_CELLS:
            print(f"error: unknown cell {cell}", file=sys.stderr)
            return 2
        if ring and cell not in RING_CELLS:
            if ring_cells.name(cell) in RING_CELLS:
                print(f"error: {args.design}: {cell}: a ringvco design names this cell {ring_cells.name(cell)}",
                      file=sys.stderr)
            else:
                print(f"error: {args.design}: {cell}: a ringvco design has no {cell}", file=sys.stderr)
            return 2
        if not ring and (cell in RING_ONLY or cell in RING_CELLS):
            print(f"error: {args.design}: {cell}: the design is not a ringvco design", file=sys.stderr)
            return 2
        if cell in OPTIONAL_CELLS and getattr(design, cell) is None:
            print(f"error: {args.design}: {cell}: the design has no {cell} section", file=sys.stderr)
            return 2

    # everything is generated in memory first, so a failure leaves no file behind
    outputs = {}
    for cell in cells:
        try:
            if args.view == "gds":
                outputs[cell] = _layout(design, cell, ring)
            else:
                from .netlist import schematic
                outputs[cell] = schematic(design, cell)
        except GENERATOR_ERRORS as error:
            print(f"error: {args.design}: {_generator_message(error, cell)}", file=sys.stderr)
            return 2

    for cell, output in outputs.items():
        if args.view == "gds":
            output.write(os.path.join(args.out, f"{cell}.gds"), cell)
        else:
            _write_text(os.path.join(args.out, f"{cell}.spice"), output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
