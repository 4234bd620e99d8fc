import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402

from galena_tank import paths  # noqa: E402
from galena_tank.inductor import model, segments  # noqa: E402
from galena_tank.views import datasheet  # noqa: E402
from galena_tank.views.datasheet import DatasheetError  # noqa: E402

DESIGN = "design/lcvco.yaml"
RUN = "python -m galena_tank.views.datasheet --out build/doc, commit 0123abc"


def _title(figure):
    return figure._suptitle.get_text().replace("\n", " ")


def _check(figure, path, *named):
    """The PNG exists, the title names what it should, every axis is labelled and every line is in a legend."""
    assert path.stat().st_size > 0
    title = _title(figure)
    for text in named:
        assert text in title
    keys = {text.get_text() for legend in figure.legends for text in legend.get_texts()}
    first = figure.axes[0]
    for axis in figure.axes:
        assert axis.get_xlabel()
        assert axis.get_ylabel() or axis.get_shared_y_axes().joined(axis, first)
        shown = keys | ({text.get_text() for text in axis.get_legend().get_texts()} if axis.get_legend() else set())
        for line in axis.get_lines():
            assert not line.get_label().startswith("_"), f"a line without a label in {axis.get_title()!r}"
            assert line.get_label() in shown


# the spiral model

@pytest.fixture(scope="module")
def spiral(tmp_path_factory):
    path = draw_spiral.draw(tmp_path_factory.mktemp("plots") / "spiral.gds", 15, 5, 90, 4)
    return path, model.build(segments.read(path), across=4, through=2)


def test_model_plots_name_the_design_and_run(spiral, tmp_path):
    gds, built = spiral
    quality, inductance = model.plots(built, tmp_path, np.linspace(0.5e9, 10e9, 6), str(gds), DESIGN)
    run = f"python -m galena_tank.inductor.model --gds {gds}"
    _check(quality, tmp_path / "spiral_q.png", "lcvco spiral", DESIGN, run, "27 C and 125 C")
    _check(inductance, tmp_path / "spiral_l.png", "lcvco spiral", DESIGN, run, "27 C")
    assert "2.4 GHz design frequency" in [text.get_text() for text in quality.axes[0].get_legend().get_texts()]


def test_model_title_without_a_design_names_the_gds():
    title = model.plot_title("Q", "build/gds/spiral.gds")
    assert "spiral in build/gds/spiral.gds, no design file" in title
    assert "--gds build/gds/spiral.gds" in title


# the datasheet's figures

def _curves():
    frequency = np.linspace(0.1e9, 8e9, 20)
    return {temperature: (frequency, 15 * np.sin(frequency / 8e9) * (1 - temperature / 500), 3.2e-9 + frequency * 1e-19)
            for temperature in (27, 125)}


def _tables(corners=("tt", "ss_hot")):
    voltages = list(np.linspace(0, 1.2, 5))
    def frequencies(code):
        return [(2.9 - 0.04 * code + 0.1 * vtune) * 1e9 for vtune in voltages]
    return {name: {code: (voltages, frequencies(code)) for code in range(16)} for name in corners}


def _waveform(path):
    time = np.arange(0, 20e-9, 20e-12)
    amplitude = 0.4 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 3e-9))
    difference = amplitude * np.sin(2 * np.pi * 2.4e9 * time)
    enable = np.where(time > 2e-9, 1.2, 0.0)
    rows = np.column_stack([time, 0.6 + difference / 2, 0.6 - difference / 2, np.full_like(time, -2e-3), enable])
    np.savetxt(path, rows, fmt="%.6e")
    return path


def _gds(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, core, pair = (layout.create_cell(name) for name in ("lcvco", "lcvco_core", "pair_n"))
    metal = layout.layer(8, 0)
    pair.shapes(metal).insert(kdb.Box(0, 0, 10000, 5000))
    core.shapes(metal).insert(kdb.Box(0, 0, 40000, 20000))
    core.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans(5000, 5000)))
    top.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans(0, 0)))
    labels = layout.layer(8, 25)
    top.shapes(labels).insert(kdb.Text("OUTP", kdb.Trans(1000, 1000)))
    top.shapes(labels).insert(kdb.Text("OUTN", kdb.Trans(30000, 1000)))
    layout.write(str(path))
    return path


def test_spiral_figure(tmp_path):
    figure = datasheet.spiral_plot(_curves(), tmp_path / "spiral.png", DESIGN, RUN)
    _check(figure, tmp_path / "spiral.png", "lcvco (design/lcvco.yaml)", RUN, "27 C and 125 C")


def test_tuning_figure(tmp_path):
    figure = datasheet.tuning_plot(_tables(), {"tt": 27, "ss_hot": 125}, tmp_path / "tuning.png", DESIGN, RUN,
                                   "build/calibration/tables")
    _check(figure, tmp_path / "tuning.png", "lcvco (design/lcvco.yaml)", RUN, "build/calibration/tables")
    assert [axis.get_title().split(",")[0] for axis in figure.axes] == ["tt at 27 C", "ss_hot at 125 C"]
    assert len(figure.legends[0].get_texts()) == 17


def test_startup_figure(tmp_path):
    waveform = _waveform(tmp_path / "startup.txt")
    figure = datasheet.startup_plot(str(waveform), 125, tmp_path / "startup.png", DESIGN, RUN)
    _check(figure, tmp_path / "startup.png", "lcvco (design/lcvco.yaml)", RUN, "ss_hot (125 C)")


def test_floorplan_figure(tmp_path):
    gds = str(_gds(tmp_path / "lcvco.gds"))
    outline, boxes, labels = datasheet.floorplan(gds)
    assert [(name, depth) for name, depth, _ in boxes] == [("lcvco_core", 0), ("pair_n", 1)]
    assert sorted(name for name, _, _ in labels) == ["OUTN", "OUTP"]
    figure = datasheet.floorplan_plot(outline, boxes, labels, tmp_path / "floorplan.png", DESIGN, RUN, gds)
    _check(figure, tmp_path / "floorplan.png", "lcvco (design/lcvco.yaml)", "python -m galena_tank.views.datasheet",
           "commit 0123abc", gds)
    assert {"lcvco outline", "cell one level down", "cell two levels down", "port label"} == {
        text.get_text() for text in figure.axes[0].get_legend().get_texts()}


def test_long_run_is_wrapped_inside_the_figure(tmp_path):
    run = RUN + " --spec" + " build-variant/signoff/lcvco/spec" * 6
    figure = datasheet.spiral_plot(_curves(), tmp_path / "spiral.png", DESIGN, run)
    lines = figure._suptitle.get_text().splitlines()
    assert len(lines) > 2
    assert max(len(line) for line in lines) <= int(figure.get_figwidth() * 72 / (9 * 0.6))


def test_floorplan_reads_the_build_folder(tmp_path):
    _gds(tmp_path / "lcvco.gds")
    (tmp_path / "variant" / "gds").mkdir(parents=True)
    _gds(tmp_path / "variant" / "gds" / "lcvco.gds")
    try:
        paths.use(str(tmp_path / "variant"))
        outline, _, _ = datasheet.floorplan()
    finally:
        paths.use(paths.DEFAULT)
    assert outline.width() == pytest.approx(40)


# inputs the figures cannot be drawn from

def test_figures_without_data_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no spiral curves"):
        datasheet.spiral_plot({}, tmp_path / "spiral.png", DESIGN, RUN)
    with pytest.raises(DatasheetError, match="no frequency table"):
        datasheet.tuning_plot({}, {}, tmp_path / "tuning.png", DESIGN, RUN, "tables")
    with pytest.raises(DatasheetError, match="corner ss_hot has no temperature"):
        datasheet.tuning_plot(_tables(), {"tt": 27}, tmp_path / "tuning.png", DESIGN, RUN, "tables")


@pytest.mark.parametrize("text, message", [
    ("0 0.6 0.6 0 0\n1e-12 0.6 0.6 0\n", "expected 5 columns"),
    ("0 0.6 0.6 0 0\n1e-12 0.6 0.6x 0 1.2\n", "not a number"),
    ("", "holds no waveform"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.startup_plot(str(path), 125, tmp_path / "startup.png", DESIGN, RUN)
    assert not (tmp_path / "startup.png").exists()


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.startup_plot(str(tmp_path / "absent.txt"), 125, tmp_path / "startup.png", DESIGN, RUN)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no .*absent.gds"):
        datasheet.floorplan(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(DatasheetError, match="cannot read GDS"):
        datasheet.floorplan(str(garbled))
    with pytest.raises(DatasheetError, match="no cell nocell"):
        datasheet.floorplan(str(_gds(tmp_path / "lcvco.gds")), "nocell")
