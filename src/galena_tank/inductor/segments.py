import heapq
import math
from dataclasses import dataclass, field

import klayout.db as kdb

from ..tech import gds
from . import stack

STACK_ORDER = ["TopMetal2", "TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1"]
VIA_LAYERS = {
    ("TopMetal1", "TopMetal2"): "TopVia2",
    ("Metal5", "TopMetal1"): "TopVia1",
    ("Metal4", "Metal5"): "Via4",
    ("Metal3", "Metal4"): "Via3",
    ("Metal2", "Metal3"): "Via2",
    ("Metal1", "Metal2"): "Via1",
}
PORT_NAMES = ("LA", "LB")
CORNER_SQUARES = 0.56
STRAP_MISMATCH = 0.2
UM = 1000


class GeometryError(ValueError):
    """The GDS holds no spiral the model can read."""


@dataclass(frozen=True)
class Level:
    """Metal layers drawn on one footprint and strapped in parallel."""
    layers: tuple

    @property
    def name(self):
        return "+".join(self.layers)

    @property
    def metals(self):
        return [stack.metal(name) for name in self.layers]

    @property
    def bottom_um(self):
        return min(item.bottom_um for item in self.metals)

    @property
    def top_um(self):
        return max(item.top_um for item in self.metals)

    @property
    def thickness_um(self):
        return sum(item.thickness_um for item in self.metals)

    @property
    def height_um(self):
        return (self.bottom_um + self.top_um) / 2

    def sheet_ohm(self, temperature=stack.T_NOMINAL):
        return 1 / sum(1 / item.sheet_ohm(temperature) for item in self.metals)

    def resistivity(self, temperature=stack.T_NOMINAL):
        """Resistivity of one bar of the level's whole thickness, in ohm m."""
        return self.sheet_ohm(temperature) * self.thickness_um * 1e-6


@dataclass
class Segment:
    level: int
    axis: str
    offset: float
    start: float
    end: float
    width: float
    squares: float = 0.0

    @property
    def length(self):
        return abs(self.end - self.start)

    @property
    def sign(self):
        return 1 if self.end > self.start else -1

    @property
    def low(self):
        return min(self.start, self.end)

    @property
    def high(self):
        return max(self.start, self.end)

    def points(self):
        if self.axis == "x":
            return (self.start, self.offset), (self.end, self.offset)
        return (self.offset, self.start), (self.offset, self.end)


@dataclass
class Joint:
    upper: int
    lower: int
    via: str
    cuts: float
    point: tuple

    def resistance(self):
        return stack.via(self.via).resistance.value / self.cuts


@dataclass
class SpiralGeometry:
    levels: list
    segments: list
    joints: list
    footprints: list
    ports: dict
    crossing_area_um2: float
    crossing_levels: tuple
    extent_um: tuple = field(default=(0.0, 0.0))

    def dc_resistance(self, temperature=stack.T_NOMINAL):
        metal = sum(item.squares * self.levels[item.level].sheet_ohm(temperature) for item in self.segments)
        return metal + self.via_resistance()

    def via_resistance(self):
        return sum(joint.resistance() for joint in self.joints)

    def centre_length(self):
        return sum(item.length for item in self.segments)

    def projected(self):
        region = kdb.Region()
        for footprint in self.footprints:
            region += footprint
        return region.merged()


@dataclass
class _Piece:
    level: int
    box: kdb.Box

    @property
    def centre(self):
        return ((self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2)


def _levels(metals):
    present = [name for name in STACK_ORDER if not metals[name].is_empty()]
    groups = []
    for name in present:
        if groups:
            previous = groups[-1][-1]
            adjacent = STACK_ORDER.index(name) == STACK_ORDER.index(previous) + 1
            difference = (metals[name] ^ metals[previous]).area()
            smaller = min(metals[name].area(), metals[previous].area())
            if adjacent and difference < STRAP_MISMATCH * smaller:
                groups[-1].append(name)
                continue
        groups.append([name])
    return [Level(tuple(group)) for group in groups]


def _split_straps(levels, metals, vias):
    """Levels and their footprints, a strapped pair of layers parted where one crosses the other.

    The strapped turns over a TopMetal1 underpass run on TopMetal2 alone across it, and the
    underpass runs on TopMetal1 alone under them. Where the parts of the two layers that no
    via joins overlap like that, they become levels of their own.
    """
    parted = []
    for level in levels:
        union = kdb.Region()
        for name in level.layers:
            union += metals[name]
        union.merge()
        via = VIA_LAYERS.get(tuple(reversed(level.layers))) if len(level.layers) == 2 else None
        if via is None:
            parted.append((level, union))
            continue
        upper, lower = level.layers
        joined = (metals[upper] & metals[lower]).merged().interacting(vias[via])
        rests = [(Level((name,)), (metals[name] - joined).merged()) for name in level.layers]
        upper_rest, lower_rest = rests[0][1], rests[1][1]
        if (upper_rest & lower_rest).is_empty() or (upper_rest ^ lower_rest).is_empty():
            parted.append((level, union))
            continue
        parted.append((level, joined))
        parted += [(item, rest) for item, rest in rests if not rest.is_empty()]
    return parted


def _check_stack(level):
    for item in level.metals:
        item.sheet_ohm()


def _pieces(region, level):
    """Horizontal slabs, merged upwards where the x extent repeats."""
    ys = sorted({point.y for polygon in region.each() for point in polygon.each_point_hull()})
    columns = {}
    pieces = []
    for bottom, top in zip(ys, ys[1:]):
        band = (region & kdb.Region(kdb.Box(region.bbox().left - 1, bottom, region.bbox().right + 1, top))).merged()
        next_columns = {}
        for polygon in band.each():
            box = polygon.bbox()
            key = (box.left, box.right)
            if key in columns and columns[key].box.top == bottom:
                piece = columns[key]
                piece.box = kdb.Box(box.left, piece.box.bottom, box.right, top)
            else:
                piece = _Piece(level, box)
                pieces.append(piece)
            next_columns[key] = piece
        columns = next_columns
    return pieces


def _shared_edge(first, second):
    a, b = first.box, second.box
    if a.top == b.bottom or a.bottom == b.top:
        y = a.top if a.top == b.bottom else a.bottom
        low, high = max(a.left, b.left), min(a.right, b.right)
        if high > low:
            return ("h", y, low, high)
    if a.right == b.left or a.left == b.right:
        x = a.right if a.right == b.left else a.left
        low, high = max(a.bottom, b.bottom), min(a.top, b.top)
        if high > low:
            return ("v", x, low, high)
    return None


def _neighbours(by_level, levels):
    """Pairs of pieces that may share an edge: on one level, or on levels with a metal in common."""
    for indices in by_level.values():
        for position, first in enumerate(indices):
            for second in indices[position + 1:]:
                yield first, second
    # a strapped level and a part of one of its layers meet at an edge
    for first_level, second_level in ((a, b) for a in by_level for b in by_level if a < b):
        if set(levels[first_level].layers) & set(levels[second_level].layers):
            for first in by_level[first_level]:
                for second in by_level[second_level]:
                    yield first, second


def _graph(pieces, levels, vias):
    links = {index: [] for index in range(len(pieces))}
    by_level = {}
    for index, piece in enumerate(pieces):
        by_level.setdefault(piece.level, []).append(index)
    for first, second in _neighbours(by_level, levels):
        edge = _shared_edge(pieces[first], pieces[second])
        if edge:
            kind, at, low, high = edge
            point = ((low + high) / 2, at) if kind == "h" else (at, (low + high) / 2)
            links[first].append((second, ("edge", point, high - low, kind)))
            links[second].append((first, ("edge", point, high - low, kind)))
    for upper, lower in ((a, b) for a in range(len(levels)) for b in range(len(levels)) if a != b):
        key = (levels[lower].layers[0], levels[upper].layers[-1])
        name = VIA_LAYERS.get(key)
        if name is None or name not in vias or vias[name].is_empty():
            continue
        cut = stack.via(name).cut_size.value * UM
        for first in by_level.get(upper, []):
            above = kdb.Region(pieces[first].box)
            for second in by_level.get(lower, []):
                overlap = pieces[first].box & pieces[second].box
                if overlap.empty() or overlap.area() == 0:
                    continue
                found = vias[name] & above & kdb.Region(pieces[second].box)
                if found.is_empty():
                    continue
                centre = found.bbox().center()
                cuts = max(1.0, found.area() / (cut * cut))
                joint = ("via", (centre.x, centre.y), name, cuts)
                links[first].append((second, joint))
                links[second].append((first, joint))
    return links


def _shortest(pieces, links, start, goal):
    distance = {start: 0.0}
    previous = {}
    queue = [(0.0, start)]
    while queue:
        cost, index = heapq.heappop(queue)
        if index == goal:
            break
        if cost > distance[index]:
            continue
        for other, _ in links[index]:
            (x0, y0), (x1, y1) = pieces[index].centre, pieces[other].centre
            step = cost + math.hypot(x1 - x0, y1 - y0) + 1
            if step < distance.get(other, math.inf):
                distance[other] = step
                previous[other] = index
                heapq.heappush(queue, (step, other))
    if goal not in distance:
        return None
    route = [goal]
    while route[-1] != start:
        route.append(previous[route[-1]])
    return route[::-1]


def _side(box, point):
    x, y = point
    if x in (box.left, box.right) and box.bottom <= y <= box.top:
        return "v"
    if y in (box.bottom, box.top) and box.left <= x <= box.right:
        return "h"
    return None


def _legs(box, entry, exit_point, entry_span, exit_span):
    """Manhattan route through one piece, as (start, end, width) legs."""
    entry_side = _side(box, entry)
    exit_side = _side(box, exit_point)
    middle_x = (box.left + box.right) / 2
    middle_y = (box.bottom + box.top) / 2
    if entry_side == exit_side == "h" and entry[0] != exit_point[0]:
        corners = [(entry[0], middle_y), (exit_point[0], middle_y)]
    elif entry_side == exit_side == "v" and entry[1] != exit_point[1]:
        corners = [(middle_x, entry[1]), (middle_x, exit_point[1])]
    elif entry_side == "v" or (entry_side is None and exit_side == "h"):
        corners = [(exit_point[0], entry[1])]
    elif entry_side == "h" or (entry_side is None and exit_side == "v"):
        corners = [(entry[0], exit_point[1])]
    elif abs(exit_point[0] - entry[0]) >= abs(exit_point[1] - entry[1]):
        corners = [(exit_point[0], entry[1])]
    else:
        corners = [(entry[0], exit_point[1])]
    points = [entry] + corners + [exit_point]
    legs = []
    last = len(points) - 2
    for position, (start, end) in enumerate(zip(points, points[1:])):
        if start == end:
            continue
        across = box.height() if start[1] == end[1] else box.width()
        spans = [across]
        if position == 0 and entry_span:
            spans.append(entry_span)
        if position == last and exit_span:
            spans.append(exit_span)
        legs.append((start, end, min(spans)))
    return legs


def _segments(legs):
    """Join collinear legs, with square counts and the corner correction."""
    segments = []
    for level, start, end, width, piece in legs:
        axis = "x" if start[1] == end[1] else "y"
        offset = start[1] if axis == "x" else start[0]
        begin, finish = (start[0], end[0]) if axis == "x" else (start[1], end[1])
        squares = abs(finish - begin) / width
        if segments:
            last, last_piece = segments[-1]
            same_way = last.axis == axis and last.offset == offset and (finish - begin) * (last.end - last.start) > 0
            if same_way and last.level == level and last.width == width and last.end == begin:
                last.end = finish
                last.squares += squares
                segments[-1] = (last, piece)
                continue
            if last.axis != axis and last_piece == piece:
                saving = (1 - CORNER_SQUARES) * min(width, last.width) / max(width, last.width)
                last.squares -= saving / 2
                squares -= saving / 2
        segments.append((Segment(level, axis, offset, begin, finish, width, squares), piece))
    return [item for item, _ in segments]


def read(path, cell_name=None):
    """Read the spiral under IND from a GDS and follow its conductor from LA to LB."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: cannot read GDS ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GeometryError(f"{path}: no cell {cell_name!r}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GeometryError(f"{path}: {len(tops)} top cells, name the spiral's cell")
        cell = tops[0]

    marker = gds.region(layout, cell, "IND").merged()
    if marker.is_empty():
        raise GeometryError(f"{path}: no IND marker (27/0) in cell {cell.name}")
    metals = {name: gds.region(layout, cell, name) & marker for name in STACK_ORDER}
    levels = _levels(metals)
    if not levels:
        raise GeometryError(f"{path}: no metal under the IND marker")
    for level in levels:
        _check_stack(level)
    vias = {name: gds.region(layout, cell, name) & marker for name in set(VIA_LAYERS.values())}
    parted = _split_straps(levels, metals, vias)
    levels = [level for level, _ in parted]
    footprints = [footprint for _, footprint in parted]

    ports = {}
    pins = gds.region(layout, cell, "IND.pin").merged()
    for layer in ("IND.pin", "IND.text"):
        for text, point in gds.texts(layout, cell, layer):
            if text in PORT_NAMES and text not in ports:
                holder = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(point)]
                ports[text] = holder[0].center() if holder else point
    for name in PORT_NAMES:
        if name not in ports:
            raise GeometryError(f"{path}: no {name} label on the IND pin layer (27/2 or 27/25)")

    pieces = []
    for index, footprint in enumerate(footprints):
        pieces += _pieces(footprint, index)

    def holder(point):
        for index, piece in enumerate(pieces):
            if piece.box.contains(point):
                return index
        raise GeometryError(f"{path}: port at ({point.x / UM}, {point.y / UM}) um lies on no spiral metal")

    start, goal = holder(ports["LA"]), holder(ports["LB"])
    links = _graph(pieces, levels, vias)
    route = _shortest(pieces, links, start, goal)
    if route is None:
        raise GeometryError(f"{path}: broken path, no conductor joins LA to LB under IND")

    legs = []
    joints = []
    entry = (ports["LA"].x, ports["LA"].y)
    entry_span = None
    for position, index in enumerate(route):
        piece = pieces[index]
        if position + 1 < len(route):
            link = next(data for other, data in links[index] if other == route[position + 1])
            exit_point = link[1]
            exit_span = link[2] if link[0] == "edge" else None
        else:
            link = None
            exit_point = (ports["LB"].x, ports["LB"].y)
            exit_span = None
        for start_point, end_point, width in _legs(piece.box, entry, exit_point, entry_span, exit_span):
            legs.append((piece.level, start_point, end_point, width, index))
        if link and link[0] == "via":
            joints.append(Joint(piece.level, pieces[route[position + 1]].level, link[2], link[3],
                                (link[1][0] / UM, link[1][1] / UM)))
            entry_span = None
        else:
            entry_span = exit_span
        entry = exit_point

    segments = _segments([(level, _um(start_point), _um(end_point), width / UM, index)
                          for level, start_point, end_point, width, index in legs])

    crossing = 0.0
    crossing_levels = ()
    facing = [(a, b) for a in range(len(levels)) for b in range(len(levels))
              if levels[a].top_um > levels[b].top_um and (levels[b].layers[0], levels[a].layers[-1]) in VIA_LAYERS]
    for upper, lower in facing:
        overlap = (footprints[upper] & footprints[lower]).merged()
        for polygon in overlap.each():
            joined = any(polygon.bbox().contains(kdb.Point(round(joint.point[0] * UM), round(joint.point[1] * UM)))
                         for joint in joints)
            if not joined:
                crossing += polygon.area() / UM / UM
                crossing_levels = (upper, lower)
    box = marker.bbox()
    return SpiralGeometry(levels, segments, joints, footprints, {name: (point.x / UM, point.y / UM)
                          for name, point in ports.items()}, crossing, crossing_levels,
                          (box.width() / UM, box.height() / UM))


def _um(point):
    return (point[0] / UM, point[1] / UM)
