import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402

from galena_tank.inductor import model, partial, segments, stack  # noqa: E402

LCVCO = (15, 5, 90, 4)


@pytest.fixture(scope="module")
def lcvco(tmp_path_factory):
    path = tmp_path_factory.mktemp("resistance") / "spiral.gds"
    return model.build(segments.read(draw_spiral.draw(path, *LCVCO)))


def hand_sum(width, spacing, inner_diameter, turns):
    turns_length, underpass = draw_spiral.centre_length(width, spacing, inner_diameter, turns)
    cuts = 49
    return (turns_length / width * 0.011 + underpass / width * 0.018
            + 2 * stack.via("TopVia2").resistance.value / cuts)


@pytest.mark.parametrize("geometry", [LCVCO, (9, 5, 100, 4), (8, 2, 60, 6)],
                         ids=lambda g: "w{}s{}d{}n{}".format(*g))
def test_dc_square_count_within_five_percent_of_centre_line(tmp_path, geometry):
    geometry_read = segments.read(draw_spiral.draw(tmp_path / "spiral.gds", *geometry))
    assert geometry_read.dc_resistance() == pytest.approx(hand_sum(*geometry), rel=0.05)


def test_dc_resistance_follows_aluminium_tcr(lcvco):
    metal_cold = lcvco.dc_resistance(27) - lcvco.geometry.via_resistance()
    metal_hot = lcvco.dc_resistance(125) - lcvco.geometry.via_resistance()
    assert metal_hot / metal_cold == pytest.approx(1 + 3700e-6 * 98, abs=0.01)


def test_filaments_at_dc_are_the_centre_line_sum(lcvco):
    geometry = lcvco.geometry
    expected = sum(item.length / item.width * geometry.levels[item.level].sheet_ohm() for item in geometry.segments)
    assert lcvco.filaments.impedance(0.0).real == pytest.approx(expected, rel=1e-9)


def test_crowding_adds_to_skin_effect(lcvco):
    skin = lcvco.ac_factor(2.4e9, 27, crowding=False)
    crowded = lcvco.ac_factor(2.4e9, 27, crowding=True)
    assert 1.0 < skin < crowded


def test_ac_factor_falls_as_metal_warms(lcvco):
    assert lcvco.ac_factor(2.4e9, 125) < lcvco.ac_factor(2.4e9, 27)


def test_filament_split_has_converged(lcvco):
    coarse = partial.Filaments(lcvco.geometry, across=6, through=2).ac_factor(2.4e9)
    assert coarse == pytest.approx(lcvco.ac_factor(2.4e9), rel=0.02)


def test_kuhn_estimate_exceeds_filaments_far_above_critical_frequency(lcvco):
    assert lcvco.kuhn_resistance(2.4e9) > lcvco.series_resistance(2.4e9)
    assert lcvco.kuhn_resistance(1e6) == pytest.approx(lcvco.dc_resistance(), rel=1e-3)


def test_too_many_filaments_fail(lcvco):
    with pytest.raises(ValueError, match="filaments"):
        partial.Filaments(lcvco.geometry, across=60, through=5)
