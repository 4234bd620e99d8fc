"""Placement and routing grids for SG13G2 in laygo2."""
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from .layers import METALS, laygo_layer
from .rules import rule
from .templates import GRID, poly_pitch, via_between

# wire width and track pitch of each metal on the routing grids
TRACKS = {
    "Metal2": (rule("Mn.a"), 480),
    "Metal3": (rule("Mn.a"), 480),
    "Metal4": (rule("Mn.a"), 480),
    "Metal5": (620, 3280),
    "TopMetal1": (1900, 4000),
    "TopMetal2": (rule("TM2.a"), 4000),
}

# Metal1 and odd layers run vertically
VERTICAL = {"Metal1", "Metal3", "Metal5", "TopMetal2"}


def placement_grid(length):
    """Columns on the gate pitch, rows on the 10 nm grid."""
    pitch = poly_pitch(length)
    return PlacementGrid(name=f"placement_{pitch}",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, pitch], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, GRID], elements=[0]))


def _track(metal, length):
    if metal == "Metal1":
        pitch = poly_pitch(length)
        # Metal1 tracks sit over the source/drain columns, half a pitch off the gates
        return rule("Cnt.a") + 2 * rule("M1.c1"), pitch, pitch // 2
    width, pitch = TRACKS[metal]
    return width, pitch, 0


def routing_grid(lower, upper, length=130):
    """Routing between two neighbouring metals, Metal1 to TopMetal2."""
    if lower not in METALS or upper not in METALS or METALS.index(upper) != METALS.index(lower) + 1:
        raise ValueError(f"routing grids join neighbouring metals, got {lower} and {upper}")
    vertical, horizontal = (lower, upper) if lower in VERTICAL else (upper, lower)
    vwidth, vpitch, voffset = _track(vertical, length)
    hwidth, hpitch, hoffset = _track(horizontal, length)
    template = via_between(lower, upper)

    def mapping(value):
        return CircularMapping(elements=[value])

    def layers(metal, purpose):
        return CircularMapping(elements=[laygo_layer(metal if purpose == "drawing" else f"{metal}.pin")],
                               dtype=object)

    return RoutingGrid(
        name=f"routing_{lower}_{upper}",
        vgrid=OneDimGrid(name=f"{vertical}_x", scope=[0, vpitch], elements=[voffset]),
        hgrid=OneDimGrid(name=f"{horizontal}_y", scope=[0, hpitch], elements=[hoffset]),
        vwidth=mapping(vwidth), hwidth=mapping(hwidth),
        vextension=mapping(vwidth // 2), hextension=mapping(hwidth // 2),
        vextension0=mapping(vwidth // 2), hextension0=mapping(hwidth // 2),
        vlayer=layers(vertical, "drawing"), hlayer=layers(horizontal, "drawing"),
        pin_vlayer=layers(vertical, "pin"), pin_hlayer=layers(horizontal, "pin"),
        viamap=CircularMappingArray(elements=np.array([[template]], dtype=object), dtype=object),
        xcolor=CircularMapping(elements=[None], dtype=object),
        ycolor=CircularMapping(elements=[None], dtype=object),
        primary_grid="horizontal",
    )


def routing_grids(length=130):
    return {f"routing_{lower}_{upper}": routing_grid(lower, upper, length)
            for lower, upper in zip(METALS, METALS[1:])}
