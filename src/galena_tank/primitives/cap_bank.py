"""Binary-weighted MIM bank with NMOS switches, rppd bias resistors and the fixed MIM."""

import numpy as np
import laygo2.object as lo
from laygo2.object.database import Design

from ..design import INVERTER_LENGTH_UM, INVERTER_N_WIDTH_UM, INVERTER_P_WIDTH_UM, rppd_bars
from ..tech.rules import rule
from ..tech.templates import LIBRARY, STRIP_WIDTH, mos, snap, via
from .guard_ring import RING_CLEARANCE, ring_design
from .guard_ring import size as ring_size


def box(x0, y0, x1, y1):
    return np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], dtype=int)


class Canvas:
    """One laygo2 Design drawn flat, with MOS rows, via stacks and guard ring subcells."""

    def __init__(self, name):
        self.design = Design(name=name, libname=LIBRARY)
        self.subcells = {}
        self.ring_boxes = []
        self.count = 0

    def _name(self, kind):
        self.count += 1
        return f"{kind}{self.count}"

    def rect(self, layer, area, net=None):
        area = box(*np.asarray(area).flatten())
        if np.any(area % 5):
            raise ValueError(f"{layer} {area.tolist()} is off the 5 nm grid")
        self.design.append(lo.Rect(xy=area, layer=[layer, "drawing"], name=self._name("R"), netname=net))
        return area

    def pin(self, net, layer, area):
        area = box(*np.asarray(area).flatten())
        self.design.append(lo.Pin(xy=area, layer=[layer, "pin"], name=net, netname=net))

    def via(self, bottom, top, centre, width=0, height=0):
        # centres on 10 nm and even sizes keep every cut and pad on the 5 nm grid
        stack = via.generate(name=self._name("V"), params={"bottom": bottom, "top": top,
                                                           "width": int(width) // 20 * 20,
                                                           "height": int(height) // 20 * 20})
        stack.xy = np.array(centre, dtype=int) // 10 * 10
        self.design.append(stack)
        return stack

    def mos(self, params, xy, transform="R0"):
        """A MOS row at xy; its pins as absolute boxes."""
        row = mos.generate(name=self._name("M"), params=params, transform=transform)
        row.xy = np.array(xy, dtype=int)
        self.design.append(row)
        return {name: box(*np.asarray(pin.xy).flatten()) for name, pin in row.pins.items()}

    def ring(self, cell, kind, opening, width, contact_pitch, net):
        """A guard ring subcell around an opening; its outer box."""
        (x0, y0), (x1, y1) = np.asarray(opening, dtype=int)
        params = {"kind": kind, "width": width, "contact_pitch": contact_pitch,
                  "inner_width": int(x1 - x0), "inner_height": int(y1 - y0), "netname": net}
        if cell not in self.subcells:
            self.subcells[cell] = ring_design(cell, params)
        outer = box(x0 - width, y0 - width, x1 + width, y1 + width)
        instance = lo.Instance(xy=outer[0], libname=LIBRARY, cellname=cell, name=self._name("RING"),
                               unit_size=outer[1] - outer[0])
        self.design.append(instance)
        self.ring_boxes.append(outer)
        return outer

    def designs(self):
        return list(self.subcells.values()) + [self.design]


class Flipped:
    """A canvas turned over about y = 0 and moved to dy. A generator draws on it in its own coordinates,
    and every box it gets back is in those coordinates too."""

    def __init__(self, canvas, dy):
        if dy % 10:
            raise ValueError(f"a turned-over row at {dy} nm is off the 10 nm grid of the via centres")
        self.canvas = canvas
        self.dy = dy

    def flip(self, area):
        (x0, y0), (x1, y1) = np.asarray(area, dtype=int)
        return box(x0, self.dy - y0, x1, self.dy - y1)

    def rect(self, layer, area, net=None):
        return self.flip(self.canvas.rect(layer, self.flip(area), net))

    def pin(self, net, layer, area):
        self.canvas.pin(net, layer, self.flip(area))

    def via(self, bottom, top, centre, width=0, height=0):
        x, y = np.asarray(centre, dtype=int) // 10 * 10
        return self.canvas.via(bottom, top, (x, self.dy - y), width, height)

    def mos(self, params, xy, transform="R0"):
        if transform != "R0":
            raise ValueError("a turned-over row draws its MOS rows upright")
        pins = self.canvas.mos(params, (xy[0], self.dy - xy[1]), "MX")
        return {name: self.flip(area) for name, area in pins.items()}

    def ring(self, cell, kind, opening, width, contact_pitch, net):
        return self.flip(self.canvas.ring(cell, kind, self.flip(opening), width, contact_pitch, net))


# bank floorplan, nm
TRACK_WIDTH = 300
TRACK_PITCH = 600
LINK_WIDTH = 600
GATE_REACH = 1000
PLATE_ENCLOSURE = 600
VMIM = 420
VMIM_SPACE = 840
VMIM_ENCLOSURE = 360
BUS_HEIGHT = 3000
BAR_PITCH = 1000
GAP = 600
# SalBlock to Cont, exactly (Rppd.c); pSD and EXTBlock around GatPoly (Rppd.b, Rppd.d)
SALBLOCK_TO_CONT = 200
RPPD_ENCLOSURE = 180


def bars(length):
    """Bar count and bar length in nm of an rppd of length um."""
    count = rppd_bars(length)
    return count, snap(length * 1000 / count)


def cmim(canvas, x0, y0, width, length):
    """MIM over its Metal5 plate, with the Vmim array up to the TopMetal1 top plate; returns plate and top."""
    mim = canvas.rect("MIM", box(x0, y0, x0 + width, y0 + length))
    plate = canvas.rect("Metal5", box(x0 - PLATE_ENCLOSURE, y0 - PLATE_ENCLOSURE,
                                      x0 + width + PLATE_ENCLOSURE, y0 + length + PLATE_ENCLOSURE))
    counts = []
    for size in (width, length):
        count = (size - 2 * VMIM_ENCLOSURE + VMIM_SPACE) // (VMIM + VMIM_SPACE)
        # keep the TopMetal1 enclosure of the cuts inside the MIM
        while count > 1 and (size - (count * (VMIM + VMIM_SPACE) - VMIM_SPACE)) // 2 < rule("TV1.d"):
            count -= 1
        counts.append(int(count))
    span = [count * (VMIM + VMIM_SPACE) - VMIM_SPACE for count in counts]
    start = [x0 + (width - span[0]) // 2 // 10 * 10, y0 + (length - span[1]) // 2 // 10 * 10]
    for column in range(counts[0]):
        for row in range(counts[1]):
            x = start[0] + column * (VMIM + VMIM_SPACE)
            y = start[1] + row * (VMIM + VMIM_SPACE)
            canvas.rect("Vmim", box(x, y, x + VMIM, y + VMIM))
    enclosure = rule("TV1.d")
    top = box(start[0] - enclosure, start[1] - enclosure, start[0] + span[0] + enclosure, start[1] + span[1] + enclosure)
    canvas.rect("TopMetal1", top)
    return mim, plate, top


def rppd(canvas, x0, y0, width, length, count, up=True, pitch=BAR_PITCH):
    """Bars of rppd from y0 upwards (or downwards), joined in series; the two end heads' Metal1."""
    sign = 1 if up else -1
    cont = rule("Cnt.a")
    head = SALBLOCK_TO_CONT + cont + rule("Cnt.d")
    right = x0 + (count - 1) * pitch + width
    far = y0 + sign * length

    def span(a, b):
        return min(a, b), max(a, b)

    grow = RPPD_ENCLOSURE
    low, high = span(y0 - sign * (head + grow), far + sign * (head + grow))
    canvas.rect("pSD", box(x0 - grow, low, right + grow, high))
    canvas.rect("EXTBlock", box(x0 - grow, low, right + grow, high))
    low, high = span(y0, far)
    canvas.rect("SalBlock", box(x0 - 200, low, right + 200, high))
    heads = []
    for index in range(count):
        x = x0 + index * pitch
        canvas.rect("PolyRes", box(x, y0, x + width, far))
        pair = []
        for base, direction in ((y0, -sign), (far, sign)):
            canvas.rect("GatPoly", box(x, base, x + width, base + direction * head))
            near = base + direction * SALBLOCK_TO_CONT
            centre = x + width // 2
            cut = box(centre - cont // 2, near, centre + cont // 2, near + direction * cont)
            canvas.rect("Cont", cut)
            metal = box(cut[0][0] - 50, cut[0][1] - 50, cut[1][0] + 50, cut[1][1] + 50)
            pair.append(metal)
        heads.append(pair)
    # series joins alternate between the far and near ends
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        left, right_head = heads[index][end], heads[index + 1][end]
        canvas.rect("Metal1", box(left[0][0], left[0][1], right_head[1][0], right_head[1][1]))
    for index in (0, count - 1):
        canvas.rect("Metal1", heads[index][0])
    return heads[0][0], heads[-1][0]


def _tracks(bits):
    """Metal4 track centres: B0..B3 then NB0..NB3."""
    names = [f"B{bit}" for bit in range(bits)] + [f"NB{bit}" for bit in range(bits)]
    first = -(len(names) - 1) * TRACK_PITCH // 2
    return {name: first + index * TRACK_PITCH for index, name in enumerate(names)}


def _to_track(canvas, x, y_from, track_y, net, bottom="Metal1"):
    """Metal3 from a Metal1 point down or up to a Metal4 track."""
    canvas.via(bottom, "Metal3", (x, y_from), TRACK_WIDTH, TRACK_WIDTH + 100)
    canvas.rect("Metal3", box(x - TRACK_WIDTH // 2, min(y_from, track_y) - 150,
                              x + TRACK_WIDTH // 2, max(y_from, track_y) + 150), net)
    canvas.via("Metal3", "Metal4", (x, track_y), 500, TRACK_WIDTH)


def unit(canvas, design, x0, bit, tracks, ring_cell):
    """One differential unit; returns its ring's outer box and x extent."""
    bank = design.cap_bank
    width, pitch = ring_size(design)
    finger = snap(bank.switch_finger_width * 1000)
    params = {"type": "n", "finger_width": finger, "length": snap(bank.switch_length * 1000),
              "fingers": bank.switch_fingers}
    row_x = x0 + width + RING_CLEARANCE + GATE_REACH + 400
    pins = canvas.mos(params, (row_x, -finger // 2))
    strips = sorted((area for name, area in pins.items() if name.startswith("SD")), key=lambda area: area[0][0])
    gates = [area for name, area in pins.items() if name.startswith("G")]

    # gate bar out to the left, then down to the bit's track
    gate_low, gate_high = gates[0][0][1], gates[0][1][1]
    gate_left = strips[0][0][0] - GATE_REACH
    canvas.rect("Metal1", box(gate_left, gate_low, max(area[1][0] for area in gates), gate_high), f"B{bit}")
    gate_x = gate_left + TRACK_WIDTH // 2 + 100
    _to_track(canvas, gate_x, (gate_low + gate_high) // 2, tracks[f"B{bit}"], f"B{bit}")

    # SP strips rise to a bar above the gates and SN strips drop to a bar below, so that no
    # wire of one node runs over the other's strips
    strip_low, strip_high = strips[0][0][1], strips[0][1][1]
    bar_low = gate_high + 300
    levels = {"SP": (bar_low, bar_low + 400, strip_high - 200), "SN": (-bar_low - 400, -bar_low, strip_low + 200)}

    top = bar_low + 400
    opening = box(x0 + width, -top - RING_CLEARANCE, strips[-1][1][0] + RING_CLEARANCE, top + RING_CLEARANCE)
    outer = canvas.ring(ring_cell, "substrate", opening, width, pitch, "VSS")

    link_x = outer[1][0] + GAP
    bands = {}
    for name, (low, high, via_y) in levels.items():
        bands[name] = canvas.rect("Metal2", box(strips[0][0][0], low, link_x + LINK_WIDTH, high), f"{name}{bit}")
    for index, area in enumerate(strips):
        name = "SP" if index % 2 == 0 else "SN"
        low, high, via_y = levels[name]
        centre = (area[0][0] + area[1][0]) // 2
        canvas.via("Metal1", "Metal2", (centre, via_y), STRIP_WIDTH, 400)
        canvas.rect("Metal2", box(centre - STRIP_WIDTH // 2, via_y, centre + STRIP_WIDTH // 2,
                                  high if name == "SP" else low), f"{name}{bit}")

    # each half: cap, link, resistor, mirrored about y = 0
    count, bar_length = bars(bank.bias_length)
    resistor_x = link_x + LINK_WIDTH + GAP + 400
    unit_width = snap(bank.unit_width * 1000)
    unit_length = snap(bank.unit_length * 1000)
    bias_width = snap(bank.bias_width * 1000)
    plate_y = outer[1][1] + 900
    ends = {}
    for sign, node, out in ((1, "SP", "OUTP"), (-1, "SN", "OUTN")):
        mim_x = x0 + PLATE_ENCLOSURE
        mim_y = plate_y + PLATE_ENCLOSURE if sign > 0 else -plate_y - PLATE_ENCLOSURE - unit_length
        _, plate, top_plate = cmim(canvas, mim_x, mim_y, unit_width, unit_length)
        near = plate[0][1] if sign > 0 else plate[1][1]
        tab = box(plate[1][0] - 100, near, link_x + LINK_WIDTH + 100, near + sign * 1400)
        canvas.rect("Metal5", tab)
        stack_y = near + sign * 700
        canvas.via("Metal2", "Metal5", (link_x + LINK_WIDTH // 2, stack_y), LINK_WIDTH, 1200)
        band_area = bands[node]
        band_edge = band_area[0][1] if sign > 0 else band_area[1][1]
        canvas.rect("Metal2", box(link_x, band_edge, link_x + LINK_WIDTH, stack_y + sign * 600), f"{node}{bit}")

        start = plate_y if sign > 0 else -plate_y
        first, last = rppd(canvas, resistor_x, start, bias_width, bar_length, count, up=sign > 0)
        head_y = (first[0][1] + first[1][1]) // 2
        canvas.via("Metal1", "Metal2", ((first[0][0] + first[1][0]) // 2, head_y), 260, 400)
        canvas.rect("Metal2", box(link_x, head_y - 200, (first[0][0] + first[1][0]) // 2 + 150, head_y + 200),
                    f"{node}{bit}")
        ends[sign] = (last, head_y)
        ends[(sign, "top")] = (top_plate, out)

    # both resistors' far ends on one Metal3 line through the NB track
    (last, head_y), (_, low_y) = ends[1], ends[-1]
    x = (last[0][0] + last[1][0]) // 2
    for y in (head_y, low_y):
        canvas.via("Metal1", "Metal3", (x, y), TRACK_WIDTH, TRACK_WIDTH + 100)
    canvas.rect("Metal3", box(x - TRACK_WIDTH // 2, low_y - 200, x + TRACK_WIDTH // 2, head_y + 200), f"NB{bit}")
    canvas.via("Metal3", "Metal4", (x, tracks[f"NB{bit}"]), 500, TRACK_WIDTH)

    right = resistor_x + (count - 1) * BAR_PITCH + bias_width + 180 + GAP
    return outer, right, [ends[(1, "top")], ends[(-1, "top")]]


def inverters(canvas, design, x0, kind, tracks, ring_cell):
    """The four bit inverters' NMOS or PMOS in one ring; returns the ring's outer box."""
    bank = design.cap_bank
    width, pitch = ring_size(design)
    device_width = snap((INVERTER_N_WIDTH_UM if kind == "n" else INVERTER_P_WIDTH_UM) * 1000)
    params = {"type": kind, "finger_width": device_width, "length": snap(INVERTER_LENGTH_UM * 1000), "fingers": 1}
    rail = "VSS" if kind == "n" else "VDD"
    step = GATE_REACH + 2400
    x = x0 + width + RING_CLEARANCE + GATE_REACH + 600
    rows = []
    for bit in range(bank.bits):
        pins = canvas.mos(params, (x, -device_width // 2))
        source, drain = sorted((pins["SD0"], pins["SD1"]), key=lambda area: area[0][0])
        gate = pins["G0"]
        rows.append((bit, source, drain, gate))
        x = drain[1][0] + step
    top = max(max(gate[1][1], drain[1][1]) for _, _, drain, gate in rows)
    opening = box(x0 + width, -top - RING_CLEARANCE, rows[-1][2][1][0] + RING_CLEARANCE, top + RING_CLEARANCE)
    outer = canvas.ring(ring_cell, "substrate" if kind == "n" else "nwell", opening, width, pitch, rail)
    for bit, source, drain, gate in rows:
        # source down to the ring
        canvas.rect("Metal1", box(source[0][0], opening[0][1] - width // 2, source[1][0], source[1][1]), rail)
        gate_left = source[0][0] - GATE_REACH
        canvas.rect("Metal1", box(gate_left, gate[0][1], gate[1][0], gate[1][1]), f"B{bit}")
        gate_x = gate_left + TRACK_WIDTH // 2 + 100
        _to_track(canvas, gate_x, (gate[0][1] + gate[1][1]) // 2, tracks[f"B{bit}"], f"B{bit}")
        drain_x = (drain[0][0] + drain[1][0]) // 2
        _to_track(canvas, drain_x, (drain[0][1] + drain[1][1]) // 2, tracks[f"NB{bit}"], f"NB{bit}")
    return outer


def fixed(canvas, design, x0, plate_y, outp_bus, outn_bus):
    """The fixed MIM in two halves, one each way round; returns the right edge and the top plates."""
    bank = design.cap_bank
    fixed_width = snap(bank.fixed_width * 1000)
    fixed_length = snap(bank.fixed_length * 1000)
    strap = 1800
    left_strap = x0
    mim_x = x0 + strap + 1200 + PLATE_ENCLOSURE
    right_strap = mim_x + fixed_width + PLATE_ENCLOSURE + 1200
    tops = []
    for sign, strap_x in ((1, right_strap), (-1, left_strap)):
        mim_y = plate_y + PLATE_ENCLOSURE if sign > 0 else -plate_y - PLATE_ENCLOSURE - fixed_length
        _, plate, top_plate = cmim(canvas, mim_x, mim_y, fixed_width, fixed_length)
        tops.append((top_plate, "OUTP" if sign > 0 else "OUTN"))
        # bottom plate across to the other side's bus
        far_bus = outn_bus if sign > 0 else outp_bus
        near = plate[1][1] if sign > 0 else plate[0][1]
        canvas.rect("Metal5", box(min(plate[1][0], strap_x), near - sign * 1800, max(plate[0][0], strap_x + strap), near))
        bus_y = (far_bus[0][1] + far_bus[1][1]) // 2
        canvas.rect("Metal5", box(strap_x, near, strap_x + strap, bus_y))
        canvas.via("Metal5", "TopMetal2", (strap_x + strap // 2, bus_y), strap, far_bus[1][1] - far_bus[0][1])
    return right_strap + strap, tops


# a lower row starts this far right of the n-type inverter ring's left edge, past its VSS drop
LOWER_ROW_INSET = 2400
# Metal3 joins of a lower row's bit tracks, left of the bank
JOIN_PITCH = 800
JOIN_FIRST = 1000
# OUTP bus joins of two rows, TopMetal2, clear of the OUTN bus between them
OUTP_JOIN_GAP = 3000


def row_bits(bits, rows):
    """The bit of each unit, row by row from the top. Two rows split every bit but B0 evenly."""
    if rows == 1:
        return [[bit for bit in reversed(range(bits)) for _ in range(2 ** bit)]]
    upper = [bit for bit in reversed(range(1, bits)) for _ in range(2 ** (bit - 1))]
    return [upper, upper + [0]]


def _units(canvas, design, x, bits, tracks, cell):
    rings, tops = [], []
    for bit in bits:
        outer, x, plates = unit(canvas, design, x, bit, tracks, f"{cell}_ring_switch")
        rings.append(outer)
        tops += plates
    return rings, tops, x


def _join_rings(canvas, rings, width):
    """Substrate rings joined on Metal1 along the row's centre line."""
    for left, right in zip(rings, rings[1:]):
        canvas.rect("Metal1", box(left[1][0] - width // 2, -300, right[0][0] + width // 2, 300), "VSS")


def _plates_to_buses(canvas, tops, buses):
    for plate, net in tops:
        canvas.via("TopMetal1", "TopMetal2", ((plate[0][0] + plate[1][0]) // 2, (plate[0][1] + plate[1][1]) // 2),
                   plate[1][0] - plate[0][0], plate[1][1] - plate[0][1])
        bus = buses[net]
        low = min(plate[0][1], bus[0][1])
        high = max(plate[1][1], bus[1][1])
        canvas.rect("TopMetal2", box(plate[0][0], low, plate[1][0], high), net)


def _buses(extent_y, left, right):
    return {"OUTP": box(left, extent_y + 2000, right, extent_y + 2000 + BUS_HEIGHT),
            "OUTN": box(left, -extent_y - 2000 - BUS_HEIGHT, right, -extent_y - 2000)}


def layout(design, cell="cap_bank"):
    bank = design.cap_bank
    canvas = Canvas(cell)
    tracks = _tracks(bank.bits)
    width, _ = ring_size(design)
    plan = row_bits(bank.bits, bank.rows)

    p_ring = inverters(canvas, design, 0, "p", tracks, f"{cell}_ring_p")
    n_ring = inverters(canvas, design, p_ring[1][0] + 2000, "n", tracks, f"{cell}_ring_n")
    rings, tops, x = _units(canvas, design, n_ring[1][0] + GAP, plan[0], tracks, cell)
    _join_rings(canvas, [n_ring] + rings, width)

    # buses above and below everything
    extent_y = max(area[1][1] for area, _ in tops) + 1400
    plate_y = rings[0][1][1] + 900
    first = rings[0][0][0]
    if len(plan) == 1:
        buses = _buses(extent_y, first, first)
        right, fixed_tops = fixed(canvas, design, x + 1000, plate_y, buses["OUTP"], buses["OUTN"])
        tops += fixed_tops
        for net, area in buses.items():
            area[1][0] = right
            canvas.rect("TopMetal2", area, net)
            canvas.pin(net, "TopMetal2", box(area[0][0], area[0][1], area[0][0] + 3000, area[1][1]))
        _plates_to_buses(canvas, tops, buses)
        for name, y in tracks.items():
            canvas.rect("Metal4", box(0, y - TRACK_WIDTH // 2, x, y + TRACK_WIDTH // 2), name)
    else:
        _lower_row(canvas, design, cell, plan[1], tracks, n_ring, rings, tops, x, extent_y, plate_y)

    for name, y in tracks.items():
        if not name.startswith("NB"):
            canvas.pin(name, "Metal4", box(0, y - TRACK_WIDTH // 2, 1000, y + TRACK_WIDTH // 2))
    for ring, net in ((p_ring, "VDD"), (n_ring, "VSS")):
        canvas.pin(net, "Metal1", box(ring[0][0], ring[0][1], ring[1][0], ring[0][1] + width))
    return canvas.designs()


def _lower_row(canvas, design, cell, bits, tracks, n_ring, rings, tops, x, extent_y, plate_y):
    """The second row turned over under the first. The two share the OUTN bus between them, and their OUTP
    buses are joined at both ends and their bit tracks at the left."""
    width, _ = ring_size(design)
    # the lower row's OUTN bus, turned over, lands on the upper row's
    dy = -(2 * (extent_y + 2000) + BUS_HEIGHT)
    lower = Flipped(canvas, dy)
    start = n_ring[0][0] + LOWER_ROW_INSET
    lower_rings, lower_tops, lower_x = _units(lower, design, start, bits, tracks, cell)
    if max(area[1][1] for area, _ in lower_tops) + 1400 != extent_y:
        raise ValueError("the two rows' units differ in height")
    _join_rings(lower, lower_rings, width)

    # the lower row's substrate rings to the n-type inverter ring, down its left edge
    drop_x = n_ring[0][0] + 400
    canvas.rect("Metal1", box(drop_x, dy - 300, drop_x + 1000, n_ring[0][1] + width // 2), "VSS")
    lower.rect("Metal1", box(drop_x, -300, lower_rings[0][0][0] + width // 2, 300), "VSS")

    lower_buses = _buses(extent_y, start, start)
    right, fixed_tops = fixed(lower, design, lower_x + 1000, plate_y, lower_buses["OUTP"], lower_buses["OUTN"])
    lower_tops += fixed_tops
    right = max(right, x)
    join_left = start - OUTP_JOIN_GAP - BUS_HEIGHT
    join_right = right + OUTP_JOIN_GAP
    upper_buses = _buses(extent_y, join_left, join_right + BUS_HEIGHT)
    lower_buses["OUTP"] = box(join_left, lower_buses["OUTP"][0][1], join_right + BUS_HEIGHT, lower_buses["OUTP"][1][1])
    upper_buses["OUTN"] = box(start, upper_buses["OUTN"][0][1], right, upper_buses["OUTN"][1][1])
    lower_buses["OUTN"] = lower.flip(upper_buses["OUTN"])
    for net in ("OUTP", "OUTN"):
        canvas.rect("TopMetal2", upper_buses[net], net)
    lower.rect("TopMetal2", lower_buses["OUTP"], "OUTP")
    for join_x in (join_left, join_right):
        canvas.rect("TopMetal2", box(join_x, upper_buses["OUTP"][1][1], join_x + BUS_HEIGHT,
                                     lower.flip(lower_buses["OUTP"])[0][1]), "OUTP")
    first = rings[0][0][0]
    for net, area in upper_buses.items():
        canvas.pin(net, "TopMetal2", box(first, area[0][1], first + 3000, area[1][1]))
    _plates_to_buses(canvas, tops, upper_buses)
    _plates_to_buses(lower, lower_tops, lower_buses)

    # bit tracks over each row, the lower row's joined to the upper's on Metal3 left of the bank
    for index, (name, y) in enumerate(tracks.items()):
        join_x = -JOIN_FIRST - index * JOIN_PITCH
        canvas.rect("Metal4", box(join_x - 250, y - TRACK_WIDTH // 2, x, y + TRACK_WIDTH // 2), name)
        lower.rect("Metal4", box(join_x - 250, y - TRACK_WIDTH // 2, lower_x, y + TRACK_WIDTH // 2), name)
        far = dy - y
        canvas.rect("Metal3", box(join_x - TRACK_WIDTH // 2, min(y, far) - 150, join_x + TRACK_WIDTH // 2,
                                  max(y, far) + 150), name)
        canvas.via("Metal3", "Metal4", (join_x, y), 500, TRACK_WIDTH)
        canvas.via("Metal3", "Metal4", (join_x, far), 500, TRACK_WIDTH)
