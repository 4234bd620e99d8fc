"""Spirals drawn by the generator from design/lcvco.yaml, with spiral fields changed."""
import dataclasses
from pathlib import Path

from galena_tank.design import load
from galena_tank.primitives import spiral
from galena_tank.tech.export import Writer

ROOT = Path(__file__).parents[3]
DESIGN = ROOT / "design" / "lcvco.yaml"


def draw(path, **changes):
    design = load(DESIGN)
    design = dataclasses.replace(design, spiral=dataclasses.replace(design.spiral, **changes))
    writer = Writer()
    for item in spiral.layout(design, "spiral"):
        writer.add_design(item)
    writer.write(str(path), "spiral")
    return path
