"""Square two-port spiral inductor on the top metals, marked for the kit's inductor2 extraction."""
import dataclasses
from dataclasses import dataclass

import laygo2.object as lo

from ..design import DesignError
from ..tech.layers import laygo_layer

NM_PER_UM = 1000

# kit rules in nm
GRID = 5
TOPMETAL2_MIN_WIDTH = 2000
TOPMETAL2_MIN_SPACE = 2000
TOPMETAL1_MIN_SPACE = 1640

# substrate tie in nm
TIE_SIZE = 2000
PSD_ENCLOSURE = 200

# spiral outline in nm
MARKER_MARGIN = 5000
PIN_LENGTH = 2000
LEAD_GAP = 5000


@dataclass(frozen=True)
class Via:
    layer: str
    size: int
    space: int
    enclosure: int

    @property
    def pitch(self):
        return self.size + self.space


# Via4 runs in arrays, so it takes the array space (Vn.b1) and the end-cap enclosure (Vn.c1) all round
TOPVIA2 = Via("TopVia2", 900, 1060, 500)
TOPVIA1 = Via("TopVia1", 420, 420, 420)
VIA4 = Via("Via4", 190, 290, 50)
CONTACT = Via("Cont", 160, 200, 100)

STRAP_LAYERS = ("TopMetal2", "TopMetal1")
UNDERPASS = {"single": ("TopMetal1",), "strapped": ("Metal5", "Metal4")}
STACK_VIAS = {
    ("TopMetal2", "TopMetal1"): [TOPVIA2],
    ("TopMetal2", "TopMetal1", "Metal5", "Metal4"): [TOPVIA2, TOPVIA1, VIA4],
}


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def grown(self, amount):
        return Box(self.x0 - amount, self.y0 - amount, self.x1 + amount, self.y1 + amount)

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def intersection(self, other):
        box = Box(max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1))
        return box if box.x0 < box.x1 and box.y0 < box.y1 else None

    def cut(self, other):
        """The parts of this box left and right of other's x span."""
        parts = []
        if other.intersection(self) is None:
            return [self]
        if self.x0 < other.x0:
            parts.append(Box(self.x0, self.y0, other.x0, self.y1))
        if other.x1 < self.x1:
            parts.append(Box(other.x1, self.y0, self.x1, self.y1))
        return parts


def _nm(value_um):
    return int(round(value_um * NM_PER_UM))


def _snap(value):
    return value - value % GRID


@dataclass(frozen=True)
class Outline:
    """Spiral dimensions in nm, with the spiral's outer box from (0, margin)."""
    width: int
    spacing: int
    inner_diameter: int
    turns: int

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer(self):
        return self.inner_diameter + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing

    @property
    def bottom(self):
        return MARKER_MARGIN

    @property
    def marker(self):
        return Box(-MARKER_MARGIN, 0, self.outer + MARKER_MARGIN, self.bottom + self.outer + MARKER_MARGIN)

    @property
    def lead_length(self):
        return self.width + LEAD_GAP

    @property
    def lead_x(self):
        """Outer lead as near the middle as the jogs allow, and never on the spiral's outer edge."""
        centred = (self.outer - self.width - self.turns * self.pitch) // 2
        centred = _snap(centred)
        return min(max(centred, self.pitch), self.inner_diameter - self.pitch)

    def jog_x(self, turn):
        return self.lead_x + (turn + 1) * self.pitch

    @property
    def underpass_x(self):
        return self.jog_x(self.turns - 1)


def outline(spiral):
    width = _nm(spiral.width)
    spacing = _nm(spiral.spacing)
    inner = _nm(spiral.inner_diameter)
    for name, value in (("width", width), ("spacing", spacing), ("inner_diameter", inner)):
        if value % GRID:
            raise DesignError(f"spiral.{name}: {value / NM_PER_UM} um is off the {GRID} nm grid")
    if width < TOPMETAL2_MIN_WIDTH:
        raise DesignError(f"spiral.width: {spiral.width} um is under the TopMetal2 minimum of "
                          f"{TOPMETAL2_MIN_WIDTH / NM_PER_UM} um")
    if spacing < TOPMETAL2_MIN_SPACE:
        raise DesignError(f"spiral.spacing: {spiral.spacing} um is under the TopMetal2 minimum of "
                          f"{TOPMETAL2_MIN_SPACE / NM_PER_UM} um")
    if inner < 2 * (width + spacing):
        raise DesignError(f"spiral.inner_diameter: {spiral.inner_diameter} um leaves no room for the jogs "
                          f"and the inner end, it must be at least 2 (width + spacing)")
    return Outline(width, spacing, inner, spiral.turns)


def turn_boxes(shape):
    """TopMetal2 of each turn, which starts and ends on the bottom side and steps in by a jog there."""
    w, p, outer, y = shape.width, shape.pitch, shape.outer, shape.bottom
    turns = []
    for k in range(shape.turns):
        low = y + k * p
        high = y + outer - k * p
        start_end = shape.lead_x + w if k == 0 else shape.jog_x(k - 1) + w
        sides = [
            Box(k * p, low, start_end, low + w),
            Box(k * p, low, k * p + w, high),
            Box(k * p, high - w, outer - k * p, high),
            Box(outer - k * p - w, low, outer - k * p, high),
            Box(shape.jog_x(k), low, outer - k * p, low + w),
        ]
        if k < shape.turns - 1:
            sides.append(Box(shape.jog_x(k), low, shape.jog_x(k) + w, low + p + w))
        turns.append(sides)
    return turns


def bridge_gap(shape):
    return max(shape.spacing, TOPMETAL2_MIN_SPACE)


def bridge_landing(shape):
    """Twice the width keeps a bridge's via arrays to about 20 mohm over the plain line, within the inner turn's side."""
    return _snap(min(2 * shape.width, (shape.inner_diameter - bridge_gap(shape)) // 2))


def split_left_side(box, shape):
    """Cut a turn's left side at mid height, giving the two TopMetal2 ends and the TopMetal1 bridge under them."""
    middle = _snap(shape.bottom + shape.outer // 2)
    gap = bridge_gap(shape)
    landing = bridge_landing(shape)
    low = Box(box.x0, box.y0, box.x1, middle - _snap(gap // 2))
    high = Box(box.x0, low.y1 + gap, box.x1, box.y1)
    bridge = Box(box.x0, low.y1 - landing, box.x1, high.y0 + landing)
    landings = [Box(box.x0, bridge.y0, box.x1, low.y1), Box(box.x0, high.y0, box.x1, bridge.y1)]
    return low, high, bridge, landings


class Drawing:
    def __init__(self):
        self.shapes = {}
        self.vias = {}

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)

    def fill(self, via, area):
        """Vias on a grid common to the whole cell, so arrays that meet keep their spacing."""
        inner = area.grown(-via.enclosure)
        first_x = -(-inner.x0 // via.pitch)
        first_y = -(-inner.y0 // via.pitch)
        placed = self.vias.setdefault(via.layer, set())
        x = first_x * via.pitch
        while x + via.size <= inner.x1:
            y = first_y * via.pitch
            while y + via.size <= inner.y1:
                placed.add((x, y))
                y += via.pitch
            x += via.pitch

    def design(self, cell):
        design = lo.Design(name=cell, libname="galena_tank")
        index = 0
        for layer, boxes in self.shapes.items():
            for box in boxes:
                design.append(lo.Rect(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=laygo_layer(layer),
                                      name=f"R{index}"))
                index += 1
        for layer, points in self.vias.items():
            size = {via.layer: via.size for via in (TOPVIA2, TOPVIA1, VIA4, CONTACT)}[layer]
            for x, y in sorted(points):
                design.append(lo.Rect(xy=[[x, y], [x + size, y + size]], layer=laygo_layer(layer), name=f"R{index}"))
                index += 1
        return design


def _stack(drawing, box, layers):
    for layer in layers:
        drawing.add(layer, box)
    for via in STACK_VIAS[tuple(layers)]:
        drawing.fill(via, box)


def draw(spiral, cell="spiral", underpass=None):
    """The spiral as a laygo2 Design. underpass overrides the stack's underpass layers, for the deck study and the
    strapped cell."""
    shape = outline(spiral)
    w, p = shape.width, shape.pitch
    underpass_layers = tuple(underpass) if underpass else UNDERPASS[spiral.stack]
    strapped = spiral.stack == "strapped"
    drawing = Drawing()

    # turns on TopMetal2
    top_boxes = []
    bridges = []
    for k, sides in enumerate(turn_boxes(shape)):
        for side, box in enumerate(sides):
            if spiral.style == "bridged" and side == 1 and k > 0:
                low, high, bridge, landings = split_left_side(box, shape)
                top_boxes += [low, high]
                bridges.append((bridge, landings))
            else:
                top_boxes.append(box)
    for box in top_boxes:
        drawing.add("TopMetal2", box)

    # underpass column from the inner end down past the marker
    x = shape.underpass_x
    inner_end = Box(x, shape.bottom + (shape.turns - 1) * p, x + w, shape.bottom + (shape.turns - 1) * p + w)
    column = Box(x, -shape.lead_length, x + w, inner_end.y1)
    crossing = column.grown(shape.spacing)

    # TopMetal1 straps, bridges and vias
    if strapped:
        straps = []
        for box in top_boxes:
            straps += box.cut(crossing) if "TopMetal1" in underpass_layers and box.y1 <= inner_end.y0 else [box]
        for bridge, _ in bridges:
            straps.append(bridge)
        for strap in straps:
            drawing.add("TopMetal1", strap)
        for top in top_boxes:
            for strap in straps:
                shared = top.intersection(strap)
                if shared is not None:
                    drawing.fill(TOPVIA2, shared)
    else:
        for bridge, landings in bridges:
            drawing.add("TopMetal1", bridge)
            for landing in landings:
                drawing.fill(TOPVIA2, landing)

    for layer in underpass_layers:
        drawing.add(layer, column)
    stack_layers = ("TopMetal2", "TopMetal1") + tuple(layer for layer in underpass_layers if layer != "TopMetal1")
    _stack(drawing, inner_end, stack_layers)

    # leads past the marker, both on TopMetal2
    outer_lead = Box(shape.lead_x, -shape.lead_length, shape.lead_x + w, shape.bottom)
    drawing.add("TopMetal2", outer_lead)
    inner_pad = Box(x, -shape.lead_length, x + w, -shape.lead_length + w)
    _stack(drawing, inner_pad, stack_layers)

    # substrate tie for the third terminal, between the leads outside the marker
    middle = _snap((shape.lead_x + w + x) // 2)
    tie = Box(middle - TIE_SIZE // 2, -shape.lead_length, middle + TIE_SIZE // 2, -shape.lead_length + TIE_SIZE)
    drawing.add("Activ", tie)
    drawing.add("pSD", tie.grown(PSD_ENCLOSURE))
    drawing.add("Metal1", tie)
    drawing.fill(CONTACT, tie)

    # marker, ports and labels
    marker = shape.marker
    drawing.add("IND", marker)
    design = drawing.design(cell)
    for name, x0 in (("LA", shape.lead_x), ("LB", x)):
        design.append(lo.Pin(xy=[[x0, 0], [x0 + w, PIN_LENGTH]], layer=laygo_layer("IND.pin"), netname=name,
                             name=f"{name}_ind"))
        design.append(lo.Pin(xy=[[x0, -shape.lead_length], [x0 + w, -shape.lead_length + PIN_LENGTH]],
                             layer=laygo_layer("TopMetal2.pin"), netname=name, name=name))
    design.append(lo.Pin(xy=[[tie.x0, tie.y0], [tie.x1, tie.y1]], layer=laygo_layer("Metal1.pin"), netname="VSS",
                         name="VSS"))
    centre = [shape.outer // 2, shape.bottom + shape.outer // 2]
    design.append(lo.Text(xy=centre, layer=laygo_layer("TEXT"), text="inductor2", name="device"))
    return design


# the strapped cell's underpass: with Metal5 the kit's deck finds no inductor (the deck study)
STRAPPED_CELL_UNDERPASS = ("TopMetal1",)


def layout(design, cell):
    if cell == "spiral_strapped":
        strapped = dataclasses.replace(design.spiral, stack="strapped")
        return [draw(strapped, cell, underpass=STRAPPED_CELL_UNDERPASS)]
    return [draw(design.spiral, cell)]
