"""NMOS varactor pair: gates on the tank, sources and drains on VTUNE, each in a substrate ring."""
import numpy as np

from ..tech.rules import rule
from ..tech.templates import STRIP_WIDTH, snap
from .cap_bank import RING_CLEARANCE, Canvas, box, ring_size

# VTUNE bar below the row, clear of the gate end caps
BAR_HEIGHT = 400


def half(canvas, design, xy, transform, gate_net):
    """One varactor with its ring. Returns the ring's outer box and the VTUNE bar."""
    params = design.varactor
    mos_params = {"type": "n", "finger_width": snap(params.finger_width * 1000),
                  "length": snap(params.length * 1000), "fingers": params.fingers}
    pins = canvas.mos(mos_params, xy, transform)
    strips = [area for name, area in pins.items() if name.startswith("SD")]
    gates = [area for name, area in pins.items() if name.startswith("G")]

    # gates joined across their pads
    gate_bar = box(min(area[0][0] for area in gates), gates[0][0][1],
                   max(area[1][0] for area in gates), gates[0][1][1])
    canvas.rect("Metal1", gate_bar, gate_net)

    # every strip down to one VTUNE bar below the end caps
    bar_top = -rule("Gat.c") - rule("M1.b")
    bar = box(min(area[0][0] for area in strips), bar_top - BAR_HEIGHT,
              max(area[1][0] for area in strips), bar_top)
    canvas.rect("Metal1", bar, "VTUNE")
    for area in strips:
        canvas.rect("Metal1", box(area[0][0], bar[1][1], area[1][0], area[0][1] + STRIP_WIDTH), "VTUNE")

    width, pitch = ring_size(design)
    extent = np.array([[min(bar[0][0], gate_bar[0][0]), bar[0][1]],
                       [max(bar[1][0], gate_bar[1][0]), gate_bar[1][1]]])
    opening = box(extent[0][0] - RING_CLEARANCE, extent[0][1] - RING_CLEARANCE,
                  extent[1][0] + RING_CLEARANCE, extent[1][1] + RING_CLEARANCE)
    return opening, bar, gate_bar


def layout(design, cell="varactor"):
    params = design.varactor
    canvas = Canvas(cell)
    width, pitch = ring_size(design)

    # left device first, to learn the opening, then the ring cell is shared by both
    probe = Canvas("probe")
    opening, _, _ = half(probe, design, (0, 0), "R0", "OUTP")
    shift = -opening[0][0] + width
    inner = opening[1] - opening[0]
    outer_width = inner[0] + 2 * width

    ring_cell = f"{cell}_ring"
    boxes = {}
    for side, (net, transform, x) in {"P": ("OUTP", "R0", shift),
                                      "N": ("OUTN", "MY", 2 * outer_width - shift)}.items():
        opening, bar, gate_bar = half(canvas, design, (x, 0), transform, net)
        canvas.ring(ring_cell, "substrate", opening, width, pitch, "VSS")
        boxes[side] = (bar, gate_bar)
        canvas.pin(net, "Metal1", gate_bar)

    # VTUNE joined over the rings on Metal2
    left_bar, right_bar = boxes["P"][0], boxes["N"][0]
    low, high = left_bar[0][1], left_bar[1][1]
    centre = (low + high) // 2
    for bar in (left_bar, right_bar):
        length = bar[1][0] - bar[0][0]
        canvas.via("Metal1", "Metal2", ((bar[0][0] + bar[1][0]) // 2, centre), length, high - low)
    strap = box(left_bar[0][0], low, right_bar[1][0], high)
    canvas.rect("Metal2", strap, "VTUNE")
    canvas.pin("VTUNE", "Metal2", strap)

    ring_box = canvas.ring_boxes[0]
    canvas.pin("VSS", "Metal1", box(ring_box[0][0], ring_box[0][1], ring_box[1][0], ring_box[0][1] + width))
    return canvas.designs()
