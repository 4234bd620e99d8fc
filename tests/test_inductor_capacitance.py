import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402
import magic_cap  # noqa: E402

from galena_tank.inductor import model, segments, stack  # noqa: E402


def test_stack_heights_match_kit_capacitance_table():
    assert stack.oxide_between("TopMetal1", "TopMetal2") * 1e6 == pytest.approx(13.0, rel=0.05)
    assert stack.oxide_between("Metal5", "TopMetal1") * 1e6 == pytest.approx(42.5, rel=0.05)
    assert stack.oxide_to_substrate(stack.metal("TopMetal2").bottom_um) * 1e6 == pytest.approx(3.233, rel=0.02)


def test_missing_stack_numbers_fail():
    with pytest.raises(stack.StackError, match="Metal3"):
        stack.metal("Metal3")
    with pytest.raises(stack.StackError, match="Via3"):
        stack.via("Via3")
    with pytest.raises(stack.StackError, match="does not lie above"):
        stack.oxide_between("TopMetal2", "TopMetal1")


def test_series_capacitance_is_underpass_overlap(tmp_path):
    geometry = segments.read(draw_spiral.draw(tmp_path / "spiral.gds", 15, 5, 90, 4))
    built = model.build(geometry)
    expected = 4 * 15 * 15 * 1e-12 * stack.oxide_between("TopMetal1", "TopMetal2")
    assert built.capacitance_series == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("geometry", [(15, 5, 90, 4), (9, 5, 100, 4), (8, 2, 60, 6)],
                         ids=lambda g: "w{}s{}d{}n{}".format(*g))
def test_oxide_capacitance_within_twenty_percent_of_magic(tmp_path, geometry):
    if shutil.which("magic") is None or not magic_cap.rcfile().exists():
        pytest.fail("Magic or the kit's magicrc is missing, so Cox cannot be checked")
    gds = draw_spiral.draw(tmp_path / "spiral.gds", *geometry)
    built = model.build(segments.read(gds), across=2, through=1)
    magic = magic_cap.substrate_capacitance(gds, tmp_path)
    assert 2 * built.shunt.oxide * 1e15 == pytest.approx(magic, rel=0.20)


def test_substrate_branch_uses_kit_resistivity(tmp_path):
    geometry = segments.read(draw_spiral.draw(tmp_path / "spiral.gds", 15, 5, 90, 4))
    built = model.build(geometry, across=2, through=1)
    relaxation = built.shunt.silicon_r * built.shunt.silicon_c
    expected = 0.50 * stack.EPSILON_0 * 11.9
    assert relaxation == pytest.approx(expected, rel=1e-6)
