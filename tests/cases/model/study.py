"""Figures for the Model section of doc/spiral.rst."""
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import draw_spiral  # noqa: E402
import magic_cap  # noqa: E402

from galena_tank.inductor import model, partial, segments  # noqa: E402
from galena_tank.inductor.closed_form import current_sheet  # noqa: E402

GEOMETRIES = [(15, 5, 90, 4), (9, 5, 100, 4), (8, 10, 220, 2), (10, 2, 100, 8), (20, 5, 150, 6),
              (30, 10, 220, 12), (30, 2, 60, 12), (8, 2, 20, 2)]


def main():
    folder = Path(tempfile.mkdtemp(prefix="spiral_study_"))
    print("geometry | sum nH | closed form nH | difference")
    for geometry in GEOMETRIES:
        read = segments.read(draw_spiral.draw(folder / "l.gds", *geometry))
        total = partial.summation(read)["total"]
        closed = current_sheet(*geometry)
        print(geometry, f"{total * 1e9:.3f} | {closed * 1e9:.3f} | {(closed - total) / total * 100:+.1f}%")

    print("geometry | square count ohm | centre line ohm | Cox both sides fF | Magic fF")
    for geometry in ((15, 5, 90, 4), (9, 5, 100, 4), (8, 2, 60, 6)):
        gds = draw_spiral.draw(folder / "c.gds", *geometry)
        read = segments.read(gds)
        turns, underpass = draw_spiral.centre_length(*geometry)
        hand = turns / geometry[0] * 0.011 + underpass / geometry[0] * 0.018 + read.via_resistance()
        built = model.build(read, across=2, through=1)
        magic = magic_cap.substrate_capacitance(gds, folder)
        print(geometry, f"{read.dc_resistance():.3f} | {hand:.3f} | {2 * built.shunt.oxide * 1e15:.1f} | {magic:.1f}")

    lcvco = model.build(segments.read(draw_spiral.draw(folder / "lcvco.gds", 15, 5, 90, 4)))
    print(f"lcvco Ls {lcvco.inductance * 1e9:.3f} nH, closed form {current_sheet(15, 5, 90, 4) * 1e9:.3f} nH")
    for temperature in (27.0, 125.0):
        dc = lcvco.dc_resistance(temperature)
        crowded = lcvco.series_resistance(2.4e9, temperature)
        skin = lcvco.series_resistance(2.4e9, temperature, crowding=False)
        kuhn = lcvco.kuhn_resistance(2.4e9, temperature)
        with_crowding = lcvco.quality([2.4e9], temperature)[0]
        without = lcvco.quality([2.4e9], temperature, crowding=False)[0]
        spice = model.ngspice_quality(lcvco, 2.4e9, temperature, folder / f"ac{temperature:g}")
        print(f"{temperature:g} C: Rdc {dc:.3f}, Rs skin only {skin:.3f}, Rs filaments {crowded:.3f}, "
              f"Kuhn {kuhn:.3f} ohm; Q with crowding {with_crowding:.2f}, without {without:.2f}, ngspice {spice:.2f}")
    print("Cs {:.2f} fF, Cox {:.2f} fF, Csi {:.2f} fF, Rsi {:.0f} ohm each side, substrate depth {:.0f} um".format(
        lcvco.capacitance_series * 1e15, lcvco.shunt.oxide * 1e15, lcvco.shunt.silicon_c * 1e15,
        lcvco.shunt.silicon_r, lcvco.substrate_depth_um))

    strapped = model.build(segments.read(draw_spiral.draw(folder / "strapped.gds", 15, 5, 90, 4, "strapped")))
    single_q = lcvco.quality([2e9])[0]
    strapped_q = strapped.quality([2e9])[0]
    print(f"Q at 2 GHz: single {single_q:.2f}, strapped {strapped_q:.2f}, ratio {strapped_q / single_q:.2f}")


if __name__ == "__main__":
    main()
