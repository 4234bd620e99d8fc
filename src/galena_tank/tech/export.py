"""Write laygo2 designs to GDS through klayout.db.

laygo2's own GDS writer needs gdspy and drops instance transforms, so every
generator hands its laygo2 Design to this writer instead.
"""
import os
import tempfile

import klayout.db as kdb
import laygo2.object as lo
import numpy as np

from .layers import from_laygo, gds_layer

DBU_UM = 0.001

_TRANSFORMS = {
    "R0": kdb.Trans.R0,
    "R90": kdb.Trans.R90,
    "R180": kdb.Trans.R180,
    "R270": kdb.Trans.R270,
    "MX": kdb.Trans.M0,
    "MY": kdb.Trans.M90,
}


def _matrix(transform):
    return {
        "R0": np.array([[1, 0], [0, 1]]),
        "R90": np.array([[0, -1], [1, 0]]),
        "R180": np.array([[-1, 0], [0, -1]]),
        "R270": np.array([[0, 1], [-1, 0]]),
        "MX": np.array([[1, 0], [0, -1]]),
        "MY": np.array([[-1, 0], [0, 1]]),
    }[transform]


def _box(xy, origin, transform):
    points = origin + np.dot(np.asarray(xy), _matrix(transform).T)
    low = points.min(axis=0)
    high = points.max(axis=0)
    return kdb.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))


class Writer:
    """Collects laygo2 designs into one klayout.db layout.

    names maps a design's cell name, and every cell name its instances refer to, to the name written.
    """

    def __init__(self, names=None):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self._layers = {}
        self._names = names or (lambda cell: cell)

    def layer(self, name):
        if name not in self._layers:
            number, datatype = gds_layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def cell(self, name):
        found = self.layout.cell(name)
        return found if found is not None else self.layout.create_cell(name)

    def add_design(self, design, name=None):
        cell = self.cell(self._names(name or design.cellname))
        for element in design.elements.values():
            self._add(cell, element, np.array([0, 0]), "R0")
        self.layout.update()
        return cell

    def _add(self, cell, element, origin, transform):
        if isinstance(element, np.ndarray) and element.dtype == object:
            for item in element.flat:
                self._add(cell, item, origin, transform)
            return
        if isinstance(element, lo.VirtualInstance):
            inner_origin = origin + np.dot(element.xy, _matrix(transform).T)
            inner = _compose(transform, element.transform)
            for item in element.native_elements.values():
                self._add(cell, item, inner_origin, inner)
        elif isinstance(element, lo.Instance):
            child = self.layout.cell(self._names(element.cellname))
            if child is None:
                raise ValueError(f"instance {element.name} refers to unknown cell {element.cellname}")
            xy = origin + np.dot(element.xy, _matrix(transform).T)
            trans = kdb.Trans(_TRANSFORMS[_compose(transform, element.transform)], int(xy[0]), int(xy[1]))
            cell.insert(kdb.CellInstArray(child.cell_index(), trans))
        elif isinstance(element, lo.Pin):
            layer = from_laygo(element.layer)
            box = _box(element.xy, origin, transform)
            cell.shapes(self.layer(layer)).insert(box)
            text_layer = layer.replace(".pin", ".text")
            text = kdb.Text(element.netname, kdb.Trans(box.center().x, box.center().y))
            cell.shapes(self.layer(text_layer)).insert(text)
        elif isinstance(element, lo.Text):
            point = origin + np.dot(np.asarray(element.xy), _matrix(transform).T)
            text = kdb.Text(element.text, kdb.Trans(int(point[0]), int(point[1])))
            cell.shapes(self.layer(from_laygo(element.layer))).insert(text)
        elif isinstance(element, lo.Rect):
            xy = np.sort(np.asarray(element.xy), axis=0)
            grow = np.array([[-element.hextension, -element.vextension], [element.hextension, element.vextension]])
            cell.shapes(self.layer(from_laygo(element.layer))).insert(_box(xy + grow, origin, transform))
        else:
            raise TypeError(f"cannot write {type(element).__name__} to GDS")

    def write(self, path, top):
        """Write one top cell and its subcells, through a temporary file so nothing is half-written."""
        cell = self.layout.cell(top)
        if cell is None:
            raise ValueError(f"no cell {top}")
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        directory = os.path.dirname(os.path.abspath(path))
        os.makedirs(directory, exist_ok=True)
        handle, temporary = tempfile.mkstemp(suffix=".gds", dir=directory)
        os.close(handle)
        try:
            self.layout.write(temporary, options)
            os.replace(temporary, path)
        except BaseException:
            os.unlink(temporary)
            raise


def _compose(outer, inner):
    product = np.dot(_matrix(outer), _matrix(inner))
    for name in _TRANSFORMS:
        if np.array_equal(_matrix(name), product):
            return name
    raise ValueError(f"no transform for {outer} then {inner}")
