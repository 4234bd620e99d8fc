import os

import pytest

from galena_tank.osc import model_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    previous = os.getcwd()
    os.chdir(ROOT)
    try:
        return model_check.compare(str(tmp_path_factory.mktemp("model_check")))
    finally:
        os.chdir(previous)


def test_every_point_is_run(rows):
    assert {(row[0], row[1], row[2]) for row in rows} == {
        (corner, code, vtune) for corner in model_check.CORNERS for code, vtune in model_check.POINTS}


def test_model_agrees_with_the_extraction_within_one_percent(rows):
    assert not model_check.misses(rows), model_check.report(rows, "pytest")


@pytest.mark.parametrize("difference, missed", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_tolerance(difference, missed):
    row = ("tt", 7, 0.0, 2.4e9 * (1 + difference), 2.4e9, difference)
    assert bool(model_check.misses([row])) is missed


def test_missing_model_fails(tmp_path):
    with pytest.raises(model_check.ModelCheckError, match="no .*nothing.osdi"):
        model_check.compare(str(tmp_path), osdi=str(tmp_path / "nothing.osdi"))
