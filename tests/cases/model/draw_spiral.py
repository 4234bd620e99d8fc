"""Square two-port spirals for the model tests, drawn from rectangles."""
import sys

import klayout.db as kdb

LAYERS = {
    "Metal3": (30, 0),
    "TopMetal2": (134, 0), "TopMetal1": (126, 0), "Metal5": (67, 0), "Metal4": (50, 0),
    "TopVia2": (133, 0), "TopVia1": (125, 0), "Via4": (66, 0),
    "IND": (27, 0), "IND.pin": (27, 2), "IND.text": (27, 25),
}
CUTS = {"TopVia2": (0.9, 1.06, 0.5), "TopVia1": (0.42, 0.42, 0.42), "Via4": (0.19, 0.22, 0.05)}
LEAD_UM = 20.0


def check(width, spacing, inner_diameter, turns):
    if turns < 2 or inner_diameter < width + 2 * spacing:
        raise ValueError("the drawing needs two turns or more and an inner diameter of at least w + 2 s")


def outer_diameter(width, spacing, inner_diameter, turns):
    return inner_diameter + 2 * turns * width + 2 * (turns - 1) * spacing


def centre_path(width, spacing, inner_diameter, turns):
    """Centre-line corners from LA to the inner end, and the LB point, in um."""
    check(width, spacing, inner_diameter, turns)
    pitch = width + spacing
    outer = outer_diameter(width, spacing, inner_diameter, turns)
    half = [outer / 2 - width / 2 - k * pitch for k in range(turns + 1)]
    bottom = -half[0] - width / 2 - LEAD_UM
    points = [(-half[0], bottom), (-half[0], -half[0])]
    for k in range(turns):
        points += [(half[k], -half[k]), (half[k], half[k]), (-half[k], half[k]), (-half[k], -half[k + 1])]
    return points, (-half[turns - 1], bottom)


def centre_length(width, spacing, inner_diameter, turns):
    points, lb = centre_path(width, spacing, inner_diameter, turns)
    turns_length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return turns_length, abs(points[-1][1] - lb[1])


def _box(x0, y0, x1, y1):
    return kdb.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000),
                   round(max(x0, x1) * 1000), round(max(y0, y1) * 1000))


def _leg(start, end, width):
    (x0, y0), (x1, y1) = start, end
    half = width / 2
    if y0 == y1:
        return _box(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    return _box(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


def _array(shapes, name, box, pitch_scale=1.0):
    size, space, enclosure = CUTS[name]
    pitch = (size + space) * pitch_scale
    x0, y0, x1, y1 = (value / 1000 for value in (box.left, box.bottom, box.right, box.top))
    columns = int((x1 - x0 - 2 * enclosure - size) // pitch) + 1
    rows = int((y1 - y0 - 2 * enclosure - size) // pitch) + 1
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
    low = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = low + row * pitch
            shapes[name].insert(_box(x, y, x + size, y + size))


def draw(path, width, spacing, inner_diameter, turns, stack="single", cell_name="spiral",
         labels=("LA", "LB"), marker=True, cut_underpass=False, underpass=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    shapes = {name: cell.shapes(layout.layer(*number)) for name, number in LAYERS.items()}
    turn_layers = ["TopMetal2"] if stack == "single" else ["TopMetal2", "TopMetal1"]
    under_layers = ["TopMetal1"] if stack == "single" else ["Metal5", "Metal4"]
    if underpass:
        under_layers = [underpass]

    points, lb = centre_path(width, spacing, inner_diameter, turns)
    inner = points[-1]
    for start, end in zip(points, points[1:]):
        box = _leg(start, end, width)
        for name in turn_layers:
            shapes[name].insert(box)
        if stack == "strapped":
            _array(shapes, "TopVia2", box, pitch_scale=3.0)

    underpass = _leg(inner, lb, width)
    if cut_underpass:
        middle = (inner[1] + lb[1]) / 2
        underpass = _leg(inner, (lb[0], middle), width)
    for name in under_layers:
        shapes[name].insert(underpass)

    landing_in = _leg(inner, inner, width)
    landing_out = _leg(lb, lb, width)
    for name in turn_layers:
        shapes[name].insert(landing_out)
    for landing in (landing_in, landing_out):
        if stack == "single":
            _array(shapes, "TopVia2", landing)
        else:
            _array(shapes, "TopVia1", landing)
            _array(shapes, "Via4", landing, pitch_scale=2.0)
            shapes["TopMetal1"].insert(landing)

    if marker:
        region = kdb.Region()
        for name in turn_layers + under_layers:
            region += kdb.Region(shapes[name])
        shapes["IND"].insert(region.bbox())
    for label, point in zip(labels, (points[0], lb)):
        if label is None:
            continue
        pin = _leg(point, point, width)
        shapes["IND.pin"].insert(pin)
        shapes["IND.text"].insert(kdb.Text(label, kdb.Trans(pin.center().x, pin.center().y)))
    layout.write(str(path))
    return path


if __name__ == "__main__":
    out, width, spacing, inner, turns, stack = sys.argv[1:7]
    draw(out, float(width), float(spacing), float(inner), int(turns), stack)
