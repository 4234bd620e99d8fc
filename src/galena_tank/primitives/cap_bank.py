"""Binary-weighted MIM bank with NMOS switches, rppd bias resistors and the fixed MIM."""
import math

import numpy as np
import laygo2.object as lo
from laygo2.object.database import Design

from ..tech.rules import rule
from ..tech.templates import LIBRARY, STRIP_WIDTH, mos, snap, via
from .guard_ring import ring_design

# ring opening beyond the devices, as the pairs use
RING_CLEARANCE = 500


def box(x0, y0, x1, y1):
    return np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], dtype=int)


def ring_size(design):
    return snap(design.guard_ring.width * 1000), snap(design.guard_ring.contact_pitch * 1000)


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
        self.design.append(lo.Rect(xy=area, layer=[layer, "drawing"], name=self._name("R"), netname=net))
        return area

    def pin(self, net, layer, area):
        area = box(*np.asarray(area).flatten())
        self.design.append(lo.Pin(xy=area, layer=[layer, "pin"], name=net, netname=net))

    def via(self, bottom, top, centre, width=0, height=0):
        stack = via.generate(name=self._name("V"), params={"bottom": bottom, "top": top,
                                                           "width": int(width), "height": int(height)})
        stack.xy = np.array(centre, dtype=int)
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


def layout(design, cell="cap_bank"):
    raise NotImplementedError
