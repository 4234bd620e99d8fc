"""A ring stage's switched loads: a fixed rppd and four binary slices a side, each slice under a PMOS switch."""
from ..design import LOAD_SLICES
from ..tech.rules import rule
from ..tech.templates import GATE_PAD_HEIGHT, snap
from . import guard_ring
from .cap_bank import Canvas, bars, box, rppd
from .tail_mirror import RESISTOR_MARGIN, RING_GAP, RISER_WIDTH, TRACK_PITCH, TRACK_WIDTH, ring_of_devices, riser

# floorplan, nm
BAR_SPACE = 500
RESISTOR_SPACE = 1000
# SalBlock reaches this far past the bars, pSD and EXTBlock a little less
RESISTOR_REACH = 200
# the outer substrate ring stays this far from everything it encloses
OUTER_CLEARANCE = 1000
# resistor heads sit this far under the top of the switch ring, so that VDD reaches its side
HEAD_DROP = 1200
OUT_RISE = 1100
PIN_LENGTH = 1000
# height of the Metal1 pad under a riser
RISER_PAD = RISER_WIDTH + 100

SIDES = "PN"


def switches(design):
    """The eight switches, P3 at the left edge to N3 at the right, so that each side's drains stay on its half."""
    load = design.load
    finger = snap(load.switch_finger_width * 1000)
    length = snap(load.switch_length * 1000)

    def device(side, bit):
        params = {"type": "p", "finger_width": finger, "length": length, "fingers": 2 ** bit}
        return f"S{side}{bit}", params, ("VDD", f"B{bit}", f"X{side}{bit}")

    order = [("P", bit) for bit in reversed(range(LOAD_SLICES))] + [("N", bit) for bit in range(LOAD_SLICES)]
    return [device(side, bit) for side, bit in order]


def resistors(design):
    """The resistors of one side from the switches outwards: name, length in um and the nets of the inner and
    outer heads. The slices' output heads face inwards, so that the output track is short."""
    load = design.load
    found = [("RF", load.fixed_length, ("VDD", "OUT"))]
    for bit in reversed(range(LOAD_SLICES)):
        found.append((f"R{bit}", load.slice(bit), ("OUT", f"X{bit}")))
    return found


def _group(design):
    """Each resistor's offset from the group's inner edge, its bar count and bar length; and the group's width."""
    width = snap(design.load.resistor_width * 1000)
    pitch = width + BAR_SPACE
    placed = []
    offset = 0
    for name, length, nets in resistors(design):
        count, bar_length = bars(length)
        span = (count - 1) * pitch + width
        placed.append((name, nets, offset, span, count, bar_length))
        offset += span + RESISTOR_SPACE
    return placed, offset - RESISTOR_SPACE


def rise(canvas, devices, terminals, track_of, spans):
    """Each terminal of ring_of_devices up to its track, which gives a device's gate and then its drains."""
    left = list(terminals)
    for _, params, _ in devices:
        count = 1 + (params["fingers"] + 1) // 2
        own, left = left[:count], left[count:]
        gate_low = own[0][2] - GATE_PAD_HEIGHT // 2
        for index, (net, x, y) in enumerate(own):
            if index:
                # on narrow fingers the riser's pad at the strip's middle would come too near the gate bar
                y = min(y, (gate_low - rule("M1.b") - RISER_PAD // 2) // 10 * 10)
            riser(canvas, net, x, y, track_of(net))
            spans.setdefault(net, []).append(x)
    if left:
        raise ValueError(f"{len(left)} terminals left over after the devices")


def layout(design, cell="load"):
    width, contact_pitch = guard_ring.size(design)
    resistor_width = snap(design.load.resistor_width * 1000)
    pitch = resistor_width + BAR_SPACE
    canvas = Canvas(cell)
    placed, group_width = _group(design)

    # switches in the middle, the two groups mirrored about them
    left_inner = width + OUTER_CLEARANCE + RESISTOR_REACH + group_width
    ring_x = left_inner + RESISTOR_REACH + RING_GAP
    ring, terminals = ring_of_devices(canvas, design, ring_x, 0, "p", switches(design), f"{cell}_ring_p")
    right_inner = ring[0][0] + ring[1][0] - left_inner
    head_y = ring[1][1] - HEAD_DROP

    heads = []
    bottom = head_y
    for name, (inner_net, outer_net), offset, span, count, bar_length in placed:
        for side in SIDES:
            x0 = left_inner - offset - span if side == "P" else right_inner + offset
            first, last = rppd(canvas, x0, head_y, resistor_width, bar_length, count, up=False, pitch=pitch)
            inner, outer = (last, first) if side == "P" else (first, last)
            for net, head in ((inner_net, inner), (outer_net, outer)):
                if net == "OUT":
                    net = f"OUT{side}"
                elif net != "VDD":
                    net = f"X{side}{net[1:]}"
                heads.append((net, side, head))
        bottom = min(bottom, head_y - bar_length)

    # tracks: the outputs just over the heads, then the slice nodes and the bits above the switches
    out_y = head_y + OUT_RISE
    first_track = max(out_y, ring[1][1]) + TRACK_PITCH
    tracks = {f"X{bit}": first_track + bit * TRACK_PITCH for bit in range(LOAD_SLICES)}
    tracks.update({f"B{bit}": first_track + (LOAD_SLICES + bit) * TRACK_PITCH for bit in range(LOAD_SLICES)})

    def track_of(net):
        return out_y if net.startswith("OUT") else tracks[net if net.startswith("B") else f"X{net[2:]}"]

    spans = {}
    for net, side, head in heads:
        x = (head[0][0] + head[1][0]) // 2
        if net == "VDD":
            # the fixed resistor's head straight onto the switch ring's side
            edge = ring[0][0] + width // 2 if side == "P" else ring[1][0] - width // 2
            canvas.rect("Metal1", box(head[0][0], head[0][1], edge, head[1][1]), "VDD")
            continue
        if net.startswith("OUT"):
            canvas.rect("Metal1", box(head[0][0], head[0][1], head[1][0], out_y + TRACK_WIDTH // 2), net)
            canvas.via("Metal1", "Metal2", (x, out_y), head[1][0] - head[0][0], TRACK_WIDTH)
        else:
            riser(canvas, net, x, (head[0][1] + head[1][1]) // 2, track_of(net))
        spans.setdefault(net, []).append(x)
    rise(canvas, switches(design), terminals, track_of, spans)

    # substrate ring round everything, for the resistors' body and VSS
    top = tracks[f"B{LOAD_SLICES - 1}"] + TRACK_WIDTH // 2 + 200
    left, right = width, right_inner + group_width + RESISTOR_REACH + OUTER_CLEARANCE
    low = min(bottom - RESISTOR_MARGIN, ring[0][1])
    opening = box(left, low - OUTER_CLEARANCE, right, top + OUTER_CLEARANCE)
    outer = canvas.ring(f"{cell}_ring_sub", "substrate", opening, width, contact_pitch, "VSS")

    # the bit tracks run out to the left edge for their pins
    for bit in range(LOAD_SLICES):
        spans[f"B{bit}"].append(outer[0][0] + 300)
    for net, xs in spans.items():
        y = track_of(net)
        area = canvas.rect("Metal2", box(min(xs) - 300, y - TRACK_WIDTH // 2, max(xs) + 300, y + TRACK_WIDTH // 2),
                           net)
        if net.startswith("B"):
            canvas.pin(net, "Metal2", box(area[0][0], area[0][1], area[0][0] + PIN_LENGTH, area[1][1]))
        elif net.startswith("OUT"):
            # each output's pin at its outer end, mirrored
            end = area[0][0] if net == "OUTP" else area[1][0] - PIN_LENGTH
            canvas.pin(net, "Metal2", box(end, area[0][1], end + PIN_LENGTH, area[1][1]))

    canvas.pin("VDD", "Metal1", box(ring[0][0], ring[0][1], ring[1][0], ring[0][1] + width))
    canvas.pin("VSS", "Metal1", box(outer[0][0], outer[0][1], outer[1][0], outer[0][1] + width))
    return canvas.designs()
