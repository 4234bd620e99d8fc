import math

import numpy as np

from .stack import MU_0, T_NOMINAL

ACROSS = 10
THROUGH = 3
MAX_FILAMENTS = 1200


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


class Filaments:
    """Each bar split into filaments across its width and through each metal's thickness."""

    def __init__(self, geometry, across=ACROSS, through=THROUGH):
        self.geometry = geometry
        rows = []
        for index, item in enumerate(geometry.segments):
            level = geometry.levels[item.level]
            width_edges = _edges(across) * item.width
            for metal_index, metal in enumerate(level.metals):
                depth_edges = metal.bottom_um + np.linspace(0, metal.thickness_um, through + 1)
                for position in range(across):
                    for layer in range(through):
                        rows.append((index, 0 if item.axis == "x" else 1,
                                     item.offset + (width_edges[position] + width_edges[position + 1]) / 2,
                                     (depth_edges[layer] + depth_edges[layer + 1]) / 2,
                                     item.low, item.high, item.sign,
                                     width_edges[position + 1] - width_edges[position],
                                     depth_edges[layer + 1] - depth_edges[layer],
                                     item.level, metal_index))
        if len(rows) > MAX_FILAMENTS:
            raise ValueError(f"{len(rows)} filaments, more than {MAX_FILAMENTS}: lower the split")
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
        self.inductance = self._inductance()
        self.incidence = np.zeros((self.count, len(geometry.segments)))
        self.incidence[np.arange(self.count), self.segment] = 1.0

    def _inductance(self):
        matrix = np.zeros((self.count, self.count))
        parallel = self.axis[:, None] == self.axis[None, :]
        np.fill_diagonal(parallel, False)
        first, second = np.nonzero(parallel)
        lateral = np.abs(self.lateral[first] - self.lateral[second])
        vertical = np.abs(self.height[first] - self.height[second])
        mean_width = (self.width[first] + self.width[second]) / 2
        mean_thickness = (self.thickness[first] + self.thickness[second]) / 2
        side_by_side = (vertical < 1e-9) & (lateral > mean_width * 0.999)
        distance = np.where(side_by_side, tape_distance(np.maximum(lateral, 1e-9), mean_width),
                            np.hypot(lateral, vertical))
        distance = np.maximum(distance, 0.2235 * (mean_width + mean_thickness))
        mutual = mutual_parallel(self.low[first], self.high[first], self.low[second], self.high[second], distance)
        matrix[first, second] = self.sign[first] * self.sign[second] * mutual
        matrix[np.arange(self.count), np.arange(self.count)] = self_inductance(
            self.high - self.low, self.width, self.thickness)
        return matrix

    def resistance(self, temperature=T_NOMINAL):
        levels = self.geometry.levels
        resistivity = np.array([levels[level].metals[metal].resistivity(temperature)
                                for level, metal in zip(self.level, self.metal)])
        return resistivity * (self.high - self.low) * 1e-6 / (self.width * self.thickness * 1e-12)

    def impedance(self, frequency, temperature=T_NOMINAL, coupled=True):
        """Series impedance in ohm of the bars in a chain, vias excluded."""
        inductance = self.inductance
        if not coupled:
            same = self.segment[:, None] == self.segment[None, :]
            inductance = np.where(same, inductance, 0.0)
        omega = 2 * math.pi * frequency
        matrix = 1j * omega * inductance
        matrix[np.diag_indices(self.count)] += self.resistance(temperature)
        solved = np.linalg.solve(matrix, self.incidence.astype(complex))
        admittance = self.incidence.T @ solved
        return complex(np.linalg.solve(admittance, np.ones(admittance.shape[0], dtype=complex)).sum())

    def ac_factor(self, frequency, temperature=T_NOMINAL, coupled=True):
        """Rac over Rdc of the bars, both at the same temperature."""
        dc = self.impedance(0.0, temperature, coupled).real
        return self.impedance(frequency, temperature, coupled).real / dc
