import dataclasses
import sys
from pathlib import Path

import pytest
import yaml

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import design_spiral  # noqa: E402

from galena_tank import build  # noqa: E402
from galena_tank.design import load  # noqa: E402
from galena_tank.inductor import partial, reach, segments  # noqa: E402
from galena_tank.primitives import spiral as spiral_primitive  # noqa: E402
from galena_tank.tech.export import Writer  # noqa: E402

DESIGN = Path(__file__).parents[1] / "design" / "lcvco.yaml"

# style, stack, width, spacing, inner diameter, turns
DRAWN = [
    ("bridged", "single", 15, 5, 90, 4),
    ("bridged", "single", 8, 2, 60, 5),
    ("bridged", "single", 4, 2, 24, 2),
    ("one_piece", "single", 30, 5, 150, 3),
    ("bridged", "strapped", 15, 5, 90, 4),
    ("one_piece", "strapped", 4, 2, 24, 5),
]


@pytest.mark.parametrize("style, stack, width, spacing, diameter, turns", DRAWN,
                         ids=["-".join(map(str, case)) for case in DRAWN])
def test_count_from_fields_bounds_the_drawn_spiral(tmp_path, style, stack, width, spacing, diameter, turns):
    changes = dict(style=style, stack=stack, width=width, spacing=spacing, inner_diameter=diameter, turns=turns)
    drawn = partial.Filaments(segments.read(str(design_spiral.draw(tmp_path / "spiral.gds", **changes))))
    fields = dataclasses.replace(load(DESIGN).spiral, **changes)
    bound = reach.axis_filaments(fields)
    assert max(drawn.axis_counts) <= bound <= 1.15 * max(drawn.axis_counts)


@pytest.mark.parametrize("style, turns", [("bridged", 4), ("one_piece", 3), ("bridged", 2)])
def test_count_from_fields_bounds_the_drawn_strapped_cell(tmp_path, style, turns):
    design = load(DESIGN)
    design = dataclasses.replace(design, spiral=dataclasses.replace(design.spiral, style=style, turns=turns))
    writer = Writer()
    for item in spiral_primitive.layout(design, "spiral_strapped"):
        writer.add_design(item)
    writer.write(str(tmp_path / "cell.gds"), "spiral_strapped")
    drawn = partial.Filaments(segments.read(str(tmp_path / "cell.gds"), "spiral_strapped"))
    bound = reach.axis_filaments(design.spiral, "spiral_strapped")
    assert max(drawn.axis_counts) <= bound <= 1.15 * max(drawn.axis_counts)


def test_metals_are_the_drawing_ones():
    for stack, layers in spiral_primitive.UNDERPASS.items():
        assert reach.UNDERPASS_METALS[stack] == layers
    assert reach.TURN_METALS["single"] == ("TopMetal2",)


def _write(tmp_path, **changes):
    data = yaml.safe_load(DESIGN.read_text())
    data["spiral"].update(changes)
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("stack, served", [("single", 9), ("strapped", 10)])
def test_loader_takes_the_most_turns_the_model_serves(tmp_path, stack, served):
    assert load(_write(tmp_path, stack=stack, turns=served)).spiral.turns == served


@pytest.mark.parametrize("view", ["gds", "netlist"])
@pytest.mark.parametrize("stack, refused, count, cell", [("single", 10, 2556, "spiral"),
                                                         ("strapped", 11, 2450, "spiral_strapped")])
def test_loader_refuses_one_turn_more(capsys, tmp_path, view, stack, refused, count, cell):
    path = _write(tmp_path, stack=stack, turns=refused)
    out = tmp_path / "out"
    code = build.main([view, "--design", str(path), "--out", str(out), "spiral"])
    lines = capsys.readouterr().err.splitlines()
    assert code != 0
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"error: {path}: spiral.turns: {refused} turns of a 15 um line need up to {count} "
                               f"filaments along one axis in the model of {cell}, more than its 2400"), lines[0]
    assert not out.exists()
