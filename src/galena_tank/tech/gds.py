"""Reading shapes and labels back from a GDS cell by SG13G2 layer name."""
import klayout.db as kdb

from .layers import gds_layer


def region(layout, cell, name):
    """Every shape of the layer in the cell and its subcells; empty where the layer is absent."""
    index = layout.find_layer(*gds_layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, name):
    """Each text of the layer as (string, point), in the cell's coordinates."""
    index = layout.find_layer(*gds_layer(name))
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, kdb.Point(text.x, text.y)))
        iterator.next()
    return found
