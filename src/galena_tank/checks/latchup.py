"""Latch-up: every part of N+ Activ in the substrate lies within 20 um of a substrate tie."""
import math

import klayout.db as kdb

from .common import Result, Violation, plural

NAME = "latchup"
LIMIT_UM = 20.0
SIDES = 512


def disc(radius):
    # The polygon's edges touch the circle, so it covers the disc and overshoots by at most 0.4 nm at 20 um.
    outer = radius / math.cos(math.pi / SIDES)
    return kdb.Polygon([kdb.Point(round(outer * math.cos(2 * math.pi * step / SIDES)),
                                  round(outer * math.sin(2 * math.pi * step / SIDES))) for step in range(SIDES)])


def reach(ties, radius):
    """Everything within the radius of the ties, as a disc at every corner and a band along every edge."""
    if radius <= 0:
        return ties
    corner = disc(radius)
    parts = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            parts.insert(corner.moved(edge.p1.x, edge.p1.y))
            normal_x = -edge.dy() * radius / edge.length()
            normal_y = edge.dx() * radius / edge.length()
            band = [(edge.p1.x + normal_x, edge.p1.y + normal_y), (edge.p2.x + normal_x, edge.p2.y + normal_y),
                    (edge.p2.x - normal_x, edge.p2.y - normal_y), (edge.p1.x - normal_x, edge.p1.y - normal_y)]
            parts.insert(kdb.Polygon([kdb.Point(round(x), round(y)) for x, y in band]))
    return parts.merged()


def bound(box, ties):
    """A reach that surely covers the box, and the ties that can matter within it."""
    high = min(math.ceil((box + tie.bbox()).perimeter() / 2) for tie in ties.each())
    window = kdb.Region(box.enlarged(high, high))
    return high, ties.interacting(window)


def farthest(area, ties, low, high):
    """Least reach, to 1 dbu, that covers the area, with the part that the reach 1 dbu below leaves."""
    left = area - reach(ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        part = left - reach(ties, middle)
        if part.is_empty():
            high = middle
        else:
            low, left = middle, part
    return high, left


def farthest_point(part, ties):
    """The corner or centre of the part that lies farthest from the ties' edges."""
    edges = [edge for polygon in ties.each() for edge in polygon.each_edge()]
    points = []
    for polygon in part.each():
        points.append(polygon.bbox().center())
        points += list(polygon.each_point_hull())
    return max(points, key=lambda point: min(edge.euclidian_distance(point) for edge in edges))


def check(source):
    activ = source.region("Activ")
    psd = source.region("pSD")
    nwell = source.region("NWell")
    cont = source.region("Cont")

    nplus = activ - psd - nwell
    ptap = (activ & psd) - nwell
    ties = ptap.interacting(cont & ptap)
    if nplus.is_empty():
        return Result(source.name, NAME, [], "no N+ Activ outside NWell", checked=False)

    areas = list(nplus.each())
    if ties.is_empty():
        violations = [Violation("Activ", source.centre(polygon.bbox()),
                                f"N+ area {source.box(polygon.bbox())} has no substrate tie in the cell "
                                f"(pSD Activ with Cont outside NWell)", math.inf) for polygon in areas]
        return Result(source.name, NAME, violations, "")

    # every N+ area against the 20 um reach
    limit = source.to_dbu(LIMIT_UM)
    covered = reach(ties, limit)
    violations = []
    for polygon in areas:
        left = kdb.Region(polygon) - covered
        if left.is_empty():
            continue
        high, nearby = bound(polygon.bbox(), ties)
        distance, part = farthest(left, nearby, limit, high)
        distance_um = source.to_um(distance)
        violations.append(Violation(
            "Activ", source.point(farthest_point(part, nearby)),
            f"N+ Activ {distance_um:.3f} um from the nearest substrate tie (limit {LIMIT_UM:g} um), "
            f"N+ area {source.box(polygon.bbox())}, part beyond {LIMIT_UM:g} um {source.box(left.bbox())}",
            distance_um))
    if violations:
        return Result(source.name, NAME, violations, "")

    # worst distance for the record
    distance, part = farthest(nplus, ties, 0, limit + 1)
    x, y = source.point(farthest_point(part, ties))
    return Result(source.name, NAME, [],
                  f"{plural(len(areas), 'N+ area')}, {plural(ties.count(), 'substrate tie')}, farthest N+ point "
                  f"({x:.3f}, {y:.3f}) um at {source.to_um(distance):.3f} um from a tie (limit {LIMIT_UM:g} um)")
