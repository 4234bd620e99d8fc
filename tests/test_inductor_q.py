import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402

from galena_tank.inductor import model, segments  # noqa: E402


def built(tmp_path, width, spacing, inner_diameter, turns, stack="single", across=4, through=2):
    path = draw_spiral.draw(tmp_path / f"w{width}s{spacing}d{inner_diameter}n{turns}{stack}.gds",
                            width, spacing, inner_diameter, turns, stack)
    return model.build(segments.read(path), across=across, through=through)


@pytest.fixture(scope="module")
def lcvco(tmp_path_factory):
    return built(tmp_path_factory.mktemp("q"), 15, 5, 90, 4, across=10, through=3)


@pytest.mark.parametrize("temperature", [27.0, 125.0])
def test_ngspice_agrees_with_scikit_rf(lcvco, tmp_path, temperature):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing, so the Q cross-check cannot run")
    reference = lcvco.quality([2.4e9], temperature)[0]
    spice = model.ngspice_quality(lcvco, 2.4e9, temperature, tmp_path)
    assert spice == pytest.approx(reference, rel=0.02)


def test_q_is_im_over_re_with_port_two_grounded(lcvco):
    network = lcvco.network([2.4e9])
    impedance = 1 / network.y[0, 0, 0]
    assert model.quality(network)[0] == pytest.approx(impedance.imag / impedance.real)
    assert network.z[0, 0, 0] != pytest.approx(impedance)


def test_crowding_and_heat_lower_q(lcvco):
    rows = model.report(lcvco)
    assert rows[(27.0, True)] < rows[(27.0, False)]
    assert rows[(125.0, True)] < rows[(27.0, True)]


def test_l_rises_with_turns(tmp_path):
    values = [built(tmp_path, 10, 5, 100, turns).inductance for turns in (2, 4, 6, 8)]
    assert np.all(np.diff(values) > 0)


def test_l_rises_with_inner_diameter(tmp_path):
    values = [built(tmp_path, 10, 5, diameter, 4).inductance for diameter in (40, 100, 160, 220)]
    assert np.all(np.diff(values) > 0)


def test_l_barely_moves_with_width(tmp_path):
    values = [built(tmp_path, width, 5, 100, 4).inductance for width in (8, 15, 22, 30)]
    turns = [built(tmp_path, 10, 5, 100, count).inductance for count in (2, 8)]
    assert max(values) / min(values) < 1.25
    assert turns[1] / turns[0] > 10


def test_q_below_one_ghz_rises_with_width(tmp_path):
    values = [built(tmp_path, width, 5, 100, 4).quality([0.9e9])[0] for width in (8, 15, 22, 30)]
    assert np.all(np.diff(values) > 0)


def test_spacing_changes_q_little(tmp_path):
    values = [built(tmp_path, 15, spacing, 100, 4).quality([2e9])[0] for spacing in (2, 5, 10)]
    assert max(values) / min(values) < 1.10


def test_q_peaks_then_falls_to_zero_at_self_resonance(tmp_path):
    frequencies = np.linspace(0.1e9, 30e9, 300)
    values = built(tmp_path, 15, 5, 90, 4).quality(frequencies)
    peak = int(np.argmax(values))
    assert 0 < peak < len(values) - 1
    assert np.any(values[peak:] < 0)
    assert np.all(np.diff(values[:peak]) > 0)


def test_thick_metal_ratio_is_reported(tmp_path, capsys):
    single = built(tmp_path, 15, 5, 90, 4).quality([2e9])[0]
    strapped = built(tmp_path, 15, 5, 90, 4, "strapped").quality([2e9])[0]
    with capsys.disabled():
        print(f"\nstrapped over single Q at 2 GHz: {strapped / single:.2f} (inductor paper, Section III-B: 1.7)")
    assert np.isfinite(strapped / single)


@pytest.fixture(scope="module")
def design_spirals(tmp_path_factory):
    import design_spiral
    folder = tmp_path_factory.mktemp("design_spirals")
    cases = {"single_2": {"turns": 2}, "single_4": {}, "single_6": {"turns": 6}, "strapped_4": {"stack": "strapped"}}
    return {name: model.build(segments.read(str(design_spiral.draw(folder / f"{name}.gds", **changes))))
            for name, changes in cases.items()}


def test_drawn_spirals_l_rises_with_turns(design_spirals):
    values = [design_spirals[name].inductance for name in ("single_2", "single_4", "single_6")]
    assert np.all(np.diff(values) > 0)
    assert values[2] / values[0] > 8


def test_drawn_spirals_q_peaks_at_four_turns_at_design_frequency(design_spirals):
    # more turns add L faster than R, while the larger area adds substrate loss and capacitance
    values = {name: design_spirals[name].quality([2.4e9])[0] for name in ("single_2", "single_4", "single_6")}
    assert values["single_4"] > values["single_2"]
    assert values["single_4"] > values["single_6"]


def test_drawn_strapped_spiral_has_more_q_and_less_resistance(design_spirals):
    single, strapped = design_spirals["single_4"], design_spirals["strapped_4"]
    assert strapped.quality([2.4e9])[0] > single.quality([2.4e9])[0]
    assert strapped.series_resistance(2.4e9) < single.series_resistance(2.4e9)


@pytest.mark.parametrize("name", ["single_2", "single_4", "single_6", "strapped_4"])
def test_drawn_spirals_lose_q_as_they_warm(design_spirals, name):
    values = design_spirals[name].quality([2.4e9], 27.0)[0], design_spirals[name].quality([2.4e9], 125.0)[0]
    assert values[1] < values[0]
