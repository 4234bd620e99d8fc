import math

import numpy as np

from .stack import MU_0, T_NOMINAL

# the split of each bar into filaments is set at the design frequency and the coldest
# temperature of the specification, where the metal is thinnest against its skin depth
SPLIT_FREQUENCY = 2.4e9
SPLIT_TEMPERATURE = -40.0
EDGE_STRIP_DEPTHS = 0.25
LAYERS_PER_DEPTH = 1.5
# largest set of filaments along one axis that one dense solve takes
MAX_AXIS_FILAMENTS = 2400


def self_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight rectangular bar, dimensions in um."""
    length = np.asarray(length, dtype=float) * 1e-6
    girth = (np.asarray(width, dtype=float) + np.asarray(thickness, dtype=float)) * 1e-6
    return MU_0 * length / (2 * math.pi) * (np.log(2 * length / girth) + 0.50049 + girth / (3 * length))


def _primitive(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def mutual_parallel(a_low, a_high, b_low, b_high, distance):
    """Mutual inductance in H of two parallel filaments, spans along their common axis in um."""
    d = np.asarray(distance, dtype=float)
    total = (_primitive(a_high - b_low, d) - _primitive(a_low - b_low, d)
             - _primitive(a_high - b_high, d) + _primitive(a_low - b_high, d))
    return MU_0 / (4 * math.pi) * total * 1e-6


def tape_distance(distance, width):
    """Geometric mean distance of two equal side-by-side tapes (Greenhouse's series)."""
    ratio = (np.asarray(width, dtype=float) / np.asarray(distance, dtype=float)) ** 2
    series = ratio / 12 + ratio ** 2 / 60 + ratio ** 3 / 168 + ratio ** 4 / 360 + ratio ** 5 / 660
    return distance * np.exp(-series)


def _bars(geometry):
    segments = geometry.segments
    axis = np.array([0 if item.axis == "x" else 1 for item in segments])
    offset = np.array([item.offset for item in segments])
    low = np.array([item.low for item in segments])
    high = np.array([item.high for item in segments])
    sign = np.array([item.sign for item in segments])
    width = np.array([item.width for item in segments])
    level = [geometry.levels[item.level] for item in segments]
    thickness = np.array([item.thickness_um for item in level])
    height = np.array([item.height_um for item in level])
    return axis, offset, low, high, sign, width, thickness, height


def summation(geometry):
    """Greenhouse sum over the GDS segments: self terms plus signed mutual terms, in H."""
    axis, offset, low, high, sign, width, thickness, height = _bars(geometry)
    selfs = self_inductance(high - low, width, thickness)
    parallel = axis[:, None] == axis[None, :]
    np.fill_diagonal(parallel, False)
    first, second = np.nonzero(parallel)
    lateral = np.abs(offset[first] - offset[second])
    vertical = np.abs(height[first] - height[second])
    same_plane = vertical < 1e-9
    mean_width = (width[first] + width[second]) / 2
    floor = 0.2235 * (mean_width + (thickness[first] + thickness[second]) / 2)
    distance = np.where(same_plane & (lateral > mean_width),
                        tape_distance(np.maximum(lateral, 1e-9), mean_width),
                        np.hypot(lateral, vertical))
    distance = np.maximum(distance, floor)
    mutual = mutual_parallel(low[first], high[first], low[second], high[second], distance)
    signed = sign[first] * sign[second] * mutual
    return {
        "total": float(selfs.sum() + signed.sum()),
        "self": float(selfs.sum()),
        "positive": float(signed[signed > 0].sum()),
        "negative": float(signed[signed < 0].sum()),
    }


def _edges(count):
    """Strip edges across a unit width, finer towards both sides."""
    return -np.cos(np.pi * np.arange(count + 1) / count) / 2


def skin_depth_um(metal, frequency=SPLIT_FREQUENCY, temperature=SPLIT_TEMPERATURE):
    """Skin depth in um of one metal at a frequency and temperature."""
    return math.sqrt(metal.resistivity(temperature) / (math.pi * frequency * MU_0)) * 1e6


def split(width, metals, frequency=SPLIT_FREQUENCY, temperature=SPLIT_TEMPERATURE):
    """Strips across a bar and layers through each of its metals, from the width and the skin depth.

    The strips are spaced as a cosine, finest at the edges where skin effect and crowding
    act, and there are just enough of them for the edge strip to be no wider than
    EDGE_STRIP_DEPTHS of the thinnest skin depth. Their count grows as the square root of
    the width, so a wide bar gets wide strips in its middle, where the current is flat.
    Each metal gets equal layers no thicker than 1 / LAYERS_PER_DEPTH of its skin depth,
    so a metal much thinner than its skin depth gets one.
    """
    depth = min(skin_depth_um(item, frequency, temperature) for item in metals)
    edge = EDGE_STRIP_DEPTHS * depth
    if width <= edge:
        across = 1
    else:
        # the outer strip of count strips spans width (1 - cos(pi / count)) / 2
        across = max(1, math.ceil(math.pi / math.acos(1 - 2 * edge / width) - 1e-9))
    through = [max(1, math.ceil(LAYERS_PER_DEPTH * item.thickness_um / skin_depth_um(item, frequency, temperature)
                                - 1e-9))
               for item in metals]
    return across, through


class _Block:
    """Filaments of the bars along one axis, solved as one system.

    The partial inductance of crossed filaments is zero, so the two axes are solved apart
    and exactly. The system Z = R + j omega L is symmetric, and one eigen decomposition of
    R0^-1/2 L R0^-1/2 at 27 C serves every frequency. A temperature scales each metal's
    resistance by its own coefficient: the metal with the most filaments sets a common
    scale, which the decomposition takes as it is, and the filaments of the other metals
    enter as a low-rank correction (the Woodbury identity), so the one decomposition
    serves every temperature too. Where the other metals hold more than a third of the
    filaments, the correction would cost more than a new decomposition, which is made.
    """

    def __init__(self, rows, bars, inductance, resistance, metals):
        self.rows = rows
        self.bars = bars
        self.inductance = inductance
        self.incidence = (bars[:, None] == np.unique(bars)[None, :]).astype(float)
        self.nominal = resistance
        labels, counts = np.unique(metals, return_counts=True)
        self.majority = metals == labels[np.argmax(counts)]
        self._decompositions = {}

    def _decomposition(self, resistance):
        """Eigenvalues of R^-1/2 L R^-1/2 and its eigenvectors' transpose times R^-1/2."""
        key = None if resistance is self.nominal else tuple(np.round(resistance / self.nominal, 14))
        if key not in self._decompositions:
            root = 1 / np.sqrt(resistance)
            eigenvalues, vectors = np.linalg.eigh(root[:, None] * self.inductance * root[None, :])
            self._decompositions[key] = (eigenvalues, vectors.T * root[None, :])
        return self._decompositions[key]

    def impedance(self, omegas, resistance):
        """Series impedance of this block's bars at each angular frequency."""
        scale = resistance / self.nominal
        common = float(np.mean(scale[self.majority]))
        other = np.flatnonzero(np.abs(scale - common) > 1e-12 * common)
        if other.size > resistance.size / 3:
            eigenvalues, weighted = self._decomposition(resistance)
            common, other = 1.0, other[:0]
        else:
            eigenvalues, weighted = self._decomposition(self.nominal)
        projected = weighted @ self.incidence
        ones = np.ones(projected.shape[1], dtype=complex)
        if other.size:
            corrector = weighted[:, other]
            inverse_extra = np.diag(1 / (self.nominal[other] * (scale[other] - common)))
        values = []
        for omega in np.atleast_1d(omegas):
            diagonal = (1 / (common + 1j * omega * eigenvalues))[:, None]
            admittance = projected.T @ (projected * diagonal)
            if other.size:
                cross = projected.T @ (corrector * diagonal)
                inner = corrector.T @ (corrector * diagonal) + inverse_extra
                admittance = admittance - cross @ np.linalg.solve(inner, cross.T)
            values.append(np.linalg.solve(admittance, ones).sum())
        return np.array(values)


class Filaments:
    """Each bar split into filaments across its width and through each metal's thickness.

    The split comes from the width, each metal's thickness and its skin depth at the design
    frequency at the coldest temperature (split). across and through, where given, replace it
    for every bar, as the convergence tests do.
    """

    def __init__(self, geometry, across=None, through=None):
        self.geometry = geometry
        rows = []
        for index, item in enumerate(geometry.segments):
            level = geometry.levels[item.level]
            strips, layers = split(item.width, level.metals)
            if across is not None:
                strips = across
            if through is not None:
                layers = [through] * len(level.metals)
            width_edges = _edges(strips) * item.width
            for metal_index, metal in enumerate(level.metals):
                depth_edges = metal.bottom_um + np.linspace(0, metal.thickness_um, layers[metal_index] + 1)
                for position in range(strips):
                    for layer in range(layers[metal_index]):
                        rows.append((index, 0 if item.axis == "x" else 1,
                                     item.offset + (width_edges[position] + width_edges[position + 1]) / 2,
                                     (depth_edges[layer] + depth_edges[layer + 1]) / 2,
                                     item.low, item.high, item.sign,
                                     width_edges[position + 1] - width_edges[position],
                                     depth_edges[layer + 1] - depth_edges[layer],
                                     item.level, metal_index))
        if not rows:
            raise ValueError("no bars to split into filaments")
        table = np.array(rows, dtype=float)
        self.segment = table[:, 0].astype(int)
        self.axis = table[:, 1].astype(int)
        self.lateral = table[:, 2]
        self.height = table[:, 3]
        self.low, self.high, self.sign = table[:, 4], table[:, 5], table[:, 6]
        self.width, self.thickness = table[:, 7], table[:, 8]
        self.level = table[:, 9].astype(int)
        self.metal = table[:, 10].astype(int)
        self.count = len(rows)
        self.axis_counts = tuple(int(np.sum(self.axis == axis)) for axis in (0, 1))
        if max(self.axis_counts) > MAX_AXIS_FILAMENTS:
            raise ValueError(f"{max(self.axis_counts)} filaments along one axis, more than {MAX_AXIS_FILAMENTS}")
        names = sorted({item.name for level in geometry.levels for item in level.metals})
        self._metal_key = np.array([names.index(geometry.levels[level].metals[metal].name)
                                    for level, metal in zip(self.level, self.metal)])
        nominal = self.resistance()
        self._coupled = []
        for axis in (0, 1):
            rows = np.flatnonzero(self.axis == axis)
            if rows.size:
                self._coupled.append(_Block(rows, self.segment[rows], self._inductance(rows), nominal[rows],
                                            self._metal_key[rows]))
        self._alone = None

    def _inductance(self, rows):
        """Partial inductance matrix of parallel filaments, each pair computed once."""
        count = rows.size
        matrix = np.zeros((count, count))
        first, second = np.triu_indices(count, 1)
        a, b = rows[first], rows[second]
        lateral = np.abs(self.lateral[a] - self.lateral[b])
        vertical = np.abs(self.height[a] - self.height[b])
        mean_width = (self.width[a] + self.width[b]) / 2
        mean_thickness = (self.thickness[a] + self.thickness[b]) / 2
        distance = np.hypot(lateral, vertical)
        side_by_side = (vertical < 1e-9) & (lateral > mean_width * 0.999)
        distance[side_by_side] = tape_distance(lateral[side_by_side], mean_width[side_by_side])
        distance = np.maximum(distance, 0.2235 * (mean_width + mean_thickness))
        mutual = mutual_parallel(self.low[a], self.high[a], self.low[b], self.high[b], distance)
        matrix[first, second] = self.sign[a] * self.sign[b] * mutual
        matrix += matrix.T
        matrix[np.arange(count), np.arange(count)] = self_inductance(
            self.high[rows] - self.low[rows], self.width[rows], self.thickness[rows])
        return matrix

    def _blocks(self, coupled):
        if coupled:
            return self._coupled
        if self._alone is None:
            nominal = self.resistance()
            self._alone = []
            for block in self._coupled:
                for bar in np.unique(block.bars):
                    local = np.flatnonzero(block.bars == bar)
                    rows = block.rows[local]
                    self._alone.append(_Block(rows, block.bars[local], block.inductance[np.ix_(local, local)],
                                              nominal[rows], self._metal_key[rows]))
        return self._alone

    def resistance(self, temperature=T_NOMINAL):
        levels = self.geometry.levels
        resistivity = np.array([levels[level].metals[metal].resistivity(temperature)
                                for level, metal in zip(self.level, self.metal)])
        return resistivity * (self.high - self.low) * 1e-6 / (self.width * self.thickness * 1e-12)

    def dc_resistance(self, temperature=T_NOMINAL):
        """Resistance of the bars in a chain at DC: each bar's filaments in parallel."""
        conductance = np.bincount(self.segment, weights=1 / self.resistance(temperature))
        return float(np.sum(1 / conductance))

    def impedances(self, frequencies, temperature=T_NOMINAL, coupled=True):
        """Series impedance in ohm of the bars in a chain at each frequency, vias excluded."""
        omegas = 2 * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
        resistance = self.resistance(temperature)
        total = np.zeros(omegas.size, dtype=complex)
        for block in self._blocks(coupled):
            total += block.impedance(omegas, resistance[block.rows])
        return total

    def impedance(self, frequency, temperature=T_NOMINAL, coupled=True):
        """Series impedance in ohm of the bars in a chain, vias excluded."""
        return complex(self.impedances([frequency], temperature, coupled)[0])

    def ac_factors(self, frequencies, temperature=T_NOMINAL, coupled=True):
        """Rac over Rdc of the bars at each frequency, both at the same temperature."""
        return self.impedances(frequencies, temperature, coupled).real / self.dc_resistance(temperature)

    def ac_factor(self, frequency, temperature=T_NOMINAL, coupled=True):
        """Rac over Rdc of the bars, both at the same temperature."""
        return float(self.ac_factors([frequency], temperature, coupled)[0])
