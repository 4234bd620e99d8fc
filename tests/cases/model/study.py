"""Figures for the Model section of the spiral notes."""
import copy
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import draw_spiral  # noqa: E402
import magic_cap  # noqa: E402

from galena_tank.design import load  # noqa: E402
from galena_tank.inductor import model, partial, segments, stack  # noqa: E402
from galena_tank.inductor.closed_form import current_sheet  # noqa: E402
from galena_tank.primitives import spiral  # noqa: E402
from galena_tank.tech.export import Writer  # noqa: E402

ROOT = Path(__file__).parents[3]
GEOMETRIES = [(15, 5, 90, 4), (9, 5, 100, 4), (8, 10, 220, 2), (10, 2, 100, 8), (20, 5, 150, 6),
              (30, 10, 220, 12), (30, 2, 60, 12), (8, 2, 20, 2)]
SLAB_DEPTHS_UM = np.geomspace(5, 300, 41)
SLAB_RESISTIVITIES = (20.0, 50.0)


def percent(value, reference):
    return (value - reference) / reference * 100


def drawn_spiral(folder):
    design = load(ROOT / "design" / "lcvco.yaml")
    writer = Writer()
    for item in spiral.layout(design, "spiral"):
        writer.add_design(item)
    path = folder / "drawn.gds"
    writer.write(str(path), "spiral")
    return segments.read(str(path))


def with_slab(built, depth_um, resistivity_ohm_cm):
    """The same model on a substrate slab of another depth and resistivity."""
    if not (depth_um > 0 and resistivity_ohm_cm > 0):
        raise ValueError(f"slab of {depth_um} um at {resistivity_ohm_cm} ohm cm")
    scale = depth_um / built.substrate_depth_um
    probe = copy.copy(built)
    probe.shunt = model.Shunt(oxide=built.shunt.oxide,
                              silicon_c=built.shunt.silicon_c / scale,
                              silicon_r=built.shunt.silicon_r * scale
                              * resistivity_ohm_cm / stack.SUBSTRATE_RESISTIVITY.value)
    return probe


def sweep(folder, geometries):
    return [model.build(segments.read(draw_spiral.draw(folder / "sweep.gds", *geometry))) for geometry in geometries]


def main():
    folder = Path(tempfile.mkdtemp(prefix="spiral_study_"))
    print("geometry | sum nH | closed form nH | difference")
    for geometry in GEOMETRIES:
        read = segments.read(draw_spiral.draw(folder / "l.gds", *geometry))
        total = partial.summation(read)["total"]
        closed = current_sheet(*geometry)
        print(geometry, f"{total * 1e9:.3f} | {closed * 1e9:.3f} | {percent(closed, total):+.1f}%")

    print("geometry | square count ohm | centre line ohm | difference | Cox both sides fF | Magic fF | difference")
    for geometry in ((15, 5, 90, 4), (9, 5, 100, 4), (8, 2, 60, 6)):
        gds = draw_spiral.draw(folder / "c.gds", *geometry)
        read = segments.read(gds)
        turns, underpass = draw_spiral.centre_length(*geometry)
        hand = turns / geometry[0] * 0.011 + underpass / geometry[0] * 0.018 + read.via_resistance()
        built = model.build(read, across=2, through=1)
        oxide = 2 * built.shunt.oxide * 1e15
        magic = magic_cap.substrate_capacitance(gds, folder)
        print(geometry, f"{read.dc_resistance():.3f} | {hand:.3f} | {percent(read.dc_resistance(), hand):+.1f}% | "
              f"{oxide:.1f} | {magic:.1f} | {percent(oxide, magic):+.1f}%")

    lcvco_read = segments.read(draw_spiral.draw(folder / "lcvco.gds", 15, 5, 90, 4))
    lcvco = model.build(lcvco_read)
    print(f"lcvco Ls {lcvco.inductance * 1e9:.3f} nH, closed form {current_sheet(15, 5, 90, 4) * 1e9:.3f} nH")
    print(f"lcvco {len(lcvco_read.segments)} bars, {lcvco.filaments.count} filaments")
    for temperature in (27.0, 125.0):
        dc = lcvco.dc_resistance(temperature)
        crowded = lcvco.series_resistance(2.4e9, temperature)
        skin = lcvco.series_resistance(2.4e9, temperature, crowding=False)
        kuhn = lcvco.kuhn_resistance(2.4e9, temperature)
        with_crowding = lcvco.quality([2.4e9], temperature)[0]
        without = lcvco.quality([2.4e9], temperature, crowding=False)[0]
        spice = model.ngspice_quality(lcvco, 2.4e9, temperature, folder / f"ac{temperature:g}")
        print(f"{temperature:g} C: Rdc {dc:.3f}, Rs skin only {skin:.3f}, Rs filaments {crowded:.3f}, "
              f"Kuhn {kuhn:.3f} ohm; Q with crowding {with_crowding:.2f}, without {without:.2f}, "
              f"ngspice {spice:.2f} ({percent(spice, with_crowding):+.3f}%)")
    print("Cs {:.2f} fF, Cox {:.2f} fF, Csi {:.2f} fF, Rsi {:.0f} ohm each side, substrate depth {:.0f} um".format(
        lcvco.capacitance_series * 1e15, lcvco.shunt.oxide * 1e15, lcvco.shunt.silicon_c * 1e15,
        lcvco.shunt.silicon_r, lcvco.substrate_depth_um))
    model_split = lcvco.ac_factor(2.4e9)
    for across, through in ((6, 2), (10, 3), (20, 6)):
        other = partial.Filaments(lcvco_read, across=across, through=through).ac_factor(2.4e9)
        print(f"AC factor at 2.4 GHz, 27 C: model's split {model_split:.4f}, {across} by {through} {other:.4f} "
              f"({percent(other, model_split):+.2f}%)")

    # substrate slab
    for resistivity in SLAB_RESISTIVITIES:
        values = [with_slab(lcvco, depth, resistivity).quality([2.4e9], 125.0)[0] for depth in SLAB_DEPTHS_UM]
        least, most = int(np.argmin(values)), int(np.argmax(values))
        print(f"Q at 2.4 GHz, 125 C, slab of {resistivity:g} ohm cm, 5 to 300 um deep: least {values[least]:.2f} "
              f"at {SLAB_DEPTHS_UM[least]:.0f} um, most {values[most]:.2f} at {SLAB_DEPTHS_UM[most]:.0f} um")

    drawn = drawn_spiral(folder)
    print(f"drawn spiral of design/lcvco.yaml: {len(drawn.segments)} bars, "
          f"{partial.Filaments(drawn).count} filaments")

    strapped = model.build(segments.read(draw_spiral.draw(folder / "strapped.gds", 15, 5, 90, 4, "strapped")))
    single_q = lcvco.quality([2e9])[0]
    strapped_q = strapped.quality([2e9])[0]
    print(f"Q at 2 GHz: single {single_q:.2f}, strapped {strapped_q:.2f}, ratio {strapped_q / single_q:.2f}")

    # trends of the inductor paper
    turns = sweep(folder, [(10, 5, 100, count) for count in (2, 4, 6, 8)])
    print("L over turns 2, 4, 6, 8 (10, 5, 100): " + ", ".join(f"{item.inductance * 1e9:.2f}" for item in turns)
          + " nH")
    diameters = sweep(folder, [(10, 5, diameter, 4) for diameter in (40, 100, 160, 220)])
    print("L over inner diameter 40, 100, 160, 220 um (10, 5, n 4): "
          + ", ".join(f"{item.inductance * 1e9:.2f}" for item in diameters) + " nH")
    widths = sweep(folder, [(width, 5, 100, 4) for width in (8, 15, 22, 30)])
    inductances = [item.inductance for item in widths]
    print("L over width 8, 15, 22, 30 um (s 5, d 100, n 4): " + ", ".join(f"{value * 1e9:.2f}" for value in inductances)
          + f" nH, spread {percent(max(inductances), min(inductances)):.0f}%; turn sweep ratio "
          f"{turns[-1].inductance / turns[0].inductance:.1f}")
    print("Q at 0.9 GHz over width 8, 15, 22, 30 um: "
          + ", ".join(f"{item.quality([0.9e9])[0]:.2f}" for item in widths))
    spacings = sweep(folder, [(15, spacing, 100, 4) for spacing in (2, 5, 10)])
    values = [item.quality([2e9])[0] for item in spacings]
    print("Q at 2 GHz over spacing 2, 5, 10 um (15, d 100, n 4): " + ", ".join(f"{value:.2f}" for value in values)
          + f", spread {percent(max(values), min(values)):.1f}%")
    frequencies = np.linspace(0.1e9, 30e9, 300)
    values = lcvco.quality(frequencies)
    peak = int(np.argmax(values))
    if not np.any(values[peak:] < 0):
        raise SystemExit("Q of lcvco does not cross zero below 30 GHz")
    after = peak + int(np.argmax(values[peak:] < 0))
    zero = np.interp(0.0, [values[after], values[after - 1]], [frequencies[after], frequencies[after - 1]])
    print(f"lcvco Q peaks at {values[peak]:.2f} at {frequencies[peak] / 1e9:.2f} GHz, "
          f"crosses zero at {zero / 1e9:.2f} GHz")


if __name__ == "__main__":
    main()
