"""Guard rings: every NMOS group inside a closed ptap ring, every PMOS group inside a closed ntap ring."""
import klayout.db as kdb

from .common import Result, Violation, plural

NAME = "guard_ring"


def holes(region):
    found = kdb.Region()
    for polygon in region.each():
        for hole in range(polygon.holes()):
            found.insert(kdb.Polygon(list(polygon.each_point_hole(hole))))
    return found.merged()


def check(source):
    activ = source.region("Activ")
    gatpoly = source.region("GatPoly")
    psd = source.region("pSD")
    nwell = source.region("NWell")
    contacts = source.region("Cont")

    # a ring of diffusion that no contact ties is no tie
    kinds = [
        ("NMOS", gatpoly & (activ - nwell - psd), ((activ & psd) - nwell).merged().interacting(contacts),
         "a ptap ring"),
        ("PMOS", gatpoly & (activ & nwell & psd), ((activ & nwell) - psd).merged().interacting(contacts),
         "an ntap ring"),
    ]
    if all(gates.is_empty() for _, gates, _, _ in kinds):
        return Result(source.name, NAME, [], "no NMOS or PMOS gate", checked=False)

    violations = []
    counts = []
    for kind, gates, taps, ring in kinds:
        inside = holes(taps)
        groups = list(activ.interacting(gates).each())
        for group in groups:
            if (kdb.Region(group) - inside).is_empty():
                continue
            count = gates.interacting(kdb.Region(group)).count()
            violations.append(Violation("Activ", source.centre(group.bbox()),
                                        f"{kind} group not enclosed by {ring}, box {source.box(group.bbox())}, "
                                        f"{plural(count, 'gate')}", 1.0))
        if groups:
            counts.append(f"{plural(len(groups), kind + ' group')} inside {ring}")
    return Result(source.name, NAME, violations, ", ".join(counts))
