import math

from .stack import MU_0

# Current-sheet coefficients for a square spiral (Mohan, Hershenson, Boyd and
# Lee, "Simple accurate expressions for planar spiral inductances", IEEE
# JSSC 34(10), 1999, Table I)
SQUARE = (1.27, 2.07, 0.18, 0.13)


def outer_diameter(width, spacing, inner_diameter, turns):
    return inner_diameter + 2 * turns * width + 2 * (turns - 1) * spacing


def current_sheet(width, spacing, inner_diameter, turns, coefficients=SQUARE):
    """Inductance in H of a square spiral, dimensions in um."""
    for name, value in (("width", width), ("inner diameter", inner_diameter), ("turns", turns)):
        if value <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if spacing < 0:
        raise ValueError(f"spacing must not be negative, got {spacing}")
    c1, c2, c3, c4 = coefficients
    outer = outer_diameter(width, spacing, inner_diameter, turns)
    average = (outer + inner_diameter) / 2 * 1e-6
    fill = (outer - inner_diameter) / (outer + inner_diameter)
    return MU_0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)
