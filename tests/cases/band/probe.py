"""The two band points of every crossing of the crossings study and of tt, ss_hot and ff_cold, on one build.

Run from the project's root with PDK=ihp-sg13g2, after make all for the build folder:

    .venv/bin/python tests/cases/band/probe.py BUILD OUT [JOBS]

It prints the five lowest band_high and the five highest band_low cases, then the worst of each with its margin
from the specification's limits. It judges nothing.
"""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from galena_tank.lcvco import crossings


def cases():
    items = crossings.crossing_list()
    listed = {item["corner"] for item in items}
    for name, corner in crossings.spec_corners().items():
        if name not in listed:
            items.append(dict(corner, lists=[], corner=name))
    return items


def main(build, out, jobs=8):
    netlist = os.path.join(build, "merged", "lcvco.spice")
    model = os.path.join(build, "model", "inductor2.lib")
    for path in (netlist, model):
        if not os.path.exists(path):
            raise SystemExit(f"error: no {path}")

    def one(case):
        figures, seconds = crossings.run_band(os.path.join(out, case["name"]), case, netlist, model)
        return case["name"], case["corner"], figures, seconds

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, cases()))
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "band.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    for name, corner, figures, _ in sorted(results, key=lambda item: item[2]["f_high_ghz"])[:5]:
        print(f"high {name} {corner or ''} {figures['f_high_ghz']:.4f}")
    for name, corner, figures, _ in sorted(results, key=lambda item: -item[2]["f_low_ghz"])[:5]:
        print(f"low {name} {corner or ''} {figures['f_low_ghz']:.4f}")
    limits = crossings.spec_limits()
    low = max(results, key=lambda item: item[2]["f_low_ghz"])
    high = min(results, key=lambda item: item[2]["f_high_ghz"])
    f_low, f_high = low[2]["f_low_ghz"], high[2]["f_high_ghz"]
    print(f"worst low {f_low:.4f} at {low[0]} ({100 * (limits['band_low'] - f_low) / limits['band_low']:.2f}%), "
          f"high {f_high:.4f} at {high[0]} ({100 * (f_high - limits['band_high']) / limits['band_high']:.2f}%), "
          f"{len(results)} cases, ngspice CPU {sum(item[3] for item in results):.0f} s")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 8)
