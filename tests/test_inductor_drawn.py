from pathlib import Path

import pytest

from galena_tank.design import load
from galena_tank.inductor import model, partial, segments
from galena_tank.inductor.closed_form import current_sheet
from galena_tank.primitives import spiral
from galena_tank.tech.export import Writer


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    design = load(Path(__file__).parents[1] / "design" / "lcvco.yaml")
    writer = Writer()
    for item in spiral.layout(design, "spiral"):
        writer.add_design(item)
    path = tmp_path_factory.mktemp("drawn") / "spiral.gds"
    writer.write(str(path), "spiral")
    return design.spiral, segments.read(str(path))


def test_closed_form_within_ten_percent_of_drawn_sum(drawn):
    geometry, read = drawn
    total = partial.summation(read)["total"]
    closed = current_sheet(geometry.width, geometry.spacing, geometry.inner_diameter, geometry.turns)
    assert closed == pytest.approx(total, rel=0.10)


def test_drawn_model_takes_the_sum(drawn):
    _, read = drawn
    built = model.build(read)
    assert built.inductance == pytest.approx(partial.summation(read)["total"], rel=1e-9)
