"""Small GDS cases for the own layout checks, drawn from rectangles in um."""
import sys
from pathlib import Path

import klayout.db as kdb

from galena_tank.tech.layers import gds_layer

NARROW = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


def draw(layout, cell, shapes):
    for layer, box in shapes:
        cell.shapes(layout.layer(*gds_layer(layer))).insert(kdb.DBox(*box))


def write(path, shapes, cell="case", subcell_shapes=()):
    """Shapes are (layer, (x0, y0, x1, y1)) in um; subcell shapes go into a placed subcell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    draw(layout, top, shapes)
    if subcell_shapes:
        part = layout.create_cell(f"{cell}_part")
        draw(layout, part, subcell_shapes)
        top.insert(kdb.CellInstArray(part.cell_index(), kdb.Trans()))
    layout.write(str(path))
    return Path(path)


# latch-up

def tie(x, y, size=2.0):
    return [("Activ", (x, y, x + size, y + size)),
            ("pSD", (x - 0.03, y - 0.03, x + size + 0.03, y + size + 0.03)),
            ("Cont", (x + size / 2 - 0.08, y + size / 2 - 0.08, x + size / 2 + 0.08, y + size / 2 + 0.08))]


def latchup_straight(farthest):
    """N+ area beside a tie at (0, 0; 2, 2), its far edge the given distance from the tie's edge."""
    return tie(0, 0) + [("Activ", (3.0, 0.5, 2.0 + farthest, 1.5))]


def latchup_diagonal(farthest):
    """N+ area whose far corner lies off the tie's corner along a 3-4-5 diagonal."""
    scale = farthest / 20.0
    return tie(0, 0) + [("Activ", (4.0, 4.0, 2.0 + 12.0 * scale, 2.0 + 16.0 * scale))]


def latchup_beyond(nearest):
    """A 1 um N+ square wholly beyond the given distance from the tie."""
    return tie(0, 0) + [("Activ", (2.0 + nearest, 0.5, 3.0 + nearest, 1.5))]


def latchup_two_areas(left, right):
    """A tie with an N+ area on either side, their far edges at the given distances."""
    return tie(0, 0) + [("Activ", (-left, 0.5, -1.0, 1.5)), ("Activ", (3.0, 0.5, 2.0 + right, 1.5))]


def latchup_two_ties(left, right):
    """A 1 um N+ square between two ties, each the given distance from the square's far edge."""
    return tie(-left + 1.0 - 2.0, 0) + tie(right, 0) + [("Activ", (0.0, 0.5, 1.0, 1.5))]


def latchup_no_contact():
    return [("Activ", (0, 0, 2, 2)), ("pSD", (-0.03, -0.03, 2.03, 2.03)), ("Activ", (3.0, 0.5, 4.0, 1.5))]


def latchup_in_nwell():
    """N+ Activ inside NWell only, so an ntap and nothing for the latch-up check."""
    return tie(0, 0) + [("Activ", (30.0, 0.0, 31.0, 1.0)), ("NWell", (29.0, -1.0, 32.0, 2.0))]


# wide-line spacing

def wide_pair(layer, width, space, run):
    """A wide line and a narrow one above it, facing it over the given run."""
    narrow = NARROW[layer]
    length = run + 4.0
    return [(layer, (0.0, 0.0, length, width)),
            (layer, (2.0, width + space, 2.0 + run, width + space + narrow))]


def wide_notch(layer, width, space, run):
    """A U of one polygon, a wide arm and a narrow arm facing it over the given run."""
    narrow = NARROW[layer]
    return [(layer, (0.0, 0.0, width, run + narrow)),
            (layer, (0.0, 0.0, width + space + narrow, narrow)),
            (layer, (width + space, 0.0, width + space + narrow, run + narrow))]


def wide_two_spaces(layer, width, above, below, run=5.0):
    """A wide line with a narrow line above and one below."""
    narrow = NARROW[layer]
    return [(layer, (0.0, 0.0, run + 4.0, width)),
            (layer, (2.0, width + above, 2.0 + run, width + above + narrow)),
            (layer, (2.0, -below - narrow, 2.0 + run, -below))]


def narrow_only():
    return [("Metal1", (0.0, 0.0, 10.0, 0.2)), ("Metal1", (0.0, 0.38, 10.0, 0.58)),
            ("Metal2", (0.0, 0.0, 0.39, 10.0))]


# guard rings

def frame(x0, y0, x1, y1, width, gap=0.0):
    """Four sides of a ring; a gap cuts the right side at mid height."""
    middle = (y0 + y1) / 2
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1)]
    if gap:
        sides += [(x1 - width, y0, x1, middle - gap / 2), (x1 - width, middle + gap / 2, x1, y1)]
    else:
        sides.append((x1 - width, y0, x1, y1))
    return sides


def transistor(kind, x, y):
    """Four fingers on a 5 um by 2 um Activ, with the wells and implants of its kind."""
    shapes = [("Activ", (x, y, x + 5.0, y + 2.0))]
    shapes += [("GatPoly", (x + 0.6 + 1.0 * finger, y - 0.18, x + 0.73 + 1.0 * finger, y + 2.18))
               for finger in range(4)]
    if kind == "PMOS":
        shapes += [("pSD", (x - 0.3, y - 0.3, x + 5.3, y + 2.3)), ("NWell", (x - 0.4, y - 0.4, x + 5.4, y + 2.4))]
    return shapes


def ring(kind="ptap", gap=0.0, x=0.0, contact=True):
    """A 1 um ring of the given kind around a transistor at (x, 0)."""
    box = (x - 3.0, -3.0, x + 8.0, 5.0)
    shapes = [("Activ", side) for side in frame(*box, 1.0, gap)]
    if contact:
        shapes.append(("Cont", (x + 2.42, -2.58, x + 2.58, -2.42)))
    if kind == "ptap":
        shapes += [("pSD", side) for side in frame(box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03, 1.06)]
    else:
        shapes.append(("NWell", (box[0] - 0.31, box[1] - 0.31, box[2] + 0.31, box[3] + 0.31)))
    return shapes


def guard(device="NMOS", kind="ptap", gap=0.0, x=0.0):
    return transistor(device, x, 0.0) + ring(kind, gap, x)


def guard_two(first_enclosed):
    """Two NMOS, one inside a ptap ring and one bare beside it."""
    enclosed = guard(x=0.0 if first_enclosed else 20.0)
    bare = transistor("NMOS", 20.0 if first_enclosed else 0.0, 0.0)
    return enclosed + bare if first_enclosed else bare + enclosed


# cases for the kit's deck
SECOND_OPINION = {
    "latchup_20p1": latchup_straight(20.1),
    "latchup_beyond_20p1": latchup_beyond(20.1),
    "metal1_0p219": wide_pair("Metal1", 0.31, 0.219, 5.0),
    "metal1_notch_0p219": wide_notch("Metal1", 0.31, 0.219, 5.0),
    "topmetal2_4p9": wide_pair("TopMetal2", 5.1, 4.9, 51.0),
    "ring_gap_0p1": guard(gap=0.1),
}


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in SECOND_OPINION.items():
        print(write(folder / f"{name}.gds", shapes, cell=name))
