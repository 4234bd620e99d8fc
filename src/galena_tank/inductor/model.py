import argparse
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import paths
from . import partial, segments, stack
from .closed_form import current_sheet

F_DESIGN = 2.4e9
TEMPERATURES = (-40.0, 27.0, 125.0)
RASTER_UM = 0.25
SHEET_FRINGE = 1.40
SHEET_EXPONENT = 0.222


@dataclass
class Shunt:
    oxide: float
    silicon_c: float
    silicon_r: float


@dataclass
class SpiralModel:
    geometry: object
    inductance: float
    closed_form: float
    capacitance_series: float
    shunt: Shunt
    filaments: object
    metal_area_um2: float
    substrate_depth_um: float
    area_capacitance: float
    fringe_capacitance: float
    summation_terms: dict = field(default_factory=dict)
    _factors: dict = field(default_factory=dict)

    def dc_resistance(self, temperature=stack.T_NOMINAL):
        return self.geometry.dc_resistance(temperature)

    def ac_factors(self, frequencies, temperature=stack.T_NOMINAL, crowding=True):
        """Filament Rac/Rdc at each frequency, each solved once and kept."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        key = (float(temperature), bool(crowding))
        known = self._factors.setdefault(key, {})
        missing = sorted({float(f) for f in frequencies} - set(known))
        if missing:
            known.update(zip(missing, self.filaments.ac_factors(missing, temperature, coupled=crowding)))
        return np.array([known[float(f)] for f in frequencies])

    def ac_factor(self, frequency, temperature=stack.T_NOMINAL, crowding=True):
        return float(self.ac_factors([frequency], temperature, crowding)[0])

    def series_resistances(self, frequencies, temperature=stack.T_NOMINAL, crowding=True):
        metal = self.dc_resistance(temperature) - self.geometry.via_resistance()
        return metal * self.ac_factors(frequencies, temperature, crowding) + self.geometry.via_resistance()

    def series_resistance(self, frequency, temperature=stack.T_NOMINAL, crowding=True):
        return float(self.series_resistances([frequency], temperature, crowding)[0])

    def kuhn_resistance(self, frequency, temperature=stack.T_NOMINAL):
        """First-order current-crowding estimate after Kuhn and Ibrahim."""
        width, spacing = typical_pitch(self.geometry)
        level = self.geometry.levels[0]
        critical = 3.1 * (width + spacing) * level.sheet_ohm(temperature) / (stack.MU_0 * (width * 1e-6) ** 2) * 1e-6
        omega = 2 * math.pi * frequency
        return self.dc_resistance(temperature) * (1 + 0.1 * (omega / critical) ** 2)

    def y_parameters(self, frequencies, temperature=stack.T_NOMINAL, crowding=True):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2 * math.pi * frequencies
        resistance = self.series_resistances(frequencies, temperature, crowding)
        series = 1 / (resistance + 1j * omega * self.inductance) + 1j * omega * self.capacitance_series
        silicon = 1 / self.shunt.silicon_r + 1j * omega * self.shunt.silicon_c
        shunt = 1 / (1 / (1j * omega * self.shunt.oxide) + 1 / silicon)
        y = np.empty((len(frequencies), 2, 2), dtype=complex)
        y[:, 0, 0] = y[:, 1, 1] = series + shunt
        y[:, 0, 1] = y[:, 1, 0] = -series
        return y

    def network(self, frequencies, temperature=stack.T_NOMINAL, crowding=True):
        import skrf
        frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="hz")
        y = self.y_parameters(frequency.f, temperature, crowding)
        return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, z0=50), z0=50, name="spiral")

    def quality(self, frequencies, temperature=stack.T_NOMINAL, crowding=True):
        """Im over Re of the input impedance with port 2 grounded, from the Y parameters."""
        impedance = 1 / self.y_parameters(frequencies, temperature, crowding)[:, 0, 0]
        return impedance.imag / impedance.real

    def effective_inductance(self, frequencies, temperature=stack.T_NOMINAL, crowding=True):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        impedance = 1 / self.y_parameters(frequencies, temperature, crowding)[:, 0, 0]
        return impedance.imag / (2 * math.pi * frequencies)


def quality(network):
    """Im over Re of the input impedance with port 2 grounded."""
    impedance = 1 / network.y[:, 0, 0]
    return impedance.imag / impedance.real


def typical_pitch(geometry):
    """Most common bar width and the gap to the next parallel bar on the turn level."""
    bars = [item for item in geometry.segments if item.level == 0]
    if not bars:
        raise segments.GeometryError("no bars on the turn level")
    widths = [item.width for item in bars]
    width = max(set(widths), key=widths.count)
    gaps = []
    for item in bars:
        for other in bars:
            if other is item or other.axis != item.axis:
                continue
            overlap = min(item.high, other.high) - max(item.low, other.low)
            gap = abs(item.offset - other.offset) - (item.width + other.width) / 2
            if overlap > 0 and gap > 0:
                gaps.append(gap)
    if not gaps:
        raise segments.GeometryError("no parallel neighbours on the turn level, so no spacing")
    return width, min(gaps)


def _raster(geometry):
    projected = geometry.projected()
    box = projected.bbox()
    step = round(RASTER_UM * segments.UM)
    left, bottom = box.left - step, box.bottom - step
    columns = (box.width() + 2 * step) // step + 1
    rows = (box.height() + 2 * step) // step + 1
    height = np.full((rows, columns), np.inf)
    thickness = np.zeros((rows, columns))
    for index, footprint in enumerate(geometry.footprints):
        level = geometry.levels[index]
        for piece in segments._pieces(footprint, index):
            b = piece.box
            x0, x1 = round((b.left - left) / step), round((b.right - left) / step)
            y0, y1 = round((b.bottom - bottom) / step), round((b.top - bottom) / step)
            window = height[y0:y1, x0:x1]
            lower = level.bottom_um < window
            window[lower] = level.bottom_um
            thickness[y0:y1, x0:x1][lower] = level.thickness_um
    return height, thickness


def _edge_fringe(height, thickness):
    """Fringe per edge element from runs of empty cells along each row."""
    rows, columns = height.shape
    padded = np.zeros((rows, columns + 2), dtype=np.int8)
    padded[:, 1:-1] = np.isfinite(height)
    step = np.diff(padded.ravel())
    # runs of metal along the rows, start cell and one past the end, in padded flat indices
    starts = np.flatnonzero(step == 1) + 1
    ends = np.flatnonzero(step == -1) + 1
    row = starts // (columns + 2)
    same_row = row[1:] == row[:-1]
    gaps = np.where(same_row, (starts[1:] - ends[:-1]) * RASTER_UM, np.inf)
    before = np.concatenate([[np.inf], gaps])
    after = np.concatenate([gaps, [np.inf]])
    total = 0.0
    for cells, gap in ((starts, before), (ends - 1, after)):
        r, c = cells // (columns + 2), cells % (columns + 2) - 1
        h, t = height[r, c], thickness[r, c]
        share = np.where(np.isinf(gap), 1.0, 2 / math.pi * np.arctan(gap / (2 * h)))
        total += float(np.sum(RASTER_UM * 1e-6 * _fringe_per_length(h, t) * share))
    return total


def _fringe_per_length(height_um, thickness_um):
    """One edge's fringe in F/m, half the two-edge term of Sakurai and Tamaru."""
    permittivity = stack.EPSILON_0 * stack.OXIDE_PERMITTIVITY.value
    return permittivity * SHEET_FRINGE * (thickness_um / height_um) ** SHEET_EXPONENT


def oxide_capacitance(geometry):
    """Area and fringe capacitance in F of the spiral's metal to the substrate."""
    height, thickness = _raster(geometry)
    area = 0.0
    lower = None
    for index in reversed(range(len(geometry.footprints))):
        footprint = geometry.footprints[index]
        exposed = footprint if lower is None else footprint - lower
        level = geometry.levels[index]
        area += exposed.area() * 1e-18 * stack.oxide_to_substrate(level.bottom_um)
        lower = footprint if lower is None else (lower + footprint).merged()
    fringe = _edge_fringe(height, thickness) + _edge_fringe(height.T, thickness.T)
    return area, fringe


def substrate_depth(geometry):
    """Depth of a slab whose resistance equals the spreading resistance of the footprint.

    A disc of the footprint's outer area on a half-space spreads into rho / (4 a),
    which a slab under the same area matches at a depth of sqrt(pi A) / 4.
    """
    box = geometry.projected().bbox()
    outer = box.width() * box.height() / segments.UM ** 2
    return math.sqrt(math.pi * outer) / 4


def build(geometry, across=None, through=None, design=None):
    terms = partial.summation(geometry)
    width, spacing = typical_pitch(geometry)
    if design is None:
        closed = math.nan
    else:
        closed = current_sheet(design.width, design.spacing, design.inner_diameter, design.turns)

    if geometry.crossing_levels:
        upper, lower = geometry.crossing_levels
        top_of_lower = max(geometry.levels[lower].metals, key=lambda item: item.top_um).name
        bottom_of_upper = min(geometry.levels[upper].metals, key=lambda item: item.bottom_um).name
        series = geometry.crossing_area_um2 * 1e-12 * stack.oxide_between(top_of_lower, bottom_of_upper)
    else:
        series = 0.0

    area, fringe = oxide_capacitance(geometry)
    metal_area = geometry.projected().area() / segments.UM ** 2
    depth = substrate_depth(geometry)
    permittivity = stack.EPSILON_0 * stack.SILICON_PERMITTIVITY.value
    half = metal_area / 2 * 1e-12
    shunt = Shunt(oxide=(area + fringe) / 2,
                  silicon_c=half * permittivity / (depth * 1e-6),
                  silicon_r=stack.substrate_resistivity() * depth * 1e-6 / half)
    return SpiralModel(geometry, terms["total"], closed, series, shunt,
                       partial.Filaments(geometry, across, through), metal_area, depth, area, fringe, terms)


def fit_temperature(model, frequency=F_DESIGN, temperatures=TEMPERATURES):
    """Series resistance at one frequency as R0 (1 + tc1 dT + tc2 dT^2), dT from 27 C."""
    values = np.array([model.series_resistance(frequency, t) for t in temperatures])
    rise = np.array(temperatures) - stack.T_NOMINAL
    tc2, tc1, r0 = np.polyfit(rise, values, 2)
    return r0, tc1 / r0, tc2 / r0


def _value(number):
    return f"{number:.6g}"


def subcircuit(model, frequency=F_DESIGN, name="inductor2", spiral=None):
    r0, tc1, tc2 = fit_temperature(model, frequency)
    # LVS compares the sizes on each instance; the elements below hold the drawn spiral alone
    sizes = ""
    if spiral is not None:
        sizes = (f" w={spiral.width:g}u s={spiral.spacing:g}u d={spiral.inner_diameter:g}u"
                 f" nr_r={spiral.turns}")
    return "\n".join([
        f"* {name}: series branch of the spiral, resistance fitted at {frequency / 1e9:g} GHz",
        f"* Ls from the partial-inductance sum, Rs from the square count with the filament AC factor",
        f".subckt {name} LA LB SUB{sizes}",
        f"L1 LA mid {_value(model.inductance)}",
        f"R1 mid LB {_value(r0)} tc1={_value(tc1)} tc2={_value(tc2)}",
        f"C1 LA LB {_value(model.capacitance_series)}",
        f".ends {name}",
        "",
    ])


def shunt_elements(model, la="LA", lb="LB", substrate="SUB", prefix="spiral"):
    """Cox, Csi and Rsi at each port as plain SPICE lines."""
    lines = []
    for side, port in (("a", la), ("b", lb)):
        node = f"{prefix}_sub_{side}"
        lines += [
            f"C{prefix}_ox_{side} {port} {node} {_value(model.shunt.oxide)}",
            f"C{prefix}_si_{side} {node} {substrate} {_value(model.shunt.silicon_c)}",
            f"R{prefix}_si_{side} {node} {substrate} {_value(model.shunt.silicon_r)}",
        ]
    return lines


def ac_deck(model, library, frequency=F_DESIGN, temperature=stack.T_NOMINAL, output="zin.txt"):
    lines = [
        "* spiral input impedance, port 2 grounded",
        f".include {library}",
        ".temp {:g}".format(temperature),
        "Xspiral LA 0 0 inductor2",
    ]
    lines += shunt_elements(model, "LA", "0", "0")
    lines += [
        "Iin 0 LA dc 0 ac 1",
        f".ac lin 1 {frequency:g} {frequency:g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {output} real(v(LA)) imag(v(LA))",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ngspice_quality(model, frequency=F_DESIGN, temperature=stack.T_NOMINAL, folder=None):
    """Q from an ngspice AC run of the inductor2 subcircuit and the shunt elements."""
    folder = Path(folder or tempfile.mkdtemp(prefix="spiral_ac_"))
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "inductor2.lib"
    library.write_text(subcircuit(model, frequency))
    deck = folder / "spiral_ac.sp"
    deck.write_text(ac_deck(model, library.name, frequency, temperature))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=120)
    data = folder / "zin.txt"
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed in {folder}: {result.stderr[-500:]}")
    numbers = [float(item) for item in data.read_text().split()]
    if len(numbers) < 4:
        raise RuntimeError(f"ngspice wrote no impedance in {data}")
    real, imaginary = numbers[1], numbers[3]
    return imaginary / real


def report(model, frequency=F_DESIGN):
    rows = {}
    for temperature in (27.0, 125.0):
        for crowding in (True, False):
            rows[(temperature, crowding)] = float(model.quality([frequency], temperature, crowding)[0])
    return rows


def plot_title(quantity, gds, design=None):
    """Design and quantity on the first line, the command that drew it on the second."""
    if design:
        name = f"{Path(design).stem} spiral ({design})"
    else:
        name = f"spiral in {gds}, no design file"
    return f"{name}: {quantity}\npython -m galena_tank.inductor.model --gds {gds}"


def plots(model, folder, frequencies, gds, design=None):
    """spiral_q.png and spiral_l.png in folder; returns both figures."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temperatures = (27.0, 125.0)
    design_line = f"{F_DESIGN / 1e9:g} GHz design frequency"

    # Q against frequency
    quality_figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for temperature in temperatures:
        for crowding, style in ((True, "-"), (False, "--")):
            label = f"{temperature:g} C, {'with' if crowding else 'without'} crowding"
            axis.plot(frequencies / 1e9, model.quality(frequencies, temperature, crowding), style, label=label)
    axis.axvline(F_DESIGN / 1e9, color="grey", linewidth=0.5, label=design_line)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Q, port 2 grounded")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    quality_figure.suptitle(plot_title(f"Q at {temperatures[0]:g} C and {temperatures[1]:g} C", gds, design),
                            fontsize=9)
    quality_figure.tight_layout()
    quality_figure.savefig(Path(folder) / "spiral_q.png", dpi=120)
    plt.close(quality_figure)

    # effective L against frequency
    inductance_figure, axis = plt.subplots(figsize=(6.4, 4.4))
    axis.plot(frequencies / 1e9, model.effective_inductance(frequencies, stack.T_NOMINAL) * 1e9,
              label=f"effective L at {stack.T_NOMINAL:g} C")
    axis.axhline(model.inductance * 1e9, color="grey", linewidth=0.5,
                 label=f"Ls {model.inductance * 1e9:.3f} nH, partial-inductance sum")
    axis.axvline(F_DESIGN / 1e9, color="grey", linewidth=0.5, linestyle=":", label=design_line)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("L (nH), port 2 grounded")
    axis.set_ylim(0, 3 * model.inductance * 1e9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    inductance_figure.suptitle(plot_title(f"L at {stack.T_NOMINAL:g} C", gds, design), fontsize=9)
    inductance_figure.tight_layout()
    inductance_figure.savefig(Path(folder) / "spiral_l.png", dpi=120)
    plt.close(inductance_figure)
    return quality_figure, inductance_figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.inductor.model")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--out", help="output folder (default model in the build folder)")
    parser.add_argument("--design", help="design YAML, for the closed-form cross-check")
    parser.add_argument("--no-plots", action="store_true")
    paths.add_argument(parser)
    arguments = parser.parse_args(argv)
    paths.use(arguments.build)

    from ..design import DesignError, load
    try:
        spiral = load(arguments.design).spiral if arguments.design else None
        geometry = segments.read(arguments.gds, arguments.cell)
        model = build(geometry, design=spiral)
    except (DesignError, segments.GeometryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out or paths.build("model"))
    out.mkdir(parents=True, exist_ok=True)
    (out / "inductor2.lib").write_text(subcircuit(model, spiral=spiral))
    (out / "spiral_shunt.spice").write_text("\n".join(shunt_elements(model)) + "\n")
    frequencies = np.linspace(0.1e9, 20e9, 200)
    model.network(frequencies).write_touchstone(str(out / "spiral"))
    if not arguments.no_plots:
        plots(model, out, frequencies, arguments.gds, arguments.design)

    print(f"Ls {model.inductance * 1e9:.3f} nH (partial sum over {len(geometry.segments)} bars)")
    if not math.isnan(model.closed_form):
        difference = (model.closed_form - model.inductance) / model.inductance * 100
        print(f"closed form {model.closed_form * 1e9:.3f} nH ({difference:+.1f}% against the sum)")
    print(f"Rdc {model.dc_resistance(27):.3f} ohm at 27 C, {model.dc_resistance(125):.3f} ohm at 125 C")
    print(f"Cs {model.capacitance_series * 1e15:.2f} fF, Cox {model.shunt.oxide * 1e15:.2f} fF, "
          f"Csi {model.shunt.silicon_c * 1e15:.2f} fF, Rsi {model.shunt.silicon_r:.0f} ohm (each side)")
    for (temperature, crowding), value in report(model).items():
        print(f"Q at 2.4 GHz, {temperature:g} C, {'with' if crowding else 'without'} crowding: {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
