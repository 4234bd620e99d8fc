"""Tail mirror: tail, diode and binary slice units on one common-centroid row, with or without the rppd reference."""
import numpy as np

from ..design import INVERTER_LENGTH_UM, INVERTER_N_WIDTH_UM, INVERTER_P_WIDTH_UM, MIRROR_SLICES, \
    PULLDOWN_LENGTH_UM, PULLDOWN_WIDTH_UM, SWITCH_LENGTH_UM
from ..tech.templates import GATE_PAD_WIDTH, STRIP_WIDTH, TemplateError, poly_pitch, snap
from . import guard_ring
from .cap_bank import Canvas, bars, box, rppd
from .pair import banded_row, extent

# floorplan, nm
ARRAY_GAP = 2000
RING_GAP = 2000
GATE_REACH = 1000
DEVICE_STEP = 2400
TRACK_WIDTH = 400
TRACK_PITCH = 1000
RISER_WIDTH = 300
RESISTOR_SPACE = 1000
# rppd heads, pSD and EXTBlock reach this far past the bars (Rppd.b, Rppd.c)
RESISTOR_MARGIN = 800


class MirrorError(ValueError):
    """Tail mirror parameters that cannot be drawn."""


def array_params(mirror):
    params = {"type": "n", "finger_width": snap(mirror.unit_finger_width * 1000),
              "length": snap(mirror.length * 1000), "fingers": mirror.unit_fingers * len(mirror.pattern),
              "dummies": mirror.dummies}
    # slice gates below the row, the rest on the BIAS band above
    if mirror.slices:
        params["gate_sides"] = "".join("b" if unit in MIRROR_SLICES else "t" for unit in mirror.pattern
                                       for _ in range(mirror.unit_fingers))
    return params


def unit_of_column(mirror, column):
    """Unit whose drain is a source/drain column, or None for a source."""
    if column % 2 == 0:
        return None
    return mirror.pattern[(column - 1) // mirror.unit_fingers]


def slice_gates(mirror):
    """Gate slots of each slice, by bit."""
    gates = {bit: [] for bit in mirror.slices}
    for slot in range(mirror.unit_fingers * len(mirror.pattern)):
        unit = mirror.pattern[slot // mirror.unit_fingers]
        if unit in MIRROR_SLICES:
            gates[int(unit)].append(slot)
    return gates


def array(canvas, design):
    """Tail, reference and slice units on one row in a substrate ring.

    Returns the ring box, the bands and the slice gate tracks.
    """
    mirror = design.tail_mirror
    params = array_params(mirror)

    # TAIL below, the sources in the middle, BIAS above with the tail and reference gates
    def strip_net(column):
        unit = unit_of_column(mirror, column)
        if unit is None:
            return "VSS"
        return "BIAS" if unit == "R" else "TAIL"

    try:
        parts = banded_row(params, ("TAIL", "VSS", "BIAS"), strip_net)
    except TemplateError as error:
        raise MirrorError(f"tail_mirror: {error}") from None

    # The slice gates sit under the TAIL band, so they lose the band's gate vias and drop on Metal1 instead.
    gates = slice_gates(mirror)
    dropped = {f"VG{slot}" for slots in gates.values() for slot in slots}
    canvas.design.append(parts["row"])
    for stack in parts["vias"]:
        if stack.name not in dropped:
            canvas.design.append(stack)
    for rect in parts["shapes"].elements.values():
        canvas.design.append(rect)

    low, high = extent(parts)
    tracks = {}
    if gates:
        tracks = {bit: low[1] - (index + 1) * TRACK_PITCH for index, bit in enumerate(gates)}
        low = np.array([low[0], min(tracks.values()) - TRACK_WIDTH // 2])
    origin, ring = guard_ring.around(design, low, high, poly_pitch(params["length"]), "substrate", "VSS")
    width = ring["width"]
    opening = box(origin[0] + width, origin[1] + width,
                  origin[0] + width + ring["inner_width"], origin[1] + width + ring["inner_height"])
    outer = canvas.ring("tail_mirror_ring_array", "substrate", opening, width, ring["contact_pitch"], "VSS")

    # dummy bars out to the ring
    pins = parts["row"].pins
    for name in ("DL", "DR"):
        bar = np.asarray(pins[name].xy) + parts["row"].xy
        if name == "DL":
            canvas.rect("Metal1", box(outer[0][0] + width // 2, bar[0][1], bar[0][0] + STRIP_WIDTH, bar[1][1]), "VSS")
        else:
            canvas.rect("Metal1", box(bar[1][0] - STRIP_WIDTH, bar[0][1], outer[1][0] - width // 2, bar[1][1]), "VSS")

    # sources reach the ring through the middle band
    band = parts["bands"]["VSS"]
    canvas.rect("Metal2", box(outer[0][0], band[0][1], outer[1][0], band[1][1]), "VSS")
    for x in (outer[0][0] + width // 2, outer[1][0] - width // 2):
        canvas.via("Metal1", "Metal2", (x, (band[0][1] + band[1][1]) // 2), width, band[1][1] - band[0][1])

    # slice gates down on Metal1 to their tracks, which run out over the ring
    pins = parts["row"].pins
    lines = {}
    for bit, slots in gates.items():
        y = tracks[bit]
        for slot in slots:
            pad = np.asarray(pins[f"G{slot}"].xy) + parts["row"].xy
            x = (pad[0][0] + pad[1][0]) // 2
            canvas.rect("Metal1", box(x - GATE_PAD_WIDTH // 2, y, x + GATE_PAD_WIDTH // 2, pad[1][1]), f"G{bit}")
            canvas.via("Metal1", "Metal2", (x, y), 0, TRACK_WIDTH)
        lines[f"G{bit}"] = canvas.rect("Metal2", box(outer[0][0], y - TRACK_WIDTH // 2, outer[1][0],
                                                     y + TRACK_WIDTH // 2), f"G{bit}")
    return outer, {net: box(*np.asarray(area).flatten()) for net, area in parts["bands"].items()}, lines


def small_devices(design):
    """The reference branch's devices: name, MOS parameters and the nets of source, gate and drain."""
    mirror = design.tail_mirror
    short = snap(SWITCH_LENGTH_UM * 1000)
    return {
        "n": [
            ("PD", {"type": "n", "finger_width": snap(PULLDOWN_WIDTH_UM * 1000),
                    "length": snap(PULLDOWN_LENGTH_UM * 1000), "fingers": 1}, ("VSS", "ENB", "BIAS")),
            ("IN", {"type": "n", "finger_width": snap(INVERTER_N_WIDTH_UM * 1000),
                    "length": snap(INVERTER_LENGTH_UM * 1000), "fingers": 1}, ("VSS", "EN", "ENB")),
        ],
        "p": [
            ("IP", {"type": "p", "finger_width": snap(INVERTER_P_WIDTH_UM * 1000),
                    "length": snap(INVERTER_LENGTH_UM * 1000), "fingers": 1}, ("VDD", "EN", "ENB")),
            ("SW", {"type": "p", "finger_width": snap(mirror.switch_finger_width * 1000), "length": short,
                    "fingers": mirror.switch_fingers}, ("VDD", "ENB", "TOP")),
        ],
    }


def ring_of_devices(canvas, design, x0, base, kind, devices, cell):
    """Devices side by side in one ring whose outer box starts at (x0, base).

    Returns the ring's outer box and the terminals to route: net, x and y of each.
    """
    width, contact_pitch = guard_ring.size(design)
    rail = "VSS" if kind == "n" else "VDD"
    tallest = max(params["finger_width"] for _, params, _ in devices)

    # rows first, to learn the opening
    probe = Canvas("probe")
    rows = []
    x = 0
    for name, params, nets in devices:
        pins = probe.mos(params, (x, -params["finger_width"] // 2))
        rows.append((name, params, nets, x, pins))
        strips = [area for key, area in pins.items() if key.startswith("SD")]
        x = max(area[1][0] for area in strips) + DEVICE_STEP + GATE_REACH
    top = max(max(area[1][1] for area in pins.values()) for *_, pins in rows)
    left = min(min(area[0][0] for key, area in pins.items() if key.startswith("SD")) for *_, pins in rows)
    right = max(max(area[1][0] for area in pins.values()) for *_, pins in rows)
    half = max(top, tallest // 2)
    shift = np.array([x0 + width + guard_ring.RING_CLEARANCE + GATE_REACH - left,
                      base + width + guard_ring.RING_CLEARANCE + half])
    shift = shift // 10 * 10
    opening = box(x0 + width, base + width, shift[0] + right + guard_ring.RING_CLEARANCE,
                  shift[1] + half + guard_ring.RING_CLEARANCE)
    outer = canvas.ring(cell, "substrate" if kind == "n" else "nwell", opening, width, contact_pitch, rail)

    terminals = []
    for name, params, (source, gate, drain), x, _ in rows:
        pins = canvas.mos(params, (shift[0] + x, shift[1] - params["finger_width"] // 2))
        strips = sorted((area for key, area in pins.items() if key.startswith("SD")), key=lambda area: area[0][0])
        gates = [area for key, area in pins.items() if key.startswith("G")]

        # sources down to the ring
        for area in strips[0::2]:
            canvas.rect("Metal1", box(area[0][0], opening[0][1] - width // 2, area[1][0], area[1][1]), source)

        # gates on one bar, out to the left for their riser
        gate_low, gate_high = gates[0][0][1], gates[0][1][1]
        gate_left = strips[0][0][0] - GATE_REACH
        canvas.rect("Metal1", box(gate_left, gate_low, max(area[1][0] for area in gates), gate_high), gate)
        terminals.append((gate, gate_left + RISER_WIDTH // 2 + 100, (gate_low + gate_high) // 2))

        for area in strips[1::2]:
            terminals.append((drain, (area[0][0] + area[1][0]) // 2, (area[0][1] + area[1][1]) // 2))
    return outer, terminals


def riser(canvas, net, x, y, track_y):
    """Metal3 from a Metal1 terminal to its Metal2 track."""
    canvas.via("Metal1", "Metal3", (x, y), RISER_WIDTH, RISER_WIDTH + 100)
    canvas.rect("Metal3", box(x - RISER_WIDTH // 2, min(y, track_y) - 200, x + RISER_WIDTH // 2,
                              max(y, track_y) + 200), net)
    canvas.via("Metal2", "Metal3", (x, track_y), RISER_WIDTH + 200, TRACK_WIDTH)


def layout(design, cell="tail_mirror"):
    mirror = design.tail_mirror
    canvas = Canvas(cell)
    width, _ = guard_ring.size(design)

    array_ring, bands, lines = array(canvas, design)
    for net, line in lines.items():
        canvas.pin(net, "Metal2", line)
    if not mirror.reference:
        canvas.pin("TAIL", "Metal2", bands["TAIL"])
        canvas.pin("BIAS", "Metal2", bands["BIAS"])
        canvas.pin("VSS", "Metal1", box(array_ring[0][0], array_ring[0][1], array_ring[1][0],
                                        array_ring[0][1] + width))
        return canvas.designs()

    base = array_ring[1][1] + ARRAY_GAP
    devices = small_devices(design)
    n_ring, terminals = ring_of_devices(canvas, design, array_ring[0][0], base, "n", devices["n"],
                                       f"{cell}_ring_n")
    p_ring, more = ring_of_devices(canvas, design, n_ring[1][0] + RING_GAP, base, "p", devices["p"],
                                   f"{cell}_ring_p")
    terminals += more

    # reference resistor right of the n-well ring, heads on top
    resistor_width = snap(mirror.resistor_width * 1000)
    count, bar_length = bars(mirror.resistor_length)
    resistor_x = p_ring[1][0] + RING_GAP + RESISTOR_MARGIN
    head_y = base + RESISTOR_MARGIN + bar_length
    first, last = rppd(canvas, resistor_x, head_y, resistor_width, bar_length, count, up=False,
                       pitch=resistor_width + RESISTOR_SPACE)
    for net, head in (("TOP", first), ("BIAS", last)):
        terminals.append((net, (head[0][0] + head[1][0]) // 2, (head[0][1] + head[1][1]) // 2))

    # tracks above everything, then every terminal rises to its own
    track_base = max(n_ring[1][1], p_ring[1][1], head_y + RESISTOR_MARGIN) + TRACK_PITCH
    tracks = {net: track_base + index * TRACK_PITCH for index, net in enumerate(("EN", "ENB", "TOP", "BIAS"))}
    drop_x = resistor_x + (count - 1) * (resistor_width + RESISTOR_SPACE) + resistor_width + RESISTOR_MARGIN + 1000
    bias_band = bands["BIAS"]
    if drop_x + TRACK_WIDTH > bias_band[1][0]:
        left = array_ring[0][0]
        raise MirrorError(
            f"tail_mirror.resistor_length, switch_fingers and resistor_width: the reference branch, with its "
            f"{mirror.switch_fingers}-finger switch and {count} rppd bars {resistor_width / 1000:g} um wide, reaches "
            f"{(drop_x + TRACK_WIDTH - left) / 1000:g} um from the array's left edge, wider than the array, whose "
            f"BIAS band ends at {(bias_band[1][0] - left) / 1000:g} um (set by tail_mirror.pattern, unit_fingers, "
            f"length and dummies), so BIAS cannot drop onto it")
    spans = {"EN": [array_ring[0][0]], "BIAS": [drop_x]}
    for net, x, y in terminals:
        riser(canvas, net, x, y, tracks[net])
        spans.setdefault(net, []).append(x)
    for net, y in tracks.items():
        low, high = min(spans[net]), max(spans[net])
        canvas.rect("Metal2", box(low - 300, y - TRACK_WIDTH // 2, high + 300, y + TRACK_WIDTH // 2), net)

    # BIAS down onto the array's gate band
    band_y = (bias_band[0][1] + bias_band[1][1]) // 2
    canvas.rect("Metal3", box(drop_x - RISER_WIDTH // 2, band_y - 200, drop_x + RISER_WIDTH // 2,
                              tracks["BIAS"] + 200), "BIAS")
    canvas.via("Metal2", "Metal3", (drop_x, band_y), RISER_WIDTH + 200, bias_band[1][1] - bias_band[0][1])
    canvas.via("Metal2", "Metal3", (drop_x, tracks["BIAS"]), RISER_WIDTH + 200, TRACK_WIDTH)

    # the reference's substrate ring joins the array's
    strap_x = (n_ring[0][0] + n_ring[1][0]) // 2
    canvas.rect("Metal1", box(strap_x - width // 2, array_ring[1][1] - width // 2, strap_x + width // 2,
                              n_ring[0][1] + width // 2), "VSS")

    # ports
    canvas.pin("TAIL", "Metal2", bands["TAIL"])
    canvas.pin("EN", "Metal2", box(array_ring[0][0] - 300, tracks["EN"] - TRACK_WIDTH // 2,
                                   array_ring[0][0] + 1000, tracks["EN"] + TRACK_WIDTH // 2))
    canvas.pin("VSS", "Metal1", box(array_ring[0][0], array_ring[0][1], array_ring[1][0], array_ring[0][1] + width))
    canvas.pin("VDD", "Metal1", box(p_ring[0][0], p_ring[0][1], p_ring[1][0], p_ring[0][1] + width))
    return canvas.designs()
