import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402

from galena_tank.inductor import partial, segments  # noqa: E402
from galena_tank.inductor.closed_form import current_sheet  # noqa: E402

GEOMETRIES = [
    (15, 5, 90, 4),
    (9, 5, 100, 4),
    (8, 10, 220, 2),
    (10, 2, 100, 8),
    (20, 5, 150, 6),
    (30, 10, 220, 12),
    (30, 2, 60, 12),
    (8, 2, 20, 2),
]


def summed(tmp_path, geometry):
    return partial.summation(segments.read(draw_spiral.draw(tmp_path / "spiral.gds", *geometry)))


def test_current_sheet_for_lcvco():
    assert current_sheet(15, 5, 90, 4) == pytest.approx(3.423e-9, rel=1e-3)
    assert current_sheet(9, 5, 100, 4) == pytest.approx(3.641e-9, rel=1e-3)


def test_current_sheet_refuses_bad_sizes():
    with pytest.raises(ValueError, match="width"):
        current_sheet(0, 5, 90, 4)
    with pytest.raises(ValueError, match="spacing"):
        current_sheet(15, -1, 90, 4)


@pytest.mark.parametrize("geometry", GEOMETRIES, ids=lambda g: "w{}s{}d{}n{}".format(*g))
def test_closed_form_within_ten_percent_of_sum(tmp_path, geometry):
    total = summed(tmp_path, geometry)["total"]
    assert current_sheet(*geometry) == pytest.approx(total, rel=0.10)


def test_mutual_of_equal_filaments_matches_grover():
    length, distance = 100.0, 20.0
    grover = 2e-7 * length * 1e-6 * (
        math.asinh(length / distance) - (1 + (distance / length) ** 2) ** 0.5 + distance / length)
    assert partial.mutual_parallel(0, length, 0, length, distance) == pytest.approx(grover, rel=1e-9)


def test_opposite_currents_subtract(tmp_path):
    terms = summed(tmp_path, (15, 5, 90, 4))
    assert terms["negative"] < 0 < terms["positive"]
    assert terms["total"] == pytest.approx(terms["self"] + terms["positive"] + terms["negative"])


def test_filaments_agree_with_sum_at_low_frequency(tmp_path):
    geometry = segments.read(draw_spiral.draw(tmp_path / "spiral.gds", 15, 5, 90, 4))
    filaments = partial.Filaments(geometry, across=6, through=2)
    low = filaments.impedance(1e6).imag / (2 * math.pi * 1e6)
    assert low == pytest.approx(partial.summation(geometry)["total"], rel=0.03)
