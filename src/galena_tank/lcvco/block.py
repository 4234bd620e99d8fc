"""lcvco laid out whole: the core cell of pairs, tail, varactor and bank, beside the spiral."""
import numpy as np
import klayout.db as kdb
import laygo2.object as lo

from ..design import need_cross_coupled
from ..primitives import cap_bank, pair, spiral, tail_mirror, varactor
from ..primitives.cap_bank import Canvas, box
from ..tech import gds
from ..tech.export import Writer
from ..tech.templates import LIBRARY

CORE = "lcvco_core"

# core floorplan, nm; the core's axis is x = 0 and its top y = 0
TRUNK_X = 15000
TRUNK_WIDTH = 6000
ROW_GAP = 2000
POWER_GAP = 9000
VSS_X = -32000
VDD_X = -28000
POWER_WIDTH = 2000
RAIL_WIDTH = 1500
TAIL_STRAPS = (-8000, -2000, 4000)
TAIL_STRAP_WIDTH = 2000
# bank column where OUTN drops through on TopMetal1, between the plates of two units
BANK_CROSSING_X = 105840
CROSSING_WIDTH = 3000
# block floorplan, nm
LEAD_DROP = 8000
CORE_BELOW_LEADS = 7000


class BlockError(ValueError):
    """The block cannot be assembled from its cells."""


class Cell:
    """A built subcell's designs with its boxes, read back through the GDS writer."""

    def __init__(self, designs, name):
        self.designs = designs
        self.name = name
        writer = Writer()
        for item in designs:
            writer.add_design(item)
        self.layout = writer.layout
        top = self.layout.cell(name)
        self.bbox = top.bbox()
        self.pins = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != 25:
                continue
            pin_layer = self.layout.find_layer(info.layer, 2)
            for text in top.shapes(index).each():
                point = text.text.trans.disp
                for shape in top.shapes(pin_layer).each_overlapping(kdb.Box(point, point)):
                    self.pins.setdefault(text.text.string, []).append((info.layer, shape.bbox()))
        self.rings = {}
        for instance in top.each_inst():
            self.rings.setdefault(instance.cell.name, []).append(instance.bbox())

    def region(self, layer):
        return gds.region(self.layout, self.layout.cell(self.name), layer).merged()

    def pin(self, net, layer=None):
        found = [area for number, area in self.pins.get(net, []) if layer is None or number == layer]
        if not found:
            raise BlockError(f"{self.name} has no pin {net}" + (f" on layer {layer}" if layer else ""))
        return found[0]


class Placement:
    """A subcell placed at xy, flipped about x when mirrored; maps its boxes into the parent."""

    def __init__(self, cell, xy, mirrored=False):
        self.cell = cell
        self.xy = np.array(xy, dtype=int)
        self.mirrored = mirrored

    def map(self, area):
        x0, y0, x1, y1 = area.left, area.bottom, area.right, area.top
        if self.mirrored:
            y0, y1 = -y1, -y0
        return box(x0 + self.xy[0], y0 + self.xy[1], x1 + self.xy[0], y1 + self.xy[1])

    @property
    def bbox(self):
        return self.map(self.cell.bbox)

    def pin(self, net):
        return self.map(self.cell.pin(net))

    def instance(self, name):
        return lo.Instance(xy=self.xy, libname=LIBRARY, cellname=self.cell.name, name=name,
                           transform="MX" if self.mirrored else "R0")


def _kbox(x0, y0, x1, y1):
    return kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))


def _centre(cell):
    return -(cell.bbox.left + cell.bbox.right) // 2


def _stack(canvas, bottom, top, area):
    (x0, y0), (x1, y1) = area
    canvas.via(bottom, top, ((x0 + x1) // 2, (y0 + y1) // 2), x1 - x0, y1 - y0)


def _tap(x, band, width=TRUNK_WIDTH - 1000):
    """The part of a band under a trunk."""
    return box(x - width // 2, band[0][1], x + width // 2, band[1][1])


def core(design, cell=CORE):
    need_cross_coupled(design, cell)
    canvas = Canvas(cell)
    cells = {
        "pair_p": Cell(pair.layout(design, "pair_p"), "pair_p"),
        "pair_n": Cell(pair.layout(design, "pair_n"), "pair_n"),
        "tail_mirror": Cell(tail_mirror.layout(design, "tail_mirror"), "tail_mirror"),
        "varactor": Cell(varactor.layout(design, "varactor"), "varactor"),
        "cap_bank": Cell(cap_bank.layout(design, "cap_bank"), "cap_bank"),
    }

    # rows from the top down: PMOS pair, NMOS pair, tail mirror turned over, varactor, bank
    placed = {}
    y = -ROW_GAP // 2
    for name in ("pair_p", "pair_n", "tail_mirror", "varactor"):
        item = cells[name]
        mirrored = name == "tail_mirror"
        top = -item.bbox.bottom if mirrored else item.bbox.top
        placed[name] = Placement(item, (_centre(item), y - top), mirrored)
        y = placed[name].bbox[0][1] - ROW_GAP
    bank = cells["cap_bank"]
    bank_y = y - POWER_GAP - bank.bbox.top
    placed["cap_bank"] = Placement(bank, (TRUNK_X - BANK_CROSSING_X, bank_y))
    for name, item in placed.items():
        canvas.design.append(item.instance(f"X{name}"))

    _tank(canvas, placed)
    _tail(canvas, placed)
    _power(canvas, placed)

    ports = core_ports(design, placed)
    for net, (layer, area) in ports.items():
        canvas.pin(net, layer, area)

    designs = []
    for item in cells.values():
        designs += item.designs
    return designs + [canvas.design], ports


def core_ports(design, placed):
    """Layer and box of every port of the core, in the core's coordinates."""
    pp = placed["pair_p"]
    trunk_top = -ROW_GAP // 2
    ports = {}
    for net, x in (("OUTP", -TRUNK_X), ("OUTN", TRUNK_X)):
        ports[net] = ("TopMetal2", box(x - TRUNK_WIDTH // 2, trunk_top - 2000, x + TRUNK_WIDTH // 2, trunk_top))
    ports["VTUNE"] = ("Metal2", placed["varactor"].pin("VTUNE"))
    ports["EN"] = ("Metal2", placed["tail_mirror"].pin("EN"))
    for bit in range(design.cap_bank.bits):
        ports[f"B{bit}"] = ("Metal4", placed["cap_bank"].pin(f"B{bit}"))
    ports["VDD"] = ("Metal2", box(VDD_X - POWER_WIDTH // 2, pp.bbox[0][1], VDD_X + POWER_WIDTH // 2, pp.bbox[1][1]))
    ports["VSS"] = ("Metal1", box(VSS_X - POWER_WIDTH // 2, pp.bbox[0][1], VSS_X + POWER_WIDTH // 2, pp.bbox[1][1]))
    return ports


def _tank(canvas, placed):
    """OUTP and OUTN trunks on TopMetal2 from the core's top down to the bank's buses."""
    bank = placed["cap_bank"]
    outp_bus, outn_bus = bank.pin("OUTP"), bank.pin("OUTN")
    top = -ROW_GAP // 2
    crossing_y = outp_bus[1][1] + 4000

    canvas.rect("TopMetal2", box(-TRUNK_X - TRUNK_WIDTH // 2, outp_bus[0][1], -TRUNK_X + TRUNK_WIDTH // 2, top), "OUTP")
    canvas.rect("TopMetal2", box(TRUNK_X - TRUNK_WIDTH // 2, crossing_y - 1000, TRUNK_X + TRUNK_WIDTH // 2, top), "OUTN")

    # OUTN passes under the OUTP bus on TopMetal1, in the gap between two units' plates
    half = CROSSING_WIDTH // 2
    canvas.rect("TopMetal1", box(TRUNK_X - half, outn_bus[0][1], TRUNK_X + half, crossing_y + half), "OUTN")
    for y in (crossing_y, (outn_bus[0][1] + outn_bus[1][1]) // 2):
        canvas.via("TopMetal1", "TopMetal2", (TRUNK_X, y), CROSSING_WIDTH, CROSSING_WIDTH)
    bank_tm1 = bank.cell.region("TopMetal1")
    crossing = _kbox(TRUNK_X - half - 1640 - bank.xy[0], outn_bus[0][1] - bank.xy[1],
                     TRUNK_X + half + 1640 - bank.xy[0], outp_bus[1][1] - bank.xy[1])
    plates = bank_tm1.overlapping(kdb.Region(crossing))
    if not plates.is_empty():
        plate = min((shape.bbox() for shape in plates.each()), key=lambda area: area.left)
        raise BlockError(
            f"cap_bank.unit_width, switch_fingers, switch_length, bias_width and bias_length: they size and space "
            f"the bank's units (as does guard_ring.width), and a top plate at x = {plate.left / 1000:g} to "
            f"{plate.right / 1000:g} um of the bank now meets the OUTN crossing, which needs TopMetal1 clear "
            f"from {crossing.left / 1000:g} to {crossing.right / 1000:g} um")

    # each row's tank nodes up to its trunk
    for name in ("pair_p", "pair_n"):
        for net, x in (("OUTP", -TRUNK_X), ("OUTN", TRUNK_X)):
            _stack(canvas, "Metal2", "TopMetal2", _tap(x, placed[name].pin(net)))
    for net, x in (("OUTP", -TRUNK_X), ("OUTN", TRUNK_X)):
        _stack(canvas, "Metal1", "TopMetal2", _tap(x, placed["varactor"].pin(net)))


def _tail(canvas, placed):
    """TAIL straps on Metal3 from the NMOS pair's source band to the mirror's output band."""
    source = placed["pair_n"].cell
    band = placed["pair_n"].map(source.pin("TAIL"))
    mirror = placed["tail_mirror"]
    output = mirror.pin("TAIL")
    metal3 = mirror.cell.region("Metal3")
    for x in TAIL_STRAPS:
        half = TAIL_STRAP_WIDTH // 2
        # the strap's run over the mirror, in the mirror's own coordinates
        ends = sorted((mirror.xy[1] - output[0][1], mirror.xy[1] - band[1][1]))
        reach = _kbox(x - half - 300 - mirror.xy[0], ends[0] - 300, x + half + 300 - mirror.xy[0], ends[1])
        if not (metal3 & kdb.Region(reach)).is_empty():
            raise BlockError(f"a TAIL strap at x = {x} nm meets Metal3 of the mirror")
        canvas.rect("Metal3", box(x - half, output[0][1], x + half, band[1][1]), "TAIL")
        _stack(canvas, "Metal2", "Metal3", box(x - half, band[0][1], x + half, band[1][1]))
        _stack(canvas, "Metal2", "Metal3", box(x - half, output[0][1], x + half, output[1][1]))


def _power(canvas, placed):
    pp, pn, mirror, var, bank = (placed[name] for name in ("pair_p", "pair_n", "tail_mirror", "varactor", "cap_bank"))
    half = POWER_WIDTH // 2
    bank_top = bank.bbox[1][1]
    vss_rail = box(0, bank_top + 1500, 0, bank_top + 1500 + RAIL_WIDTH)
    vdd_rail = box(0, bank_top + 4500, 0, bank_top + 4500 + RAIL_WIDTH)
    top = -ROW_GAP // 2

    # verticals down the left side
    canvas.rect("Metal1", box(VSS_X - half, vss_rail[0][1], VSS_X + half, top), "VSS")
    canvas.rect("Metal2", box(VDD_X - half, vdd_rail[0][1], VDD_X + half, top), "VDD")

    # VDD to the PMOS pair's ring and the mirror's n-well ring
    ring = pp.pin("VDD")
    landing = box(ring[0][0], ring[0][1], ring[0][0] + 2000, ring[1][1])
    canvas.rect("Metal2", box(VDD_X - half, landing[0][1], landing[1][0], landing[1][1]), "VDD")
    _stack(canvas, "Metal1", "Metal2", landing)
    ring = mirror.pin("VDD")
    array = mirror.map(mirror.cell.rings["tail_mirror_ring_array"][0])
    gap_y = array[0][1] - ROW_GAP // 2
    x = ring[0][0] + 2000
    canvas.rect("Metal2", box(VDD_X - half, gap_y - 300, x + 300, gap_y + 300), "VDD")
    canvas.rect("Metal2", box(x - 300, ring[0][1], x + 300, gap_y + 300), "VDD")
    _stack(canvas, "Metal1", "Metal2", box(x - 300, ring[0][1], x + 300, ring[1][1]))

    # VSS: the NMOS pair's ring from the left, then ring to ring down the stack
    rail = pn.pin("VSS")
    width = rail[1][1] - rail[0][1]
    canvas.rect("Metal1", box(VSS_X - half, rail[0][1], rail[0][0] + width, rail[1][1]), "VSS")
    x = -17500
    canvas.rect("Metal1", box(x - half, array[1][1] - width, x + half, rail[1][1]), "VSS")
    reference = mirror.map(mirror.cell.rings["tail_mirror_ring_n"][0])
    rings = [var.map(area) for area in var.cell.rings["varactor_ring"]]
    left = min(rings, key=lambda area: area[0][0])
    canvas.rect("Metal1", box(x - half, left[1][1] - width, x + half, reference[0][1] + width), "VSS")
    for area in rings:
        centre = (area[0][0] + area[1][0]) // 2
        canvas.rect("Metal1", box(centre - half, vss_rail[0][1], centre + half, area[0][1] + width), "VSS")

    # rails above the bank, down onto its inverter rings
    p_ring = bank.map(bank.cell.rings["cap_bank_ring_p"][0])
    n_ring = bank.map(bank.cell.rings["cap_bank_ring_n"][0])
    right = max(area[1][0] for area in rings)
    n_x = (n_ring[0][0] + n_ring[1][0]) // 2
    p_x = p_ring[0][0] + 4000
    canvas.rect("Metal1", box(n_x - half, vss_rail[0][1], right, vss_rail[1][1]), "VSS")
    canvas.rect("Metal1", box(n_x - half, n_ring[1][1] - 1300, n_x + half, vss_rail[1][1]), "VSS")
    canvas.rect("Metal2", box(p_x - half, vdd_rail[0][1], VDD_X + half, vdd_rail[1][1]), "VDD")
    canvas.rect("Metal1", box(p_x - half, p_ring[1][1] - 1300, p_x + half, vdd_rail[1][1]), "VDD")
    _stack(canvas, "Metal1", "Metal2", box(p_x - half, vdd_rail[0][1], p_x + half, vdd_rail[1][1]))
    if n_x - half - 1000 < p_x + half:
        raise BlockError("the bank's VDD and VSS drops overlap")


def block(design, cell="lcvco"):
    core_designs, ports = core(design)
    coil = Cell(spiral.layout(design, "spiral"), "spiral")
    la, lb = coil.pin("LA", 134), coil.pin("LB", 134)
    axis = (la.left + lb.right) // 2
    marker = coil.region("IND").bbox()
    lead_end = la.bottom

    canvas = Canvas(cell)
    spiral_place = Placement(coil, (0, 0))
    canvas.design.append(spiral_place.instance("XL"))
    core_y = lead_end - LEAD_DROP - CORE_BELOW_LEADS + ROW_GAP // 2
    if marker.bottom - (core_y - ROW_GAP // 2) < 20000:
        raise BlockError("the core comes within 20 um of the inductor marker")
    canvas.design.append(lo.Instance(xy=np.array([axis, core_y]), libname=LIBRARY, cellname=CORE, name="XCORE"))

    # leads down and in to the core's trunks, mirrored about the axis
    trunk_top = core_y - ROW_GAP // 2
    jog = lead_end - LEAD_DROP
    for net, lead, x in (("OUTP", la, axis - TRUNK_X), ("OUTN", lb, axis + TRUNK_X)):
        canvas.rect("TopMetal2", box(lead.left, jog, lead.right, lead_end), net)
        canvas.rect("TopMetal2", box(min(lead.left, x - TRUNK_WIDTH // 2), jog, max(lead.right, x + TRUNK_WIDTH // 2),
                                     jog + TRUNK_WIDTH), net)
        canvas.rect("TopMetal2", box(x - TRUNK_WIDTH // 2, trunk_top - 2000, x + TRUNK_WIDTH // 2, jog + TRUNK_WIDTH),
                    net)

    # the spiral's substrate tie to the core's VSS
    tie = coil.pin("VSS")
    below = jog + 1000
    canvas.rect("Metal1", box(tie.left, below, tie.right, tie.bottom), "VSS")
    canvas.rect("Metal1", box(axis + VSS_X - POWER_WIDTH // 2, below, tie.right, below + 2000), "VSS")
    canvas.rect("Metal1", box(axis + VSS_X - POWER_WIDTH // 2, trunk_top - 2000, axis + VSS_X + POWER_WIDTH // 2,
                              below + 2000), "VSS")

    # ports, each labelled over metal of the top cell; OUTP and OUTN on the spiral's leads
    shift = np.array([axis, core_y])
    labels = {net: (layer, area + shift) for net, (layer, area) in ports.items()}
    labels["OUTP"] = ("TopMetal2", box(la.left, lead_end - 2000, la.right, lead_end))
    labels["OUTN"] = ("TopMetal2", box(lb.left, lead_end - 2000, lb.right, lead_end))
    for net, (layer, area) in labels.items():
        canvas.rect(layer, area, net)
        canvas.pin(net, layer, area)
    return core_designs + coil.designs + [canvas.design]


def layout(design, cell):
    if cell == CORE:
        return core(design, cell)[0]
    if cell == "lcvco":
        return block(design, cell)
    raise BlockError(f"no block cell {cell}")
