"""Figures of the spirals that design/lcvco.yaml draws with other turns and stacks, and of the strapped cell."""
import dataclasses
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import design_spiral  # noqa: E402

from galena_tank.design import load  # noqa: E402
from galena_tank.inductor import model, segments  # noqa: E402
from galena_tank.primitives import spiral  # noqa: E402
from galena_tank.tech.export import Writer  # noqa: E402

CASES = [
    ("single, 2 turns", "spiral", {"turns": 2}),
    ("single, 4 turns (lcvco)", "spiral", {}),
    ("single, 6 turns", "spiral", {"turns": 6}),
    ("strapped, 4 turns, Metal5 underpass", "spiral", {"stack": "strapped"}),
    ("spiral_strapped cell, TopMetal1 underpass", "spiral_strapped", {}),
]


def draw(path, cell, changes):
    if cell == "spiral":
        return design_spiral.draw(path, **changes)
    design = load(design_spiral.DESIGN)
    design = dataclasses.replace(design, spiral=dataclasses.replace(design.spiral, **changes))
    writer = Writer()
    for item in spiral.layout(design, cell):
        writer.add_design(item)
    writer.write(str(path), cell)
    return path


def main():
    folder = Path(tempfile.mkdtemp(prefix="spirals_"))
    print("spiral | bars | filaments along x, y | Ls nH | Rdc 27 C ohm | Rs 2.4 GHz 27 C ohm | Q 27 C | Q 125 C | CPU s")
    for name, cell, changes in CASES:
        path = draw(folder / f"{len(name)}.gds", cell, changes)
        start = time.process_time()
        built = model.build(segments.read(str(path), cell))
        values = [built.quality([2.4e9], temperature)[0] for temperature in (27.0, 125.0)]
        spent = time.process_time() - start
        print(f"{name} | {len(built.geometry.segments)} | {built.filaments.axis_counts[0]}, "
              f"{built.filaments.axis_counts[1]} | {built.inductance * 1e9:.3f} | {built.dc_resistance(27):.3f} | "
              f"{built.series_resistance(2.4e9, 27):.3f} | {values[0]:.2f} | {values[1]:.2f} | {spent:.2f}")


if __name__ == "__main__":
    main()
