"""laygo2 templates for SG13G2: MOS rows, via stacks and guard rings, drawn from the kit's layers."""
import numpy as np
import laygo2.object as lo
from laygo2.object.template import UserDefinedTemplate

from .layers import METALS, VIAS, laygo_layer
from .rules import MIN_FINGER_WIDTH, MIN_LENGTH, rule

LIBRARY = "galena_tank"
GRID = 10

# cut size, cut space, enclosure by the metal below and by the metal above
VIA_RULES = {
    "Via1": (rule("V1.a"), rule("V1.b1"), rule("V1.c1"), rule("Mn.c1")),
    "Via2": (rule("Vn.a"), rule("Vn.b1"), rule("Vn.c1"), rule("Mn.c1")),
    "Via3": (rule("Vn.a"), rule("Vn.b1"), rule("Vn.c1"), rule("Mn.c1")),
    "Via4": (rule("Vn.a"), rule("Vn.b1"), rule("Vn.c1"), rule("Mn.c1")),
    "TopVia1": (rule("TV1.a"), rule("TV1.b"), rule("TV1.c"), rule("TV1.d")),
    "TopVia2": (rule("TV2.a"), rule("TV2.b"), rule("TV2.c"), rule("TV2.d")),
}

# least width and area of each metal
METAL_RULES = {
    "Metal1": (rule("M1.a"), rule("M1.d")),
    "Metal2": (rule("Mn.a"), rule("Mn.d")),
    "Metal3": (rule("Mn.a"), rule("Mn.d")),
    "Metal4": (rule("Mn.a"), rule("Mn.d")),
    "Metal5": (rule("Mn.a"), rule("Mn.d")),
    "TopMetal1": (rule("TM1.a"), 0),
    "TopMetal2": (rule("TM2.a"), 0),
}

CONTACT = rule("Cnt.a")
CONTACT_PITCH = rule("Cnt.a") + rule("Cnt.b1")
STRIP_WIDTH = CONTACT + 2 * rule("M1.c1")
GATE_PAD_WIDTH = rule("V1.a") + 2 * rule("V1.c1")
GATE_PAD_HEIGHT = 340


class TemplateError(ValueError):
    """Template parameters that cannot be drawn."""


def snap(value, step=GRID):
    return int(-(-int(round(value)) // step) * step)


def poly_pitch(length):
    """Gate pitch with one contact column between neighbouring gates."""
    return snap(length + 2 * rule("Cnt.f") + CONTACT, 2 * GRID)


class Shapes:
    """Named rectangles and pins for one VirtualInstance or Design."""

    def __init__(self, prefix=""):
        self.prefix = prefix
        self.elements = {}
        self.pins = {}

    def add(self, layer, box, netname=None):
        box = np.array([[min(box[0][0], box[1][0]), min(box[0][1], box[1][1])],
                        [max(box[0][0], box[1][0]), max(box[0][1], box[1][1])]], dtype=int)
        name = f"{self.prefix}{layer}_{len(self.elements)}"
        self.elements[name] = lo.Rect(xy=box, layer=laygo_layer(layer), name=name, netname=netname)
        return self.elements[name]

    def pin(self, name, layer, box, netname=None):
        box = np.array(box, dtype=int)
        self.pins[name] = lo.Pin(xy=box, layer=laygo_layer(layer), name=name, netname=netname or name)
        return self.pins[name]

    def extent(self, skip=("NWell",)):
        boxes = [rect.xy for rect in self.elements.values() if rect.layer[0] not in skip]
        low = np.min([box[0] for box in boxes], axis=0)
        high = np.max([box[1] for box in boxes], axis=0)
        return np.array([low, high])


def _row(low, high, size, pitch):
    """Centred positions of cuts of one size at one pitch between low and high."""
    count = (high - low - size) // pitch + 1
    if count < 1:
        return []
    start = low + ((high - low) - ((count - 1) * pitch + size)) // 2
    start -= start % 5
    return [start + index * pitch for index in range(count)]


def _virtual(shapes, cellname, name, transform, params, size):
    return lo.VirtualInstance(xy=np.array([0, 0]), libname=LIBRARY, cellname=cellname,
                              native_elements=shapes.elements, pins=shapes.pins, name=name,
                              transform=transform, unit_size=np.array(size), params=params)


# MOS row

def check_mos(params):
    kind = params.get("type")
    if kind not in ("n", "p"):
        raise TemplateError(f"MOS type must be n or p, got {kind!r}")
    fingers = params.get("fingers")
    if not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise TemplateError(f"MOS needs at least one finger, got {fingers!r}")
    length = params.get("length")
    if length < MIN_LENGTH[kind]:
        raise TemplateError(f"MOS length {length / 1000:g} um is under the sg13_lv minimum of "
                            f"{MIN_LENGTH[kind] / 1000:g} um (Gat.a)")
    width = params.get("finger_width")
    if width < MIN_FINGER_WIDTH:
        raise TemplateError(f"MOS finger width {width / 1000:g} um is under the kit minimum of "
                            f"{MIN_FINGER_WIDTH / 1000:g} um (Act.a)")
    least = CONTACT + 2 * rule("Cnt.c")
    if width < least:
        raise TemplateError(f"MOS finger width {width / 1000:g} um is under {least / 1000:g} um, "
                            f"the least that holds one contact (Cnt.a, Cnt.c)")
    dummies = params.get("dummies", 0)
    if not isinstance(dummies, (int, np.integer)) or dummies < 0:
        raise TemplateError(f"MOS dummies must be a whole number of zero or more, got {dummies!r}")
    sides = params.get("gate_sides", "t" * fingers)
    if len(sides) != fingers or set(sides) - {"t", "b"}:
        raise TemplateError(f"gate_sides needs one of t or b for each of {fingers} fingers, got {sides!r}")
    return kind, fingers, length, width, dummies, sides


def mos_columns(params):
    """Source/drain column of every finger's left side, and the main row's first column."""
    _, fingers, _, _, dummies, _ = check_mos(params)
    first = dummies + 1 if dummies else 0
    return first, first + fingers + (dummies + 1 if dummies else 0) + 1


def _mos_shapes(params):
    kind, fingers, length, width, dummies, sides = check_mos(params)
    pitch = poly_pitch(length)
    first, columns = mos_columns(params)
    shapes = Shapes()

    def column_x(column):
        return column * pitch + pitch // 2

    islands = [(first, first + fingers, "main")]
    if dummies:
        islands = [(0, dummies, "left")] + islands + [(first + fingers + 1, columns - 1, "right")]

    # contacts along each source/drain column
    edge = rule("Cnt.c")
    rows = _row(edge, width - edge, CONTACT, CONTACT_PITCH)
    strip_low = rows[0] - rule("M1.c1")
    strip_high = rows[-1] + CONTACT + rule("M1.c1")

    # gate contact heights, clear of Activ (Cnt.e) and of the strips (M1.b)
    pad_low = max(strip_high + rule("M1.b"), width + rule("Cnt.e") + CONTACT // 2 - GATE_PAD_HEIGHT // 2)
    pad_low = snap(pad_low)
    contact_low = pad_low + (GATE_PAD_HEIGHT - CONTACT) // 2
    top_pad = (pad_low, pad_low + GATE_PAD_HEIGHT)
    top_contact = (contact_low, contact_low + CONTACT)
    bottom_pad = (width - top_pad[1], width - top_pad[0])
    bottom_contact = (width - top_contact[1], width - top_contact[0])

    for start, stop, role in islands:
        left = column_x(start) - CONTACT // 2 - edge
        right = column_x(stop) + CONTACT // 2 + edge
        shapes.add("Activ", [[left, 0], [right, width]])
        for column in range(start, stop + 1):
            x = column_x(column)
            for y in rows:
                shapes.add("Cont", [[x - CONTACT // 2, y], [x + CONTACT // 2, y + CONTACT]])
            high = top_pad[1] if role != "main" else strip_high
            strip = [[x - STRIP_WIDTH // 2, strip_low], [x + STRIP_WIDTH // 2, high]]
            shapes.add("Metal1", strip)
            if role == "main":
                shapes.pin(f"SD{column - first}", "Metal1", strip)
        for slot in range(start, stop):
            side = sides[slot - first] if role == "main" else "t"
            x = (slot + 1) * pitch
            pad, contact = (top_pad, top_contact) if side == "t" else (bottom_pad, bottom_contact)
            low = min(-rule("Gat.c"), pad[0])
            high = max(width + rule("Gat.c"), pad[1])
            shapes.add("GatPoly", [[x - length // 2, low], [x + length // 2, high]])
            poly_pad = (contact[0] - rule("Cnt.d"), contact[1] + rule("Cnt.d"))
            half = CONTACT // 2 + rule("Cnt.d")
            shapes.add("GatPoly", [[x - half, poly_pad[0]], [x + half, poly_pad[1]]])
            shapes.add("Cont", [[x - CONTACT // 2, contact[0]], [x + CONTACT // 2, contact[1]]])
            metal = [[x - GATE_PAD_WIDTH // 2, pad[0]], [x + GATE_PAD_WIDTH // 2, pad[1]]]
            shapes.add("Metal1", metal)
            if role == "main":
                shapes.pin(f"G{slot - first}", "Metal1", metal)
        if role != "main":
            # dummy gates and diffusion tied together on one Metal1 bar
            bar = [[column_x(start) - STRIP_WIDTH // 2, top_pad[0]], [column_x(stop) + STRIP_WIDTH // 2, top_pad[1]]]
            shapes.add("Metal1", bar)
            shapes.pin("DL" if role == "left" else "DR", "Metal1", bar)

    active = shapes.extent(skip=("NWell", "GatPoly", "Cont", "Metal1"))
    if kind == "p":
        poly = np.array([rect.xy for rect in shapes.elements.values() if rect.layer[0] == "GatPoly"])
        low_y = min(-rule("pSD.i"), poly[:, 0, 1].min())
        high_y = max(width + rule("pSD.i"), poly[:, 1, 1].max())
        shapes.add("pSD", [[active[0][0] - rule("pSD.c"), low_y], [active[1][0] + rule("pSD.c"), high_y]])
        shapes.add("NWell", [active[0] - rule("NW.c"), active[1] + rule("NW.c")])
    shapes.size = [columns * pitch, width]
    return shapes


def _mos_bbox(params):
    shapes = _mos_shapes(params)
    extent = shapes.extent()
    return np.array([[0, extent[0][1]], [shapes.size[0], extent[1][1]]])


def _mos_pins(params):
    return _mos_shapes(params).pins


def _mos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    shapes = _mos_shapes(params)
    return _virtual(shapes, f"mos_{params['type']}", name, transform, params, shapes.size)


mos = UserDefinedTemplate(bbox_func=_mos_bbox, pins_func=_mos_pins, generate_func=_mos_generate, name="mos")


# via stacks

def _stack_layers(bottom, top):
    if bottom not in METALS or top not in METALS:
        raise TemplateError(f"via stack runs between metals, got {bottom} to {top}")
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise TemplateError(f"via stack must go up, got {bottom} to {top}")
    return METALS[low:high + 1], VIAS[low:high]


def _via_shapes(params):
    params = dict(params or {})
    metals, vias = _stack_layers(params.get("bottom", "Metal1"), params.get("top", "Metal2"))
    width = params.get("width", 0)
    height = params.get("height", 0)
    shapes = Shapes()
    pads = {metal: [width, height] for metal in metals}

    for index, via in enumerate(vias):
        size, space, below, above = VIA_RULES[via]
        enclosure = max(below, above)
        columns = max(1, (width - 2 * enclosure + space) // (size + space))
        rows = max(1, (height - 2 * enclosure + space) // (size + space))
        span = [columns * size + (columns - 1) * space, rows * size + (rows - 1) * space]
        for column in range(columns):
            for row in range(rows):
                x = -span[0] // 2 + column * (size + space)
                y = -span[1] // 2 + row * (size + space)
                shapes.add(via, [[x, y], [x + size, y + size]])
        for metal, grow in ((metals[index], below), (metals[index + 1], above)):
            pads[metal] = [max(pads[metal][0], span[0] + 2 * grow), max(pads[metal][1], span[1] + 2 * grow)]

    for metal in metals:
        least, area = METAL_RULES[metal]
        pad_width = snap(max(pads[metal][0], least), 2 * GRID)
        pad_height = snap(max(pads[metal][1], least, area / pad_width if area else 0), 2 * GRID)
        box = [[-pad_width // 2, -pad_height // 2], [pad_width // 2, pad_height // 2]]
        shapes.add(metal, box)
        shapes.pin(metal, metal, box)
    return shapes


def _via_bbox(params):
    return _via_shapes(params).extent()


def _via_pins(params):
    return _via_shapes(params).pins


def _via_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    shapes = _via_shapes(params)
    extent = shapes.extent()
    params = dict(params or {})
    cellname = f"via_{params.get('bottom', 'Metal1')}_{params.get('top', 'Metal2')}"
    return _virtual(shapes, cellname, name, transform, params, extent[1] - extent[0])


via = UserDefinedTemplate(bbox_func=_via_bbox, pins_func=_via_pins, generate_func=_via_generate, name="via")


def via_between(bottom, top, **size):
    """A template of one via stack with fixed layers, as laygo2's routing grids want it."""
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _via_generate(name, shape, pitch, transform, {"bottom": bottom, "top": top, **size, **(params or {})})

    fixed = {"bottom": bottom, "top": top, **size}
    return UserDefinedTemplate(bbox_func=lambda params: _via_bbox({**fixed, **(params or {})}),
                               pins_func=lambda params: _via_pins({**fixed, **(params or {})}),
                               generate_func=generate, name=f"via_{bottom}_{top}")


# guard rings

RING_KINDS = ("substrate", "nwell")


def check_ring(params):
    kind = params.get("kind")
    if kind not in RING_KINDS:
        raise TemplateError(f"guard ring kind must be substrate or nwell, got {kind!r}")
    width = params.get("width")
    least = rule("NBL.a") if kind == "nwell" else CONTACT + 2 * rule("Cnt.c")
    if width is None or width < least:
        raise TemplateError(f"{kind} ring width {width} nm is under {least} nm"
                            + (" (NBL.a)" if kind == "nwell" else " (Cnt.a, Cnt.c)"))
    pitch = params.get("contact_pitch")
    if pitch is None or pitch < CONTACT_PITCH:
        raise TemplateError(f"ring contact pitch {pitch} nm is under {CONTACT_PITCH} nm (Cnt.a, Cnt.b1)")
    inner = params.get("inner_width"), params.get("inner_height")
    if None in inner or min(inner) < rule("Act.b"):
        raise TemplateError(f"ring opening {inner} nm is too small")
    return kind, width, pitch, inner


def _ring_shapes(params):
    kind, width, pitch, (inner_width, inner_height) = check_ring(params)
    outer = [inner_width + 2 * width, inner_height + 2 * width]
    netname = params.get("netname")
    shapes = Shapes()
    sides = {
        "bottom": [[0, 0], [outer[0], width]],
        "top": [[0, outer[1] - width], [outer[0], outer[1]]],
        "left": [[0, width], [width, outer[1] - width]],
        "right": [[outer[0] - width, width], [outer[0], outer[1] - width]],
    }
    for box in sides.values():
        shapes.add("Activ", box)
        shapes.add("Metal1", box, netname=netname)
        if kind == "substrate":
            grow = rule("pSD.c1")
            shapes.add("pSD", [[box[0][0] - grow, box[0][1] - grow], [box[1][0] + grow, box[1][1] + grow]])
    if kind == "nwell":
        grow = rule("NW.e")
        shapes.add("NWell", [[-grow, -grow], [outer[0] + grow, outer[1] + grow]])

    # contacts: full rows along top and bottom, the sides fill in between
    edge = rule("Cnt.c")
    across = _row(edge, width - edge, CONTACT, pitch)
    along = _row(edge, outer[0] - edge, CONTACT, pitch)
    for y in across:
        for x in along:
            shapes.add("Cont", [[x, y], [x + CONTACT, y + CONTACT]])
            shapes.add("Cont", [[x, outer[1] - y - CONTACT], [x + CONTACT, outer[1] - y]])
    space = pitch - CONTACT
    low = across[-1] + CONTACT + space
    upright = _row(low, outer[1] - low, CONTACT, pitch)
    for x in across:
        for y in upright:
            shapes.add("Cont", [[x, y], [x + CONTACT, y + CONTACT]])
            shapes.add("Cont", [[outer[0] - x - CONTACT, y], [outer[0] - x, y + CONTACT]])

    shapes.pin("RING", "Metal1", sides["bottom"], netname=netname or "RING")
    shapes.size = outer
    return shapes


def _ring_bbox(params):
    size = _ring_shapes(params).size
    return np.array([[0, 0], size])


def _ring_pins(params):
    return _ring_shapes(params).pins


def _ring_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    shapes = _ring_shapes(params)
    return _virtual(shapes, f"ring_{params['kind']}", name, transform, params, shapes.size)


guard_ring = UserDefinedTemplate(bbox_func=_ring_bbox, pins_func=_ring_pins, generate_func=_ring_generate,
                                 name="guard_ring")
