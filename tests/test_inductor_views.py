import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "model"))
import draw_spiral  # noqa: E402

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


def test_cli_refuses_missing_gds(tmp_path):
    with pytest.raises(segments.GeometryError, match="cannot read GDS"):
        model.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path)])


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
