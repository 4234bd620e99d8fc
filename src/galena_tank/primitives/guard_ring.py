"""Guard rings as cells of their own: a substrate ring of ptap and an n-well ring of ntap."""
import numpy as np
import laygo2.object as lo
from laygo2.object.database import Design

from ..tech.templates import GRID, LIBRARY, guard_ring, snap

# ring opening beyond the devices, past pSD.j, pSD.d and M1.e
RING_CLEARANCE = 500


def size(design):
    """Ring width and contact pitch from the design, in nm."""
    ring = design.guard_ring
    return snap(ring.width * 1000), snap(ring.contact_pitch * 1000)


def around(design, low, high, pitch, kind, net):
    """Origin and template parameters of a ring around the box low..high, its x on the placement pitch."""
    width, contact_pitch = size(design)
    origin = np.array([
        (low[0] - RING_CLEARANCE - width) // pitch * pitch,
        (low[1] - RING_CLEARANCE - width) // GRID * GRID,
    ])
    far = np.array([
        -(-(high[0] + RING_CLEARANCE + width) // pitch) * pitch,
        -(-(high[1] + RING_CLEARANCE + width) // GRID) * GRID,
    ])
    params = {
        "kind": kind,
        "width": width,
        "contact_pitch": contact_pitch,
        "inner_width": int(far[0] - origin[0] - 2 * width),
        "inner_height": int(far[1] - origin[1] - 2 * width),
        "netname": net,
    }
    return origin, params


def ring_design(cell, params):
    ring = guard_ring.generate(name="RING", params=params)
    design = Design(name=cell, libname=LIBRARY)
    design.append(ring)
    net = params["netname"]
    box = ring.pins["RING"].xy
    design.append(lo.Pin(xy=np.array(box), layer=["Metal1", "pin"], name=net, netname=net))
    return design
