"""Guard rings as cells of their own: a substrate ring of ptap and an n-well ring of ntap."""
import numpy as np
import laygo2.object as lo
from laygo2.object.database import Design

from ..tech.templates import LIBRARY, guard_ring

# each ring cell is sized for the pair it encloses
RINGS = {"ring_sub": ("pair_n", "VSS"), "ring_nwell": ("pair_p", "VDD")}


def ring_design(cell, params):
    ring = guard_ring.generate(name="RING", params=params)
    design = Design(name=cell, libname=LIBRARY)
    design.append(ring)
    net = params["netname"]
    box = ring.pins["RING"].xy
    design.append(lo.Pin(xy=np.array(box), layer=["Metal1", "pin"], name=net, netname=net))
    return design


def layout(design, cell):
    from .pair import ring_box

    if cell not in RINGS:
        raise ValueError(f"no guard ring cell {cell}")
    pair, _ = RINGS[cell]
    _, params, _ = ring_box(design, pair)
    return [ring_design(cell, params)]
