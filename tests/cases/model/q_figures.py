"""Rs and Q at 2.4 GHz of a few spirals, written as the fixture the model is held to."""
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import design_spiral  # noqa: E402
import draw_spiral  # noqa: E402

from galena_tank.inductor import model, segments  # noqa: E402

FREQUENCY = 2.4e9
TEMPERATURES = (27.0, 125.0)

# name, then the changes to the lcvco spiral or a plain spiral (width, spacing, inner diameter, turns, stack)
CASES = [
    ("lcvco", {}),
    ("lcvco_strapped_3", {"stack": "strapped", "turns": 3}),
    ("lcvco_2", {"turns": 2}),
    ("plain_15_5_90_4", (15, 5, 90, 4, "single")),
    ("plain_9_5_100_4", (9, 5, 100, 4, "single")),
    ("plain_8_2_60_6", (8, 2, 60, 6, "single")),
]


def gds(folder, name, case):
    path = Path(folder) / f"{name}.gds"
    if isinstance(case, dict):
        return design_spiral.draw(path, **case)
    return draw_spiral.draw(path, *case)


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=Path(__file__).parent, check=True).stdout.strip()
    folder = tempfile.mkdtemp(prefix="q_figures_")
    print(f"# made with the code of commit {commit} by python tests/cases/model/q_figures.py")
    print("case,temperature_c,rdc_ohm,rs_ohm,q")
    for name, case in CASES:
        built = model.build(segments.read(str(gds(folder, name, case))))
        for temperature in TEMPERATURES:
            rs = built.series_resistance(FREQUENCY, temperature)
            q = built.quality([FREQUENCY], temperature)[0]
            print(f"{name},{temperature:g},{built.dc_resistance(temperature):.6g},{rs:.6g},{q:.6g}", flush=True)


if __name__ == "__main__":
    main()
