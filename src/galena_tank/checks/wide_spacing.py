"""Space beside wide metal lines over long parallel runs."""
import klayout.db as kdb

from .common import Result, Violation, plural

NAME = "wide_spacing"
LOWER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# layers, width above, least space, parallel run above, in um
RULES = [
    (["Metal1"], 0.3, 0.22, 1.0),
    (LOWER[1:], 0.39, 0.24, 1.0),
    (LOWER, 10.0, 0.6, 10.0),
    (["TopMetal2"], 5.0, 5.0, 50.0),
]


def wide_part(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0

    def along(point):
        return ((point.x - first.p1.x) * first.dx() + (point.y - first.p1.y) * first.dy()) / length

    start, end = sorted((along(second.p1), along(second.p2)))
    return max(0.0, min(end, length) - max(start, 0.0))


def narrow_spaces(metal, wide, space, run):
    """Edge pairs closer than the space over a run above the limit, between a wide part and any metal."""
    least_run = run + 1
    # Metal measured against its own wide part misses a notch within one polygon when shielded, so the narrow
    # rest of the metal is measured instead, and the wide part against itself.
    rest = metal - wide
    pairs = list(rest.separation_check(wide, space, False, kdb.Metrics.Projection, None, least_run, None).each())
    pairs += list(wide.space_check(space, False, kdb.Metrics.Projection, None, least_run, None).each())
    return pairs


def check(source):
    violations = []
    counts = []
    for layers, width_um, space_um, run_um in RULES:
        width, space, run = (source.to_dbu(value) for value in (width_um, space_um, run_um))
        for layer in layers:
            metal = source.region(layer)
            wide = wide_part(metal, width)
            if wide.is_empty():
                continue
            counts.append((wide.count(), f"{wide.count()} of {layer} over {width_um:g} um"))
            for pair in narrow_spaces(metal, wide, space, run):
                measured = source.to_um(pair.distance())
                violations.append(Violation(
                    layer, source.centre(pair.bbox()),
                    f"space {measured:.3f} um over a {source.to_um(run_length(pair)):.3f} um run beside a line "
                    f"wider than {width_um:g} um (limit {space_um:g} um over runs above {run_um:g} um)",
                    space_um - measured))

    if not counts:
        return Result(source.name, NAME, [],
                      "no Metal1 to Metal5 line wider than 0.3 or 0.39 um and no TopMetal2 line wider than 5 um",
                      checked=False)
    total = sum(count for count, _ in counts)
    listed = ", ".join(text for _, text in counts)
    return Result(source.name, NAME, violations, f"spaces beside {plural(total, 'wide part')} ({listed})")
