"""The filament solve: split from the skin depth, one decomposition per axis, and its figures held
to the dense solve of every frequency that the model used before (tests/fixtures/spiral_q_e1b4794.csv)."""
import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402
import q_figures  # noqa: E402

from galena_tank.inductor import model, partial, segments, stack  # noqa: E402

FIXTURE = Path(__file__).parent / "fixtures" / "spiral_q_e1b4794.csv"
TOLERANCE = 0.01


def fixture_rows():
    lines = [line for line in FIXTURE.read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filaments")
    cache = {}

    def get(name):
        if name not in cache:
            case = dict(q_figures.CASES)[name]
            cache[name] = model.build(segments.read(str(q_figures.gds(folder, name, case))))
        return cache[name]
    return get


@pytest.mark.parametrize("row", fixture_rows(), ids=lambda row: f"{row['case']}-{row['temperature_c']}C")
def test_rs_and_q_within_one_percent_of_the_dense_solve(drawn, row):
    built = drawn(row["case"])
    temperature = float(row["temperature_c"])
    assert built.dc_resistance(temperature) == pytest.approx(float(row["rdc_ohm"]), rel=1e-5)
    assert built.series_resistance(2.4e9, temperature) == pytest.approx(float(row["rs_ohm"]), rel=TOLERANCE)
    assert built.quality([2.4e9], temperature)[0] == pytest.approx(float(row["q"]), rel=TOLERANCE)


def test_fixture_holds_every_case_at_both_temperatures():
    rows = fixture_rows()
    assert {(row["case"], float(row["temperature_c"])) for row in rows} == {
        (name, temperature) for name, _ in q_figures.CASES for temperature in (27.0, 125.0)}


def dense_impedance(filaments, frequency, temperature):
    """The bars in a chain from one dense solve of all filaments, the way the model first did it."""
    count = filaments.count
    inductance = np.zeros((count, count))
    for block in filaments._blocks(True):
        inductance[np.ix_(block.rows, block.rows)] = block.inductance
    matrix = 2j * math.pi * frequency * inductance + np.diag(filaments.resistance(temperature))
    incidence = (filaments.segment[:, None] == np.arange(filaments.segment.max() + 1)[None, :]).astype(complex)
    admittance = incidence.T @ np.linalg.solve(matrix, incidence)
    return np.linalg.solve(admittance, np.ones(admittance.shape[0], dtype=complex)).sum()


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    path = draw_spiral.draw(tmp_path_factory.mktemp("plain") / "spiral.gds", 15, 5, 90, 4)
    return partial.Filaments(segments.read(path))


@pytest.fixture(scope="module")
def strapped(tmp_path_factory):
    path = draw_spiral.draw(tmp_path_factory.mktemp("strapped") / "spiral.gds", 15, 5, 90, 2, "strapped")
    return partial.Filaments(segments.read(path))


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("frequency", [0.0, 2.4e9, 2e10])
def test_one_decomposition_with_correction_equals_dense_solve(plain, temperature, frequency):
    # the TopMetal1 bridge warms at its own rate, so away from 27 C the correction acts
    assert plain.impedance(frequency, temperature) == pytest.approx(dense_impedance(plain, frequency, temperature),
                                                                    rel=1e-9)


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_strapped_bars_take_a_new_decomposition_and_equal_dense_solve(strapped, temperature):
    assert strapped.impedance(2.4e9, temperature) == pytest.approx(dense_impedance(strapped, 2.4e9, temperature),
                                                                   rel=1e-9)


def test_bars_alone_equal_dense_solve_of_each_bar(plain):
    expected = 0.0
    for block in plain._blocks(False):
        expected += block.impedance([2 * math.pi * 2.4e9], plain.resistance(125.0)[block.rows])[0]
    total = 0.0
    for bar in np.unique(plain.segment):
        rows = np.flatnonzero(plain.segment == bar)
        inductance = np.zeros((rows.size, rows.size))
        for block in plain._blocks(True):
            local = np.flatnonzero(np.isin(block.rows, rows))
            if local.size:
                inductance = block.inductance[np.ix_(local, local)]
        matrix = 2j * math.pi * 2.4e9 * inductance + np.diag(plain.resistance(125.0)[rows])
        total += 1 / np.linalg.solve(matrix, np.ones(rows.size, dtype=complex)).sum()
    assert expected == pytest.approx(total, rel=1e-9)
    assert plain.impedance(2.4e9, 125.0, coupled=False) == pytest.approx(expected, rel=1e-12)


def small_block(metals, scales):
    """Six filaments of two bars on a made-up inductance matrix, metals labelled 0 and 1."""
    generator = np.random.default_rng(7)
    shape = generator.normal(size=(6, 6))
    inductance = (shape @ shape.T + 6 * np.eye(6)) * 1e-10
    nominal = np.linspace(1.0, 2.0, 6)
    bars = np.array([0, 0, 0, 1, 1, 1])
    block = partial._Block(np.arange(6), bars, inductance, nominal, np.array(metals))
    resistance = nominal * np.array([scales[label] for label in metals])
    return block, inductance, resistance


def small_dense(inductance, resistance, bars, omega):
    matrix = 1j * omega * inductance + np.diag(resistance)
    incidence = (bars[:, None] == np.unique(bars)[None, :]).astype(complex)
    admittance = incidence.T @ np.linalg.solve(matrix, incidence)
    return np.linalg.solve(admittance, np.ones(admittance.shape[0], dtype=complex)).sum()


@pytest.mark.parametrize("metals", [[0, 0, 0, 0, 1, 1], [1, 1, 0, 0, 0, 0], [1, 1, 1, 1, 0, 0], [0, 0, 0, 1, 1, 1]],
                         ids=["majority 0 last", "majority 0 first", "majority 1", "even split"])
def test_common_scale_taken_from_either_metal(metals):
    block, inductance, resistance = small_block(metals, {0: 1.30, 1: 1.45})
    omega = 2 * math.pi * 2.4e9
    value = block.impedance([omega], resistance)[0]
    assert value == pytest.approx(small_dense(inductance, resistance, block.bars, omega), rel=1e-10)


def test_uniform_scale_reuses_the_one_decomposition():
    block, inductance, resistance = small_block([0, 0, 0, 0, 1, 1], {0: 1.3, 1: 1.3})
    block.impedance([1e10], block.nominal)
    block.impedance([1e10], resistance)
    assert list(block._decompositions) == [None]


@pytest.mark.parametrize("metal", ["TopMetal2", "TopMetal1", "Metal5"])
def test_edge_strip_no_wider_than_a_quarter_skin_depth_and_no_strip_spare(metal):
    metals = [stack.metal(metal)]
    edge = partial.EDGE_STRIP_DEPTHS * partial.skin_depth_um(metals[0])
    for width in (2.0, 8.0, 15.0, 42.5, 82.5, 160.0):
        across, _ = partial.split(width, metals)
        outer = width * (1 - math.cos(math.pi / across)) / 2
        fewer = width * (1 - math.cos(math.pi / (across - 1))) / 2 if across > 1 else math.inf
        assert outer <= edge * (1 + 1e-9) < fewer


def test_split_of_the_drawn_line_at_the_design_frequency():
    # 15 um of TopMetal2 at -40 C and 2.4 GHz: skin depth 1.61 um, so 10 strips and 3 layers
    assert partial.skin_depth_um(stack.metal("TopMetal2")) == pytest.approx(1.611, abs=0.002)
    assert partial.split(15.0, [stack.metal("TopMetal2")]) == (10, [3])
    assert partial.split(15.0, [stack.metal("Metal5")])[1] == [1]


def test_layer_count_steps_just_past_its_limit():
    metal = stack.metal("TopMetal2")
    depth = partial.skin_depth_um(metal)
    limit = depth / partial.LAYERS_PER_DEPTH
    for thickness, layers in ((limit * 0.999, 1), (limit * 1.001, 2), (2 * limit * 0.999, 2), (2 * limit * 1.001, 3)):
        thin = stack.Metal("test", stack.Number(thickness, "um", "test"),
                           stack.Number(metal.sheet_resistance.value * metal.thickness_um / thickness, "ohm/sq", "test"),
                           metal.temperature_coefficient, metal.bottom_height)
        assert partial.split(15.0, [thin])[1] == [layers]


def test_filaments_just_past_the_axis_limit_fail(plain, monkeypatch):
    most = max(plain.axis_counts)
    monkeypatch.setattr(partial, "MAX_AXIS_FILAMENTS", most)
    partial.Filaments(plain.geometry)
    monkeypatch.setattr(partial, "MAX_AXIS_FILAMENTS", most - 1)
    with pytest.raises(ValueError, match=f"{most} filaments along one axis, more than {most - 1}"):
        partial.Filaments(plain.geometry)


def test_geometry_without_bars_fails(plain):
    empty = segments.SpiralGeometry(plain.geometry.levels, [], [], [], {}, 0.0, ())
    with pytest.raises(ValueError, match="no bars"):
        partial.Filaments(empty)


def test_dc_resistance_is_each_bar_in_parallel(plain):
    expected = 0.0
    resistance = plain.resistance(125.0)
    for bar in np.unique(plain.segment):
        expected += 1 / np.sum(1 / resistance[plain.segment == bar])
    assert plain.dc_resistance(125.0) == pytest.approx(expected, rel=1e-12)
    assert plain.impedance(0.0, 125.0).real == pytest.approx(expected, rel=1e-9)
