"""The ring's rppd reference with its enable, and the gate switches that hand BIAS to each slice of the tails."""
from ..design import INVERTER_LENGTH_UM, INVERTER_N_WIDTH_UM, INVERTER_P_WIDTH_UM, LOAD_SLICES, PULLDOWN_LENGTH_UM, \
    PULLDOWN_WIDTH_UM, SWITCH_LENGTH_UM
from ..tech.rules import rule
from ..tech.templates import snap
from . import guard_ring
from .cap_bank import Canvas, bars, box, rppd
from .load import PIN_LENGTH, RISER_PAD, rise
from .tail_mirror import DEVICE_STEP, GATE_REACH, RESISTOR_MARGIN, RESISTOR_SPACE, RING_GAP, RISER_WIDTH, \
    TRACK_PITCH, TRACK_WIDTH, riser, ring_of_devices

# the pass switches' source bus, under their row
BUS_WIDTH = 300
BUS_GAP = 200
# the bus's own riser, left of the first gate's
BUS_REACH = 800

INPUTS = ["EN"] + [f"B{bit}" for bit in range(LOAD_SLICES)]
OUTPUTS = ["BIAS"] + [f"G{bit}" for bit in range(LOAD_SLICES)]


def _small(kind, width, length):
    return {"type": kind, "finger_width": snap(width * 1000), "length": snap(length * 1000), "fingers": 1}


def devices(design):
    """Name, MOS parameters and the nets of source, gate and drain of each group: the NMOS with their sources
    on VSS, the pass switches, whose sources are BIAS, and the PMOS."""
    bias = design.bias
    inverter_n = _small("n", INVERTER_N_WIDTH_UM, INVERTER_LENGTH_UM)
    inverter_p = _small("p", INVERTER_P_WIDTH_UM, INVERTER_LENGTH_UM)
    pulldown = _small("n", PULLDOWN_WIDTH_UM, PULLDOWN_LENGTH_UM)
    switch = {"type": "p", "finger_width": snap(bias.switch_finger_width * 1000),
              "length": snap(SWITCH_LENGTH_UM * 1000), "fingers": bias.switch_fingers}
    groups = {
        "n": [("IN", inverter_n, ("VSS", "EN", "ENB")), ("PD", pulldown, ("VSS", "ENB", "BIAS"))],
        "pass": [],
        "p": [("IP", inverter_p, ("VDD", "EN", "ENB")), ("SW", switch, ("VDD", "ENB", "TOP"))],
    }
    for bit in range(LOAD_SLICES):
        groups["n"] += [(f"NI{bit}", inverter_n, ("VSS", f"B{bit}", f"NB{bit}")),
                        (f"Q{bit}", pulldown, ("VSS", f"B{bit}", f"G{bit}"))]
        groups["pass"].append((f"G{bit}", pulldown, ("BIAS", f"NB{bit}", f"G{bit}")))
        groups["p"].append((f"PI{bit}", inverter_p, ("VDD", f"B{bit}", f"NB{bit}")))
    return groups


def pass_ring(canvas, design, x0, base, devices, cell):
    """NMOS switches in one substrate ring whose outer box starts at (x0, base), their sources joined on a
    Metal1 bus under the row. Returns the ring's outer box and the terminals to route: net, x and y of each.

    ring_of_devices ties every source to its ring, which suits no switch whose source is BIAS."""
    width, contact_pitch = guard_ring.size(design)
    tallest = max(params["finger_width"] for _, params, _ in devices)
    bus_top = base + width + guard_ring.RING_CLEARANCE + BUS_WIDTH
    row_y = -(-(bus_top + BUS_GAP + rule("M1.b") + tallest // 2) // 10) * 10

    x = x0 + width + guard_ring.RING_CLEARANCE + BUS_REACH + GATE_REACH
    terminals = []
    sources = []
    top = right = 0
    for _, params, (source, gate, drain) in devices:
        pins = canvas.mos(params, (x, row_y - params["finger_width"] // 2))
        strips = sorted((area for key, area in pins.items() if key.startswith("SD")), key=lambda area: area[0][0])
        gates = [area for key, area in pins.items() if key.startswith("G")]

        # gates on one bar, out to the left for their riser
        gate_low, gate_high = gates[0][0][1], gates[0][1][1]
        gate_left = strips[0][0][0] - GATE_REACH
        canvas.rect("Metal1", box(gate_left, gate_low, max(area[1][0] for area in gates), gate_high), gate)
        terminals.append((gate, gate_left + RISER_WIDTH // 2 + 100, (gate_low + gate_high) // 2))
        for area in strips[1::2]:
            y = min((area[0][1] + area[1][1]) // 2, (gate_low - rule("M1.b") - RISER_PAD // 2) // 10 * 10)
            terminals.append((drain, (area[0][0] + area[1][0]) // 2, y))
        sources += [(source, area) for area in strips[0::2]]

        top = max([top] + [area[1][1] for area in pins.values()])
        right = max(area[1][0] for area in strips)
        x = right + DEVICE_STEP + GATE_REACH

    # sources down to the bus, whose left end rises on its own
    net = sources[0][0]
    bus_left = min(x for _, x, _ in terminals) - RISER_WIDTH // 2 - 100 - BUS_REACH
    canvas.rect("Metal1", box(bus_left, bus_top - BUS_WIDTH, right, bus_top), net)
    for source, area in sources:
        canvas.rect("Metal1", box(area[0][0], bus_top - BUS_WIDTH, area[1][0], area[1][1]), source)
    terminals.append((net, bus_left + RISER_WIDTH // 2 + 100, bus_top - BUS_WIDTH // 2))

    opening = box(x0 + width, base + width, right + guard_ring.RING_CLEARANCE,
                  max(top, row_y + tallest // 2) + guard_ring.RING_CLEARANCE)
    outer = canvas.ring(cell, "substrate", opening, width, contact_pitch, "VSS")
    return outer, terminals


def layout(design, cell="bias"):
    bias = design.bias
    canvas = Canvas(cell)
    width, _ = guard_ring.size(design)
    groups = devices(design)

    n_ring, n_terminals = ring_of_devices(canvas, design, 0, 0, "n", groups["n"], f"{cell}_ring_n")
    pass_outer, pass_terminals = pass_ring(canvas, design, n_ring[1][0] + RING_GAP, 0, groups["pass"],
                                           f"{cell}_ring_pass")
    p_ring, p_terminals = ring_of_devices(canvas, design, pass_outer[1][0] + RING_GAP, 0, "p", groups["p"],
                                          f"{cell}_ring_p")

    # reference resistor right of the n-well ring, heads on top
    resistor_width = snap(bias.resistor_width * 1000)
    count, bar_length = bars(bias.resistor_length)
    resistor_x = p_ring[1][0] + RING_GAP + RESISTOR_MARGIN
    head_y = RESISTOR_MARGIN + bar_length
    first, last = rppd(canvas, resistor_x, head_y, resistor_width, bar_length, count, up=False,
                       pitch=resistor_width + RESISTOR_SPACE)
    heads = [(net, (head[0][0] + head[1][0]) // 2, (head[0][1] + head[1][1]) // 2)
             for net, head in (("TOP", first), ("BIAS", last))]
    right = resistor_x + (count - 1) * (resistor_width + RESISTOR_SPACE) + resistor_width + RESISTOR_MARGIN

    # every net on its own track above everything
    nets = INPUTS + ["ENB"] + [f"NB{bit}" for bit in range(LOAD_SLICES)] + ["TOP"] + OUTPUTS
    track_base = max(n_ring[1][1], pass_outer[1][1], p_ring[1][1], head_y + RESISTOR_MARGIN) + TRACK_PITCH
    tracks = {net: track_base + index * TRACK_PITCH for index, net in enumerate(nets)}
    spans = {}
    rise(canvas, groups["n"], n_terminals, tracks.get, spans)
    rise(canvas, groups["p"], p_terminals, tracks.get, spans)
    for net, x, y in pass_terminals + heads:
        riser(canvas, net, x, y, tracks[net])
        spans.setdefault(net, []).append(x)

    # inputs run out to the left edge and outputs to the right, each with its pin at that end
    left = n_ring[0][0]
    for net, xs in spans.items():
        y = tracks[net]
        low, high = min(xs) - 300, max(xs) + 300
        if net in INPUTS:
            low = left
        if net in OUTPUTS:
            high = right
        canvas.rect("Metal2", box(low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2), net)
        if net in INPUTS:
            canvas.pin(net, "Metal2", box(low, y - TRACK_WIDTH // 2, low + PIN_LENGTH, y + TRACK_WIDTH // 2))
        elif net in OUTPUTS:
            canvas.pin(net, "Metal2", box(high - PIN_LENGTH, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2))

    # the two substrate rings joined along their bottom edges
    canvas.rect("Metal1", box(n_ring[1][0] - width // 2, 0, pass_outer[0][0] + width // 2, width), "VSS")

    canvas.pin("VSS", "Metal1", box(n_ring[0][0], n_ring[0][1], n_ring[1][0], n_ring[0][1] + width))
    canvas.pin("VDD", "Metal1", box(p_ring[0][0], p_ring[0][1], p_ring[1][0], p_ring[0][1] + width))
    return canvas.designs()
