"""ringvco laid out whole: the stage cells in a row beside the bias cell, wired on Metal4 lines in each stage."""
import klayout.db as kdb

from ..lcvco.block import BlockError, Cell, Placement
from ..netlist import ring_outputs
from ..primitives import bias, load, pair, tail_mirror, varactor
from ..primitives.cap_bank import Canvas, box

STAGE = "ring_stage"
BITS = 4

# stage floorplan, nm; the stage's origin is its lower left corner
STAGE_PITCH = 84000
ROW_GAP = 2000
DEVICE_GAP = 3000
# Metal4 lines between the device row and the load, one pitch each
LINE_PITCH = 1000
LINE_WIDTH = 400
# Each stage joins its own tank nodes on the outer two lines, and the block's ring and VTUNE take the rest.
# The P lines sit above VTUNE and the N lines below it, so that no P line runs beside the N line of its stage,
# whose coupling the differential swing doubles.
LINES = ("OWN_N", "EVEN_N", "ODD_N", "WRAP_N", "VTUNE", "WRAP_P", "ODD_P", "EVEN_P", "OWN_P")
RISER_WIDTH = 300
# the highest line that each riser of a stage may meet, in whichever place of the ring the stage sits
RISER_TOPS = {"OUTN": "WRAP_N", "OUTP": "OWN_P", "INP": "EVEN_P", "INN": "WRAP_P", "VTUNE": "VTUNE"}
# the NMOS pair's inputs and tail leave its bands sideways, to risers this far apart beyond its ring
SIDE_PITCH = 1000
STRAP_WIDTH = 1000
# block floorplan, nm
BIAS_GAP = 9000
RAIL_WIDTH = 2000
STAIR_PITCH = 1000


def _stack(canvas, bottom, top, x, y, width=RISER_WIDTH, height=RISER_WIDTH):
    canvas.via(bottom, top, (x, y), width, height)


def _grid(value):
    return int(value) // 10 * 10


def _centre(area):
    if isinstance(area, kdb.Box):
        return area.center().x, area.center().y
    return (area[0][0] + area[1][0]) // 2, (area[0][1] + area[1][1]) // 2


def _free_x(placed, layers, track, width, keep=500):
    """An x on a track of a placed cell where a via stack of this width meets none of the cell's shapes on layers."""
    cell = placed.cell
    region = kdb.Region()
    for layer in layers:
        region += cell.region(layer)
    low, high = track[0][0] + width // 2 + 100, track[1][0] - width // 2 - 100
    y0, y1 = track[0][1] - placed.xy[1], track[1][1] - placed.xy[1]
    x = low
    while x <= high:
        probe = kdb.Box(int(x - width // 2 - keep - placed.xy[0]), int(y0 - keep),
                        int(x + width // 2 + keep - placed.xy[0]), int(y1 + keep))
        if (region & kdb.Region(probe)).is_empty():
            return x
        x += 50
    raise BlockError(f"{cell.name}: no room on its track from {track[0][0]} to {track[1][0]} nm for a via past "
                     f"{' and '.join(layers)}")


def _cells(design):
    return {
        "pair_n": Cell(pair.layout(design, "pair_n"), "pair_n"),
        "pair_p": Cell(pair.layout(design, "pair_p"), "pair_p"),
        "varactor": Cell(varactor.layout(design, "varactor"), "varactor"),
        "tail_mirror": Cell(tail_mirror.layout(design, "tail_mirror"), "tail_mirror"),
        "load": Cell(load.layout(design, "load"), "load"),
    }


def _line_y(top_of_devices, name):
    return top_of_devices + ROW_GAP + LINES.index(name) * LINE_PITCH + LINE_WIDTH // 2


def stage_floorplan(cells):
    """Where each cell of a stage sits: the mirror at the bottom, the devices above it, the load on top."""
    mirror, load_cell = cells["tail_mirror"], cells["load"]
    placed = {"tail_mirror": Placement(mirror, ((STAGE_PITCH - mirror.bbox.width()) // 2 - mirror.bbox.left,
                                                -mirror.bbox.bottom))}
    row_y = placed["tail_mirror"].bbox[1][1] + ROW_GAP
    names = ("pair_p", "varactor", "pair_n")
    # pair_n last, so that its inputs and tail can leave to the right
    width = sum(cells[name].bbox.width() for name in names) + DEVICE_GAP * (len(names) - 1)
    x = (STAGE_PITCH - width) // 2
    for name in names:
        item = cells[name]
        placed[name] = Placement(item, (x - item.bbox.left, row_y - item.bbox.bottom))
        x += item.bbox.width() + DEVICE_GAP
    devices_top = max(placed[name].bbox[1][1] for name in names)
    lines_top = _line_y(devices_top, LINES[-1]) + LINE_WIDTH // 2
    placed["load"] = Placement(load_cell, ((STAGE_PITCH - load_cell.bbox.width()) // 2 - load_cell.bbox.left,
                                           lines_top + ROW_GAP - load_cell.bbox.bottom))
    return placed, devices_top


def stage(design, cell=STAGE):
    """One stage cell. Its tank nodes, inputs and VTUNE end on Metal3 risers that the block's lines reach."""
    cells = _cells(design)
    placed, devices_top = stage_floorplan(cells)
    canvas = Canvas(cell)
    for name, item in placed.items():
        canvas.design.append(item.instance(f"X{name}"))
    ports = {}

    # tank nodes: a Metal3 riser from each band up through the line channel
    pn, pp, var = placed["pair_n"], placed["pair_p"], placed["varactor"]
    columns = {}
    for name in ("pair_n", "pair_p"):
        band = placed[name].pin("OUTP")
        step = (band[1][0] - band[0][0]) // 3
        for index, net in enumerate(("OUTP", "OUTN")):
            x = _grid(band[0][0] + step * (index + 1))
            pin = placed[name].pin(net)
            _stack(canvas, "Metal2", "Metal3", x, _centre(pin)[1])
            columns.setdefault(net, []).append((x, pin[0][1]))
    for net in ("OUTP", "OUTN"):
        pin = var.pin(net)
        x, y = (_grid(value) for value in _centre(pin))
        _stack(canvas, "Metal1", "Metal3", x, y)
        columns[net].append((x, pin[0][1]))
    pin = var.pin("VTUNE")
    x = _grid(_centre(pin)[0])
    _stack(canvas, "Metal2", "Metal3", x, _centre(pin)[1])
    columns["VTUNE"] = [(x, pin[0][1])]

    # the inputs leave the pair's bands to the right on Metal2 and rise beyond its ring
    ring_right = pn.bbox[1][0]
    for index, net in enumerate(("INP", "INN")):
        pin = pn.pin(net)
        x = ring_right + SIDE_PITCH * (index + 1)
        canvas.rect("Metal2", box(pin[1][0] - 200, pin[0][1], x + RISER_WIDTH // 2 + 100, pin[1][1]), net)
        _stack(canvas, "Metal2", "Metal3", x, _centre(pin)[1])
        columns[net] = [(x, pin[0][1])]
    for net, spots in columns.items():
        top = _line_y(devices_top, RISER_TOPS[net]) + LINE_WIDTH // 2
        for x, y in spots:
            canvas.rect("Metal3", box(x - RISER_WIDTH // 2, y, x + RISER_WIDTH // 2, top), net)
        ports[net] = [("Metal3", box(x - RISER_WIDTH // 2, top - RISER_WIDTH, x + RISER_WIDTH // 2, top))
                      for x, _ in spots]

    # the load's outputs down to the channel on Metal3, where the block's lines meet them
    load_place = placed["load"]
    for net in ("OUTP", "OUTN"):
        track = _track(load_place, net)
        x = _free_x(load_place, ("Metal3",), track, RISER_WIDTH)
        y = _centre(track)[1]
        _stack(canvas, "Metal2", "Metal3", x, y)
        low = _line_y(devices_top, "OWN_N" if net == "OUTN" else "OWN_P") - LINE_WIDTH // 2
        canvas.rect("Metal3", box(x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, y + RISER_WIDTH // 2), net)
        ports[net].append(("Metal3", box(x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, low + RISER_WIDTH)))

    # the stage's own tank nodes joined on its first two lines
    for net, level in (("OUTP", "OWN_P"), ("OUTN", "OWN_N")):
        _line(canvas, net, [area for _, area in ports[net]], level, devices_top)

    # tail: the pair's source band out to the right, then a strap down to the mirror's output band
    band, output = pn.pin("TAIL"), placed["tail_mirror"].pin("TAIL")
    x = ring_right + SIDE_PITCH * 3 + STRAP_WIDTH // 2
    if x + STRAP_WIDTH // 2 > output[1][0]:
        raise BlockError("the tail strap right of pair_n misses the mirror's output band")
    canvas.rect("Metal2", box(band[1][0] - 200, band[0][1], x + STRAP_WIDTH // 2, band[1][1]), "TAIL")
    canvas.rect("Metal3", box(x - STRAP_WIDTH // 2, output[0][1], x + STRAP_WIDTH // 2, band[1][1]), "TAIL")
    canvas.via("Metal2", "Metal3", (x, _centre(band)[1]), STRAP_WIDTH, band[1][1] - band[0][1])
    canvas.via("Metal2", "Metal3", (x, _centre(output)[1]), STRAP_WIDTH, output[1][1] - output[0][1])

    _stage_supplies(canvas, placed, ports)

    # mirror and load tracks that the block joins from stage to stage
    mirror = placed["tail_mirror"]
    for net in ("BIAS", "G0", "G1", "G2", "G3"):
        ports[net] = [("Metal2", mirror.pin(net))]
    for bit in range(BITS):
        ports[f"B{bit}"] = [("Metal2", load_place.pin(f"B{bit}"))]

    # one label a net; the block reaches every riser it needs through ports
    for net, items in ports.items():
        canvas.rect(*items[0], net)
        canvas.pin(net, *items[0])
    designs = []
    for item in cells.values():
        designs += item.designs
    return designs + [canvas.design], devices_top, ports


def _track(placed, net):
    """A load output's whole Metal2 track, found under its pin."""
    pin = placed.pin(net)
    region = placed.cell.region("Metal2")
    x, y = _centre(pin)
    for shape in region.each():
        area = shape.bbox()
        if area.contains(kdb.Point(int(x - placed.xy[0]), int(y - placed.xy[1]))):
            return placed.map(area)
    raise BlockError(f"load: no Metal2 under its {net} pin")


def _stage_supplies(canvas, placed, ports):
    """VSS on Metal1 from every substrate ring down to the mirror's ring, VDD up on Metal3 to the stage's top."""
    mirror, pn, pp, var, load_place = (placed[name] for name in ("tail_mirror", "pair_n", "pair_p", "varactor",
                                                                     "load"))
    mirror_ring = mirror.map(mirror.cell.rings["tail_mirror_ring_array"][0])
    width = 1000

    # the pair's and the varactors' rings straight down to the mirror's
    rings = [pn.map(pn.cell.rings["ring_sub"][0])] + [var.map(area) for area in var.cell.rings["varactor_ring"]]
    for ring in rings:
        x = (ring[0][0] + ring[1][0]) // 2
        canvas.rect("Metal1", box(x - STRAP_WIDTH // 2, mirror_ring[1][1] - width, x + STRAP_WIDTH // 2,
                                  ring[0][1] + width), "VSS")

    # the load's substrate ring down its left side to the mirror's, beside the devices
    load_box = load_place.bbox
    x = load_box[0][0] + width // 2
    canvas.rect("Metal1", box(x - width // 2, mirror_ring[0][1], x + width // 2, load_box[0][1] + width), "VSS")
    canvas.rect("Metal1", box(x - width // 2, mirror_ring[0][1], mirror_ring[0][0] + width, mirror_ring[0][1] + width),
                "VSS")
    ports["VSS"] = [("Metal1", box(mirror_ring[0][0], mirror_ring[0][1], mirror_ring[1][0],
                                   mirror_ring[0][1] + width))]

    # VDD: the PMOS pair's n-well ring and the load's switch ring, each up to a Metal5 rail over the load
    top = load_box[1][1]
    spots = []
    ring = pp.map(pp.cell.rings["ring_nwell"][0])
    spots.append((ring[0][0] + width // 2, ring[0][1] + width // 2))
    supply = load_place.pin("VDD")
    spots.append((_free_x(load_place, ("Metal2", "Metal3"), supply, width, keep=400), _centre(supply)[1]))
    ports["VDD"] = []
    for x, y in spots:
        _stack(canvas, "Metal1", "Metal5", x, y, width, width)
        canvas.rect("Metal5", box(x - width // 2, y, x + width // 2, top), "VDD")
    ports["VDD"].append(("Metal5", box(load_box[0][0], top - RAIL_WIDTH, load_box[1][0], top)))
    canvas.rect("Metal5", box(load_box[0][0], top - RAIL_WIDTH, load_box[1][0], top), "VDD")


def block(design, cell="ringvco"):
    stage_designs, devices_top, stage_ports = stage(design)
    stage_cell = Cell(stage_designs, STAGE)
    bias_cell = Cell(bias.layout(design, "bias"), "bias")
    stages = design.ring.stages
    canvas = Canvas(cell)

    # the bias cell left of the stages, with its bit pins level with the loads' bit tracks
    load_b0 = stage_ports["B0"][0][1]
    bias_b0 = bias_cell.pin("B0")
    first_x = bias_cell.bbox.right + BIAS_GAP
    bias_place = Placement(bias_cell, (0, _centre(load_b0)[1] - _centre(bias_b0)[1]))
    canvas.design.append(bias_place.instance("XBIAS"))
    places = []
    for index in range(stages):
        places.append(Placement(stage_cell, (first_x + index * STAGE_PITCH, 0)))
        canvas.design.append(places[-1].instance(f"XS{index}"))

    def at(index, net, number=0):
        layer, area = stage_ports[net][number]
        return layer, places[index].map(kdb.Box(*[int(value) for value in area.flatten()]))

    # ring lines on Metal4 over the channel, from each stage's NMOS pair riser to the next stage's input
    outputs = ring_outputs(stages)
    for index in range(stages):
        following = (index + 1) % stages
        for net, name in zip(("OUTP", "OUTN"), outputs[index]):
            source = at(index, net)[1]
            # the last stage's outputs come back crossed
            if following:
                target = at(following, "INP" if net == "OUTP" else "INN")[1]
                level = ("EVEN_P", "EVEN_N", "ODD_P", "ODD_N")[index % 2 * 2 + (net == "OUTN")]
            else:
                target = at(following, "INN" if net == "OUTP" else "INP")[1]
                level = "WRAP_P" if net == "OUTP" else "WRAP_N"
            _line(canvas, name, [source, target], level, devices_top)

    # VTUNE along its own line
    _line(canvas, "VTUNE", [at(index, "VTUNE")[1] for index in range(stages)], "VTUNE", devices_top)

    _joins(canvas, places, at, stages)

    # the bits on Metal4 from the bias cell's pins over it to the first load's bit tracks
    for bit in range(BITS):
        net = f"B{bit}"
        source, target = bias_place.pin(net), at(0, net)[1]
        y = _centre(target)[1]
        xs = (_grid(source[0][0] + 500), _grid(target[0][0] + 500))
        canvas.rect("Metal4", box(xs[0] - 200, y - 200, xs[1] + 200, y + 200), net)
        for x in xs:
            _stack(canvas, "Metal2", "Metal4", x, y)
    _bias_to_mirrors(canvas, bias_place, places, at)
    ports = _block_supplies(canvas, bias_place, places, at, stages)

    for net in ("EN", "B0", "B1", "B2", "B3"):
        ports[net] = ("Metal2", bias_place.pin(net))
    for net in ("OUTP", "OUTN", "VTUNE"):
        x = _centre(at(stages - 1 if net != "VTUNE" else 0, net)[1])[0]
        level = {"OUTP": "WRAP_P", "OUTN": "WRAP_N", "VTUNE": "VTUNE"}[net]
        y = _line_y(devices_top, level)
        ports[net] = ("Metal4", box(x - 1000, y - LINE_WIDTH // 2, x, y + LINE_WIDTH // 2))

    # every port labelled over metal of the top cell
    for net, (layer, area) in ports.items():
        canvas.rect(layer, area, net)
        canvas.pin(net, layer, area)
    return stage_designs + bias_cell.designs + [canvas.design]


def _line(canvas, net, spots, level, devices_top):
    """A Metal4 line at its level, with a via from each riser it meets."""
    y = _line_y(devices_top, level)
    xs = [_centre(area)[0] for area in spots]
    canvas.rect("Metal4", box(min(xs) - LINE_WIDTH // 2, y - LINE_WIDTH // 2, max(xs) + LINE_WIDTH // 2,
                              y + LINE_WIDTH // 2), net)
    for x in xs:
        _stack(canvas, "Metal3", "Metal4", x, y, RISER_WIDTH, LINE_WIDTH)


def _joins(canvas, places, at, stages):
    """Mirror gate tracks and load bit tracks joined from each stage to the next on Metal2."""
    for index in range(stages - 1):
        for net in ("G0", "G1", "G2", "G3", "B0", "B1", "B2", "B3"):
            left, right = at(index, net)[1], at(index + 1, net)[1]
            canvas.rect("Metal2", box(left[1][0] - 200, left[0][1], right[0][0] + 200, left[1][1]), net)
        left, right = at(index, "BIAS")[1], at(index + 1, "BIAS")[1]
        y = _centre(left)[1]
        canvas.rect("Metal2", box(left[1][0] - 200, y - 300, right[0][0] + 200, y + 300), "BIAS")


def _bias_to_mirrors(canvas, bias_place, places, at):
    """BIAS and G0 to G3 from the bias cell's right edge down to the first mirror, each by its own stair."""
    x = bias_place.bbox[1][0] + 1500
    for index, net in enumerate(("BIAS", "G0", "G1", "G2", "G3")):
        source = bias_place.pin(net)
        target = at(0, net)[1]
        sy, ty = _centre(source)[1], _centre(target)[1]
        column = x + index * STAIR_PITCH
        canvas.rect("Metal2", box(source[0][0], sy - 200, column + 200, sy + 200), net)
        canvas.rect("Metal3", box(column - 200, min(sy, ty) - 200, column + 200, max(sy, ty) + 200), net)
        _stack(canvas, "Metal2", "Metal3", column, sy, RISER_WIDTH, RISER_WIDTH)
        _stack(canvas, "Metal2", "Metal3", column, ty, RISER_WIDTH, RISER_WIDTH)
        canvas.rect("Metal2", box(column - 200, ty - 200, target[0][0] + 200, ty + 200), net)


def _block_supplies(canvas, bias_place, places, at, stages):
    """VSS on Metal1 along the mirrors' rings, VDD on Metal5 over the loads, each joined to the bias cell."""
    first, last = at(0, "VSS")[1], at(stages - 1, "VSS")[1]
    rail = box(bias_place.bbox[0][0], first[0][1], last[1][0], first[1][1])
    canvas.rect("Metal1", rail, "VSS")
    supply = bias_place.pin("VSS")
    x = supply[0][0] + 1000
    canvas.rect("Metal1", box(x - 500, rail[0][1], x + 500, supply[1][1]), "VSS")

    top = at(0, "VDD", -1)[1]
    vdd_rail = box(bias_place.bbox[0][0], top[0][1], at(stages - 1, "VDD", -1)[1][1][0], top[1][1])
    canvas.rect("Metal5", vdd_rail, "VDD")
    supply = bias_place.pin("VDD")
    x, y = supply[1][0] - 1000, _centre(supply)[1]
    _stack(canvas, "Metal1", "Metal5", x, y, 1000, 1000)
    canvas.rect("Metal5", box(x - 500, y, x + 500, vdd_rail[1][1]), "VDD")
    return {"VSS": ("Metal1", rail), "VDD": ("Metal5", vdd_rail)}


def layout(design, cell):
    if cell == STAGE:
        return stage(design, cell)[0]
    if cell == "ringvco":
        return block(design, cell)
    raise BlockError(f"no ringvco cell {cell}")
