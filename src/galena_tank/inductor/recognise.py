"""Recover a square spiral's geometry from the drawn metal under the IND marker."""
from dataclasses import dataclass

import klayout.db as kdb

from ..tech import gds
from ..tech.layers import gds_layer

SPIRAL_LAYERS = ["TopMetal2", "TopMetal1", "TopVia2", "TopVia1", "Metal5", "Via4", "Metal4"]
MARK_LAYERS = ["IND", "IND.pin", "IND.text", "TEXT"]
CONNECTIONS = [("TopMetal2", "TopVia2"), ("TopVia2", "TopMetal1"), ("TopMetal1", "TopVia1"), ("TopVia1", "Metal5"),
               ("Metal5", "Via4"), ("Via4", "Metal4")]


class RecognitionError(ValueError):
    """The GDS holds no spiral that can be measured."""


@dataclass(frozen=True)
class Recognised:
    width: float
    spacing: float
    inner_diameter: float
    turns: int
    stack: str
    style: str
    underpass: str
    pieces: int


def _top_cell(layout, path, top):
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RecognitionError(f"{path}: no cell {top}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RecognitionError(f"{path}: {len(tops)} top cells, name one")
    return tops[0]


def _labels(layout, cell, name):
    found = {}
    for string, point in gds.texts(layout, cell, name):
        found.setdefault(string, []).append(point)
    return found


def _runs(conductor, probe, horizontal):
    """(start, end) of every piece of conductor that a one-dbu strip along probe crosses, in order."""
    runs = []
    for polygon in (conductor & kdb.Region(probe)).merged().each():
        box = polygon.bbox()
        runs.append((box.left, box.right) if horizontal else (box.bottom, box.top))
    return sorted(runs)


def _even(values, what):
    if max(values) - min(values) > 1:
        shown = ", ".join(f"{value / 1000:g}" for value in values)
        raise RecognitionError(f"the spiral's {what} is uneven ({shown} um): a turn is broken, shorted or misdrawn")
    return values[0]


def _connected(layout, cell, first, second):
    """Whether two points on TopMetal2 are on one net through the spiral's metals and vias."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in SPIRAL_LAYERS:
        number, datatype = gds_layer(name)
        index = layout.find_layer(number, datatype)
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        l2n.connect(layers[name])
    for upper, lower in CONNECTIONS:
        l2n.connect(layers[upper], layers[lower])
    l2n.extract_netlist()
    nets = [l2n.probe_net(layers["TopMetal2"], point) for point in (first, second)]
    if None in nets:
        return False
    return nets[0].cluster_id == nets[1].cluster_id


def recognise(path, top=None):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RecognitionError(f"cannot read {path}: {error}") from None
    cell = _top_cell(layout, path, top)

    # marker and what lies under it
    marker = gds.region(layout, cell, "IND").merged()
    if marker.is_empty():
        raise RecognitionError(f"{path}: no IND marker (27/0) in {cell.name}")
    if marker.count() > 1:
        raise RecognitionError(f"{path}: {marker.count()} IND markers in {cell.name}, expected one spiral")
    top_metal = gds.region(layout, cell, "TopMetal2") & marker
    if top_metal.is_empty():
        raise RecognitionError(f"{path}: no TopMetal2 spiral under the IND marker")
    foreign = sorted(f"{info.layer}/{info.datatype}" for index in layout.layer_indexes()
                     for info in [layout.get_info(index)]
                     if (info.layer, info.datatype) not in {gds_layer(name) for name in SPIRAL_LAYERS + MARK_LAYERS}
                     and not (kdb.Region(cell.begin_shapes_rec(index)) & marker).is_empty())
    if foreign:
        raise RecognitionError(f"{path}: layers other than the spiral's lie under IND: {', '.join(foreign)}")

    # one path from LA to LB
    labels = _labels(layout, cell, "TopMetal2.text")
    for port in ("LA", "LB"):
        if len(labels.get(port, [])) != 1:
            raise RecognitionError(f"{path}: expected one TopMetal2 label {port}, found {len(labels.get(port, []))}")
    if not _connected(layout, cell, labels["LA"][0], labels["LB"][0]):
        raise RecognitionError(f"{path}: the spiral is broken, LA and LB are not connected through its metal")

    # rays from the centre across the turns
    lower_metal = gds.region(layout, cell, "TopMetal1") & marker
    conductor = (top_metal + lower_metal).merged()
    outline = top_metal.bbox()
    outer = outline.width()
    middle_x = outline.left + outer // 2
    middle_y = outline.top - outer // 2
    across = _runs(conductor, kdb.Box(outline.left - 1, middle_y, outline.right + 1, middle_y + 1), True)
    upward = _runs(conductor, kdb.Box(middle_x, middle_y, middle_x + 1, outline.top + 1), False)
    if len(across) < 2 or len(across) % 2:
        raise RecognitionError(f"{path}: {len(across)} conductors across the spiral's middle, expected two per turn")
    turns = len(across) // 2
    if len(upward) != turns:
        raise RecognitionError(f"{path}: {turns} turns across the middle but {len(upward)} above it")
    width = _even([end - start for start, end in across + upward], "line width")
    gaps = [across[index + 1][0] - across[index][1] for index in range(len(across) - 1)]
    inner = gaps.pop(turns - 1)
    gaps += [upward[index + 1][0] - upward[index][1] for index in range(turns - 1)]
    spacing = _even(gaps, "spacing") if gaps else 0
    expected_outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    if abs(expected_outer - outer) > 1:
        raise RecognitionError(f"{path}: outer size {outer / 1000:g} um does not follow from the turns "
                               f"({expected_outer / 1000:g} um)")

    # stack and style
    strapped = lower_metal.area() >= top_metal.area() / 2
    underpass = "Metal5" if not (gds.region(layout, cell, "Metal5") & marker).is_empty() else "TopMetal1"
    pieces = top_metal.merged().count()
    return Recognised(width=width / 1000, spacing=spacing / 1000, inner_diameter=inner / 1000, turns=turns,
                      stack="strapped" if strapped else "single", style="one_piece" if pieces == 1 else "bridged",
                      underpass=underpass, pieces=pieces)
