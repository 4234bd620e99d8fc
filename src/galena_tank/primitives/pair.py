"""MOS pair, cross-coupled or differential, interleaved on one row and ringed by its tie."""
import numpy as np
import laygo2.object as lo
from laygo2.object.database import Design

from ..design import PAIR_WIRINGS
from ..design import centroid_offset as design_centroid_offset
from ..tech.grids import placement_grid
from ..tech.rules import rule
from ..tech.templates import GATE_PAD_HEIGHT, GRID, LIBRARY, STRIP_WIDTH, Shapes, TemplateError, mos, poly_pitch, snap, via
from . import guard_ring

PAIR_CELLS = ("pair_n", "pair_p")

# rails and ring of each type
TYPES = {
    "n": {"source": "TAIL", "rail": "VSS", "ring": "substrate", "ring_cell": "ring_sub"},
    "p": {"source": "VDD", "rail": "VDD", "ring": "nwell", "ring_cell": "ring_nwell"},
}

# each ring cell is sized for the pair it encloses
RINGS = {"ring_sub": "pair_n", "ring_nwell": "pair_p"}

# Metal2 bands wider than 0.39 um need Mn.e between them
BAND_SPACE = 300


class PairError(ValueError):
    """Pair parameters that cannot be drawn."""


def interleave(units):
    """Order of two devices' units on one row, mirrored about the centre so the centroids meet.

    Pairs of places are filled from the ends inwards, alternately AA and BB. With an odd count the
    innermost pair is split, which leaves the centroids 1/units of a unit apart.
    """
    left = ["A" if index % 2 == 0 else "B" for index in range(units)]
    right = list(reversed(left))
    if units % 2:
        right[0] = "B"
    return left + right


def centroid_offset(pattern):
    """Centroid of A minus centroid of B, in units."""
    return design_centroid_offset(pattern, "A", "B")


def _params(design, cell):
    if cell not in PAIR_CELLS:
        raise PairError(f"no pair cell {cell}")
    pair = getattr(design, cell)
    if pair.fingers < 1:
        raise PairError(f"{cell}: fingers must be at least 1, got {pair.fingers}")
    if pair.fingers % 2:
        raise PairError(f"{cell}: fingers must be even, so that each unit of two fingers shares its drain, "
                        f"got {pair.fingers}")
    if pair.wiring not in PAIR_WIRINGS:
        raise PairError(f"{cell}: wiring must be cross or differential, got {pair.wiring!r}")
    return {
        "type": pair.type,
        "finger_width": snap(pair.finger_width * 1000),
        "length": snap(pair.length * 1000),
        "fingers": 2 * pair.fingers,
        "dummies": pair.dummies,
    }


def banded_row(params, bands_nets, strip_net, gate_nets=None):
    """A MOS row under three Metal2 bands: low, middle and high.

    strip_net(column) names the net of each source/drain column. A gate drawn on top ('t' in
    gate_sides) lands on the high band and one drawn below on the low band. With gate_nets, a pair
    (low, high) of nets, the gates below land instead on a band of the low gate net under the low
    band, and those on top on one of the high gate net over the high band; the outer bands then stop
    BAND_SPACE short of the gate bands and carry only their strips.
    """
    row = mos.generate(name="MOS", params=params)
    placement_grid(params["length"]).place(row, [0, 0])

    width = params["finger_width"]
    pins = row.pins
    strips = {name: pin.xy for name, pin in pins.items() if name.startswith("SD")}
    gates = {name: pin.xy for name, pin in pins.items() if name.startswith("G")}
    gate_via = via.generate(params={"bottom": "Metal1", "top": "Metal2"})
    reach = gate_via.bbox[1][1] + rule("Mn.c1") - GATE_PAD_HEIGHT // 2
    # an outer band reaches over the gate contacts on its side, or stops at the strips where there are none;
    # these are also the outer edges of the gate bands
    below = [box[0][1] for box in gates.values() if box[1][1] <= 0]
    above = [box[1][1] for box in gates.values() if box[0][1] >= width]
    strip_low = min(box[0][1] for box in strips.values())
    strip_high = max(box[1][1] for box in strips.values())
    low_edge = min(below) - reach if below else strip_low
    high_edge = max(above) + reach if above else strip_high

    # With gate bands, each runs from the outer edge to the inner edge of the gate vias' Metal2 on its
    # side, and the outer band beside it stops BAND_SPACE short of it.
    gate_bands = {}
    drain_low, drain_high = low_edge, high_edge
    if gate_nets:
        pad = gate_via.pins["Metal2"].xy
        low_gate_net, high_gate_net = gate_nets
        if below:
            inner = max((box[0][1] + box[1][1]) // 2 for box in gates.values() if box[1][1] <= 0) + pad[1][1]
            gate_bands[low_gate_net] = (low_edge, inner)
            drain_low = max(strip_low, inner + BAND_SPACE)
        if above:
            inner = min((box[0][1] + box[1][1]) // 2 for box in gates.values() if box[0][1] >= width) + pad[0][1]
            gate_bands[high_gate_net] = (inner, high_edge)
            drain_high = min(strip_high, inner - BAND_SPACE)

    via_room = snap(2 * rule("V1.c1") + rule("V1.a"))
    room = width - 2 * BAND_SPACE
    if gate_bands:
        # Bands and row are symmetric about the middle of the fingers. The three bands share what lies
        # between the gate bands about equally, and each holds at least one Via1 over the strips.
        least = via_room + max(drain_low, width - drain_high)
        middle = min(snap((room + 2 * (drain_high - width)) / 3), room - 2 * least)
        short = middle < via_room
    else:
        # The outer bands also run over the gate contacts, so the middle one gets more of the row
        # and all three come out about equally wide.
        least = via_room + strip_low
        middle = min(snap((room + 2 * (high_edge - width)) / 3), room - 2 * least)
        short = middle < least
    if short:
        raise TemplateError(f"finger width {width / 1000:g} um leaves no room for three Metal2 bands"
                            + (" beside the two gate bands" if gate_bands else ""))
    outer = (room - middle) // 2 // GRID * GRID
    left = min(box[0][0] for box in strips.values()) - STRIP_WIDTH
    right = max(box[1][0] for box in strips.values()) + STRIP_WIDTH
    low_net, middle_net, high_net = bands_nets
    bands = {
        low_net: [[left, drain_low], [right, outer]],
        middle_net: [[left, outer + BAND_SPACE], [right, width - outer - BAND_SPACE]],
        high_net: [[left, width - outer], [right, drain_high]],
    }
    for net, (low, high) in gate_bands.items():
        bands[net] = [[left, low], [right, high]]

    shapes = Shapes()
    vias = []
    for name, box in strips.items():
        band = bands[strip_net(int(name[2:]))]
        low = max(box[0][1], band[0][1])
        high = min(box[1][1], band[1][1])
        stack = via.generate(name=f"V{name}", params={"bottom": "Metal1", "top": "Metal2",
                                                       "width": STRIP_WIDTH, "height": high - low,
                                                       "area": False})
        stack.xy = np.array([(box[0][0] + box[1][0]) // 2, (low + high) // 2])
        vias.append(stack)
    for name, box in gates.items():
        stack = via.generate(name=f"V{name}", params={"bottom": "Metal1", "top": "Metal2"})
        stack.xy = np.array([(box[0][0] + box[1][0]) // 2, (box[0][1] + box[1][1]) // 2])
        vias.append(stack)
    for name, box in bands.items():
        shapes.add("Metal2", box, netname=name)
    return {"row": row, "vias": vias, "shapes": shapes, "bands": bands}


def core(design, cell):
    """Devices and their wiring, without the ring."""
    params = _params(design, cell)
    names = TYPES[params["type"]]
    pattern = interleave(params["fingers"] // 4)
    params["gate_sides"] = "".join("tt" if item == "A" else "bb" for item in pattern)

    # OUTP below, the sources in the middle, OUTN above. Device A (M1) drains into OUTP and has its
    # gates on top, B (M2) the other way round.
    def strip_net(column):
        if column % 2 == 0:
            return names["source"]
        return "OUTP" if pattern[(column - 1) // 2] == "A" else "OUTN"

    # cross-coupled: A's gates on OUTN and B's on OUTP, under the outer bands; differential: A's on
    # INN above OUTN and B's on INP below OUTP, on bands of their own
    wiring = getattr(design, cell).wiring
    gate_nets = ("INP", "INN") if wiring == "differential" else None
    try:
        parts = banded_row(params, ("OUTP", names["source"], "OUTN"), strip_net, gate_nets)
    except TemplateError as error:
        raise PairError(f"{cell}: {error}") from None
    return {"params": params, "names": names, "pattern": pattern, "wiring": wiring, **parts}


def extent(parts):
    """Box of a banded row and its bands, without the NWell."""
    boxes = [np.array(rect.xy) + parts["row"].xy for rect in parts["row"].native_elements.values()
             if rect.layer[0] != "NWell"]
    boxes += [np.array(box) for box in parts["bands"].values()]
    low = np.min([box[0] for box in boxes], axis=0)
    high = np.max([box[1] for box in boxes], axis=0)
    return low, high


def ring_box(design, cell):
    """Ring around a pair: its origin, opening and the template parameters."""
    parts = core(design, cell)
    low, high = extent(parts)
    origin, params = guard_ring.around(design, low, high, poly_pitch(parts["params"]["length"]),
                                       parts["names"]["ring"], parts["names"]["rail"])
    return origin, params, parts


def ring_layout(design, cell):
    """A ring cell alone, sized for the pair it encloses."""
    if cell not in RINGS:
        raise PairError(f"no guard ring cell {cell}")
    _, params, _ = ring_box(design, RINGS[cell])
    return [guard_ring.ring_design(cell, params)]


def layout(design, cell):
    if cell in RINGS:
        return ring_layout(design, cell)
    origin, ring_params, parts = ring_box(design, cell)
    names = parts["names"]
    ring_design = guard_ring.ring_design(names["ring_cell"], ring_params)
    width = ring_params["width"]
    far = origin + np.array([ring_params["inner_width"], ring_params["inner_height"]]) + 2 * width

    top = Design(name=cell, libname=LIBRARY)
    top.append(parts["row"])
    for stack in parts["vias"]:
        top.append(stack)
    for rect in parts["shapes"].elements.values():
        top.append(rect)

    ring = lo.Instance(xy=np.array([0, 0]), libname=LIBRARY, cellname=names["ring_cell"], name="RING",
                       unit_size=far - origin)
    pitch = poly_pitch(parts["params"]["length"])
    placement_grid(parts["params"]["length"]).place(ring, [int(origin[0] // pitch), int(origin[1] // GRID)])
    top.append(ring)

    # dummy bars run out to the ring
    extra = Shapes(prefix="ring_")
    for name in ("DL", "DR"):
        if name in parts["row"].pins:
            bar = parts["row"].pins[name].xy
            if name == "DL":
                extra.add("Metal1", [[origin[0] + width // 2, bar[0][1]], [bar[0][0] + STRIP_WIDTH, bar[1][1]]])
            else:
                extra.add("Metal1", [[bar[1][0] - STRIP_WIDTH, bar[0][1]], [far[0] - width // 2, bar[1][1]]])

    # the p pair's sources reach the ring through the middle band
    if names["source"] == names["rail"]:
        band = parts["bands"][names["source"]]
        extra.add("Metal2", [[origin[0], band[0][1]], [far[0], band[1][1]]], netname=names["rail"])
        height = band[1][1] - band[0][1]
        for side, x in (("L", origin[0] + width // 2), ("R", far[0] - width // 2)):
            stack = via.generate(name=f"VRING{side}", params={"bottom": "Metal1", "top": "Metal2",
                                                              "width": width, "height": height,
                                                              "area": False})
            stack.xy = np.array([x, (band[0][1] + band[1][1]) // 2])
            top.append(stack)
    for rect in extra.elements.values():
        top.append(rect)

    # ports
    for net, box in parts["bands"].items():
        if net != names["rail"]:
            top.append(lo.Pin(xy=np.array(box), layer=["Metal2", "pin"], name=net, netname=net))
    rail = [[origin[0], origin[1]], [far[0], origin[1] + width]]
    top.append(lo.Pin(xy=np.array(rail), layer=["Metal1", "pin"], name=names["rail"], netname=names["rail"]))
    return [ring_design, top]
