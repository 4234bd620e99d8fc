"""CPU time of the spiral model, a named commit's code against this tree's, each on one thread."""
import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).parents[3]
WIDTHS = (8, 11, 15, 20)
DIAMETERS = (60, 90, 120, 150, 180)


def child(gds, sweep):
    from galena_tank.inductor import model, segments
    start = time.process_time()
    built = model.build(segments.read(gds))
    q_first = float(built.quality([2.4e9], 27.0)[0])
    first = time.process_time()
    q_new = float(built.quality([2.4e9], 60.0)[0])
    new = time.process_time()
    swept = []
    for path in sweep:
        swept.append(float(model.build(segments.read(path)).quality([2.4e9], 27.0)[0]))
    done = time.process_time()
    return {"model_and_q": first - start, "q_new_temperature": new - first, "sweep": done - new,
            "q_27": q_first, "q_60": q_new, "sweep_q": swept}


def run(source, gds, sweep):
    environment = dict(os.environ, PYTHONPATH=str(source), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                       MKL_NUM_THREADS="1")
    result = subprocess.run([sys.executable, __file__, "--child", str(gds), *map(str, sweep)],
                            capture_output=True, text=True, env=environment, check=True)
    return json.loads(result.stdout.strip().splitlines()[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--old", default="e1b4794")
    parser.add_argument("--child", nargs="+")
    arguments = parser.parse_args()
    if arguments.child:
        print(json.dumps(child(arguments.child[0], arguments.child[1:])))
        return
    sys.path.insert(0, str(Path(__file__).parent))
    import design_spiral
    import draw_spiral
    folder = Path(tempfile.mkdtemp(prefix="spiral_speed_"))
    gds = design_spiral.draw(folder / "lcvco.gds")
    sweep = [draw_spiral.draw(folder / f"w{w}d{d}.gds", w, 5, d, 4) for w in WIDTHS for d in DIAMETERS]
    old = folder / "old"
    old.mkdir()
    archive = subprocess.run(["git", "archive", arguments.old, "src/galena_tank"], cwd=ROOT, check=True,
                             capture_output=True).stdout
    subprocess.run(["tar", "-x", "-C", str(old)], input=archive, check=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "src"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
    rows = {f"code of {arguments.old}": run(old / "src", gds, sweep),
            f"code of {commit}{' with changes in the tree' if changed else ''}": run(ROOT / "src", gds, sweep)}
    print("code,model_and_q_s,q_new_temperature_s,sweep_20_s,q_27,q_60")
    for name, row in rows.items():
        print(f"{name},{row['model_and_q']:.2f},{row['q_new_temperature']:.3f},{row['sweep']:.2f},"
              f"{row['q_27']:.4f},{row['q_60']:.4f}")
    (old_row, new_row) = rows.values()
    worst = max(abs(a / b - 1) for a, b in zip(new_row["sweep_q"], old_row["sweep_q"]))
    print(f"largest change of Q over the sweep: {worst * 100:.2f}%")


if __name__ == "__main__":
    main()
