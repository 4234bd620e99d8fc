import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402

from galena_tank import paths  # noqa: E402
from galena_tank.inductor import model, segments  # noqa: E402


@pytest.fixture(scope="module")
def lcvco(tmp_path_factory):
    path = draw_spiral.draw(tmp_path_factory.mktemp("views") / "spiral.gds", 15, 5, 90, 4)
    return model.build(segments.read(path), across=4, through=2)


def test_cli_writes_every_view(tmp_path, capsys):
    gds = draw_spiral.draw(tmp_path / "spiral.gds", 15, 5, 90, 4)
    out = tmp_path / "model"
    assert model.main(["--gds", str(gds), "--out", str(out), "--design", "design/lcvco.yaml"]) == 0
    for name in ("inductor2.lib", "spiral.s2p", "spiral_shunt.spice", "spiral_q.png", "spiral_l.png"):
        assert (out / name).stat().st_size > 0
    printed = capsys.readouterr().out
    assert "closed form" in printed and "Q at 2.4 GHz, 125 C, with crowding" in printed


def test_cli_refuses_missing_gds(tmp_path, capsys):
    assert model.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path)]) == 1
    assert "cannot read GDS" in capsys.readouterr().err
    assert not (tmp_path / "inductor2.lib").exists()


def test_cli_refuses_garbled_gds(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert model.main(["--gds", str(garbled), "--out", str(tmp_path / "model")]) == 1
    assert "cannot read GDS" in capsys.readouterr().err
    assert not (tmp_path / "model").exists()


@pytest.mark.parametrize("text, message", [
    ("spiral: [1, 2\n", "is not YAML"),
    ("spiral:\n  width: 15\n", "missing key"),
])
def test_cli_refuses_garbled_design(tmp_path, capsys, text, message):
    gds = draw_spiral.draw(tmp_path / "spiral.gds", 15, 5, 90, 4)
    design = tmp_path / "garbled.yaml"
    design.write_text(text)
    assert model.main(["--gds", str(gds), "--out", str(tmp_path / "model"), "--design", str(design)]) == 1
    assert message in capsys.readouterr().err


def test_cli_refuses_missing_design(tmp_path, capsys):
    gds = draw_spiral.draw(tmp_path / "spiral.gds", 15, 5, 90, 4)
    absent = tmp_path / "absent.yaml"
    assert model.main(["--gds", str(gds), "--out", str(tmp_path / "model"), "--design", str(absent)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_cli_writes_into_the_build_folder(tmp_path):
    gds = draw_spiral.draw(tmp_path / "spiral.gds", 15, 5, 90, 4)
    try:
        assert model.main(["--gds", str(gds), "--build", str(tmp_path / "variant"), "--no-plots"]) == 0
    finally:
        paths.use(paths.DEFAULT)
    assert (tmp_path / "variant" / "model" / "inductor2.lib").stat().st_size > 0
    assert not (tmp_path / "variant" / "model" / "spiral_q.png").exists()


def test_subcircuit_holds_series_branch_only(lcvco):
    text = model.subcircuit(lcvco)
    assert ".subckt inductor2 LA LB SUB" in text
    elements = [line.split()[0][0] for line in text.splitlines() if line and line[0] in "LRC"]
    assert sorted(elements) == ["C", "L", "R"]
    assert "tc1=" in text and "tc2=" in text


def test_temperature_fit_returns_resistance_at_each_corner(lcvco):
    r0, tc1, tc2 = model.fit_temperature(lcvco)
    for temperature in (-40.0, 27.0, 125.0):
        rise = temperature - 27
        fitted = r0 * (1 + tc1 * rise + tc2 * rise * rise)
        assert fitted == pytest.approx(lcvco.series_resistance(2.4e9, temperature), rel=1e-6)


def test_shunt_elements_are_plain_spice(lcvco):
    lines = model.shunt_elements(lcvco, "OUTP", "OUTN", "VSS", "spiral")
    assert len(lines) == 6
    assert [line.split()[0][0] for line in lines] == ["C", "C", "R"] * 2
    assert lines[0].split()[1] == "OUTP" and lines[3].split()[1] == "OUTN"
    assert all(line.split()[2] == "VSS" for line in lines if "_si_" in line.split()[0])
