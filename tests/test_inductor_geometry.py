import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402

from galena_tank.design import load  # noqa: E402
from galena_tank.inductor import partial, segments, stack  # noqa: E402
from galena_tank.primitives import spiral  # noqa: E402
from galena_tank.tech.export import Writer  # noqa: E402

LCVCO = (15, 5, 90, 4)


@pytest.fixture(scope="module")
def lcvco(tmp_path_factory):
    path = tmp_path_factory.mktemp("geometry") / "spiral.gds"
    return segments.read(draw_spiral.draw(path, *LCVCO))


def test_path_runs_from_la_to_lb(lcvco):
    first, last = lcvco.segments[0].points()[0], lcvco.segments[-1].points()[1]
    assert first == pytest.approx(lcvco.ports["LA"])
    assert last == pytest.approx(lcvco.ports["LB"])
    for before, after in zip(lcvco.segments, lcvco.segments[1:]):
        assert before.points()[1] == pytest.approx(after.points()[0])


def test_levels_bars_and_crossings(lcvco):
    assert [level.name for level in lcvco.levels] == ["TopMetal2", "TopMetal1"]
    assert len(lcvco.segments) == 4 * 4 + 2
    assert all(item.width == 15 for item in lcvco.segments)
    assert lcvco.segments[-1].level == 1
    assert [joint.via for joint in lcvco.joints] == ["TopVia2", "TopVia2"]
    assert lcvco.crossing_area_um2 == pytest.approx(4 * 15 * 15)


def test_centre_length_matches_drawing(lcvco):
    turns, underpass = draw_spiral.centre_length(*LCVCO)
    assert lcvco.centre_length() == pytest.approx(turns + underpass, rel=0.01)


def test_current_directions_alternate_on_opposite_sides(lcvco):
    bottom = [item for item in lcvco.segments if item.axis == "x" and item.offset < 0 and item.level == 0]
    top = [item for item in lcvco.segments if item.axis == "x" and item.offset > 0 and item.level == 0]
    assert {item.sign for item in bottom} == {1}
    assert {item.sign for item in top} == {-1}


def test_strapped_stack_groups_layers(tmp_path):
    geometry = segments.read(draw_spiral.draw(tmp_path / "strapped.gds", *LCVCO, stack="strapped"))
    assert [level.name for level in geometry.levels] == ["TopMetal2+TopMetal1", "Metal5+Metal4"]
    assert geometry.levels[0].sheet_ohm() == pytest.approx(1 / (1 / 0.011 + 1 / 0.018))


def _cell(tmp_path, cell, **changes):
    design = load(Path(__file__).parents[1] / "design" / "lcvco.yaml")
    design = dataclasses.replace(design, spiral=dataclasses.replace(design.spiral, **changes))
    writer = Writer()
    for item in spiral.layout(design, cell):
        writer.add_design(item)
    writer.write(str(tmp_path / f"{cell}.gds"), cell)
    return segments.read(str(tmp_path / f"{cell}.gds"), cell)


def test_strapped_cell_parts_its_straps_over_the_underpass(tmp_path):
    geometry = _cell(tmp_path, "spiral_strapped")
    assert [level.name for level in geometry.levels] == ["TopMetal2+TopMetal1", "TopMetal2", "TopMetal1"]
    # the TopMetal1 underpass runs under the bottom sides of the three outer turns
    assert geometry.crossing_levels == (1, 2)
    assert geometry.crossing_area_um2 == pytest.approx(3 * 15 * 15)
    assert geometry.ports["LA"] != geometry.ports["LB"]


def test_strapped_cell_has_the_path_of_the_metal5_underpass_spiral(tmp_path):
    cell = _cell(tmp_path, "spiral_strapped")
    metal5 = _cell(tmp_path, "spiral", stack="strapped")
    assert partial.summation(cell)["total"] == pytest.approx(partial.summation(metal5)["total"], rel=0.01)
    assert cell.centre_length() == pytest.approx(metal5.centre_length(), rel=0.02)


def test_no_marker_fails(tmp_path):
    path = draw_spiral.draw(tmp_path / "bare.gds", *LCVCO, marker=False)
    with pytest.raises(segments.GeometryError, match="no IND marker"):
        segments.read(path)


def test_broken_path_fails(tmp_path):
    path = draw_spiral.draw(tmp_path / "cut.gds", *LCVCO, cut_underpass=True)
    with pytest.raises(segments.GeometryError, match="broken path"):
        segments.read(path)


def test_missing_label_fails(tmp_path):
    path = draw_spiral.draw(tmp_path / "unlabelled.gds", *LCVCO, labels=("LA", None))
    with pytest.raises(segments.GeometryError, match="no LB label"):
        segments.read(path)


def test_missing_stack_number_fails(tmp_path):
    path = draw_spiral.draw(tmp_path / "metal3.gds", *LCVCO, underpass="Metal3")
    with pytest.raises(stack.StackError, match="no numbers for metal 'Metal3'"):
        segments.read(path)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(segments.GeometryError, match="cannot read GDS"):
        segments.read(path)
