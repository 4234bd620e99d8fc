"""Abstract LEF of a block, read from its flattened GDS."""
import argparse
import itertools
import os
import re
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb

from ..tech import gds
from ..tech.layers import LAYERS, METALS
from . import symbol
from ..tech.rules import RULES

# DIRECTION and USE of each block port, by name
KINDS = [
    (r"VDD", "INOUT", "POWER"),
    (r"VSS", "INOUT", "GROUND"),
    (r"EN|B\d+", "INPUT", "SIGNAL"),
    (r"VTUNE", "INPUT", "ANALOG"),
    (r"OUT[PN]", "OUTPUT", "ANALOG"),
]

# least width and space of each metal, by rule name
TRACKS = {
    "Metal1": ("M1.a", "M1.b"),
    "Metal2": ("Mn.a", "Mn.b"),
    "Metal3": ("Mn.a", "Mn.b"),
    "Metal4": ("Mn.a", "Mn.b"),
    "Metal5": ("Mn.a", "Mn.b"),
    "TopMetal1": ("TM1.a", "TM1.b"),
    "TopMetal2": ("TM2.a", "TM2.b"),
}

# a block keeps to no row, so it may be placed in any of the eight orientations
SYMMETRY = "X Y R90"


class LefError(ValueError):
    """The abstract cannot be written from the layout."""


def kind(port):
    for pattern, direction, use in KINDS:
        if re.fullmatch(pattern, port):
            return direction, use
    raise LefError(f"no DIRECTION or USE is known for the port {port}")


def schematic_ports(path, cell):
    """The ports of `.subckt CELL`, in order, read as the symbol reads them."""
    if not Path(path).is_file():
        raise LefError(f"no schematic netlist {path}; run make netlist")
    try:
        return symbol.ports(str(path), cell)
    except symbol.SymbolError as error:
        raise LefError(str(error)) from None


def read_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no GDS {path}; run make gds")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from None
    if not layout.has_cell(cell):
        raise LefError(f"{path} has no cell {cell}")
    return layout, layout.cell(cell)


def labels(layout, cell):
    """Each text of the top cell on a metal's drawing, pin or label layer, as (string, metal, point)."""
    metal_of = {LAYERS[metal][0]: metal for metal in METALS}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = metal_of.get(info.layer)
        if metal is None or info.datatype not in (0, 2, 25):
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, metal, kdb.Point(shape.text.x, shape.text.y)))
    return found


def outline(layout, cell, written):
    """The block's box: prBoundary where it is drawn, else everything in the cell."""
    boundary = gds.region(layout, cell, "prBoundary")
    if boundary.is_empty():
        return cell.bbox()
    box = boundary.bbox()
    outside = written - kdb.Region(box)
    if not outside.is_empty():
        raise LefError(f"prBoundary {box.to_dtype(layout.dbu)} um of {cell.name} leaves out metal "
                       f"or the inductor marker at {outside.bbox().to_dtype(layout.dbu)} um")
    return box


def under(region, point):
    """The polygons of a merged region that hold the point, on their edge included."""
    return kdb.Region([polygon for polygon in region.each() if polygon.inside(point)])


def pin_shapes(metals, keepout, ports, found, dbu):
    """Each port's metal under its labels, outside the inductor's marker, by layer.

    The coil inside the IND marker is the inductor itself, so a connection anywhere along it would
    tap the winding. We cut the pin at the marker, and the coil goes under the obstruction.
    """
    wiring = {metal: (region - keepout).merged() for metal, region in metals.items()}
    pins = {}
    for port in ports:
        spots = [(metal, point) for text, metal, point in found if text == port]
        if not spots:
            raise LefError(f"the port {port} has no label on metal in the top cell")
        shapes = {}
        for metal, point in spots:
            held = under(wiring[metal], point)
            if held.is_empty():
                where = f"({microns(point.x, dbu)}, {microns(point.y, dbu)}) um"
                if not under(metals[metal], point).is_empty():
                    raise LefError(f"the label {port} at {where} lies on the spiral inside its IND marker, not on a lead")
                raise LefError(f"the label {port} at {where} is on no {metal}")
            shapes[metal] = shapes.get(metal, kdb.Region()) + held
        pins[port] = {metal: region.merged() for metal, region in shapes.items()}

    # two ports on one piece of metal are shorted
    for first, second in itertools.combinations(ports, 2):
        for metal, region in pins[first].items():
            shared = region & pins[second].get(metal, kdb.Region())
            if not shared.is_empty():
                raise LefError(f"the ports {first} and {second} share {metal} at {shared.bbox().to_dtype(dbu)} um")
    return pins


def obstructions(metals, keepout, pins):
    """Every other metal and the inductor's marker on every layer, less the pins.

    The whole marker is obstructed because a wire routed through the coil would couple into the tank.
    Gaps narrower than one wire with a space either side are closed, since nothing can be routed
    through them, and that keeps the abstract of lcvco under 2,000 rectangles.
    """
    found = {}
    for metal in METALS:
        width, space = (RULES[rule][0] for rule in TRACKS[metal])
        reach = (width + 2 * space - 1) // 2
        closed = (metals[metal] + keepout).merged().sized(reach).sized(-reach)
        for port_shapes in pins.values():
            closed -= port_shapes.get(metal, kdb.Region())
        found[metal] = closed.merged()
    return found


def rectangles(region):
    """Pieces of a region as boxes, or polygons where an edge is not Manhattan."""
    return sorted(region.decompose_convex_to_region(kdb.Polygon.PO_horizontal).each(),
                  key=lambda piece: (piece.bbox().bottom, piece.bbox().left))


def microns(value, dbu):
    return format((Decimal(value) * Decimal(repr(dbu))).normalize(), "f")


def geometry(region, dbu, indent):
    lines = []
    for piece in rectangles(region):
        if piece.is_box():
            box = piece.bbox()
            points = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(microns(value, dbu) for value in points)} ;")
        else:
            points = [coordinate for point in piece.each_point_hull() for coordinate in (point.x, point.y)]
            lines.append(f"{indent}POLYGON {' '.join(microns(value, dbu) for value in points)} ;")
    return lines


def abstract(gds_path, cell_name, netlist):
    """The LEF text of the cell, after checking that every piece of metal is under a pin or an obstruction."""
    layout, cell = read_cell(gds_path, cell_name)
    ports = schematic_ports(netlist, cell_name)
    kinds = {port: kind(port) for port in ports}
    dbu = layout.dbu

    metals = {metal: gds.region(layout, cell, metal).merged() for metal in METALS}
    keepout = gds.region(layout, cell, "IND").merged()
    box = outline(layout, cell, keepout + sum(metals.values(), kdb.Region()))
    pins = pin_shapes(metals, keepout, ports, labels(layout, cell), dbu)
    blocked = obstructions(metals, keepout, pins)

    # every piece of metal is covered
    for metal in METALS:
        cover = blocked[metal].dup()
        for port_shapes in pins.values():
            cover += port_shapes.get(metal, kdb.Region())
        bare = metals[metal] - cover
        if not bare.is_empty():
            raise LefError(f"{metal} at {bare.bbox().to_dtype(dbu)} um is under no PIN or OBS")

    width, height = microns(box.width(), dbu), microns(box.height(), dbu)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {microns(-box.left, dbu)} {microns(-box.bottom, dbu)} ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {width} BY {height} ;",
        f"  SYMMETRY {SYMMETRY} ;",
    ]
    for port in ports:
        direction, use = kinds[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            if metal in pins[port]:
                lines.append(f"      LAYER {metal} ;")
                lines += geometry(pins[port][metal], dbu, "        ")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        if not blocked[metal].is_empty():
            lines.append(f"    LAYER {metal} ;")
            lines += geometry(blocked[metal], dbu, "      ")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.views.lef")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="schematic holding the port order (default build/netlist/CELL.spice)")
    parser.add_argument("--out", required=True, help="output LEF")
    args = parser.parse_args(argv)

    netlist = args.netlist or f"build/netlist/{args.cell}.spice"
    try:
        text = abstract(args.gds, args.cell, netlist)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # written whole or not at all
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(text)
    os.replace(partial, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
