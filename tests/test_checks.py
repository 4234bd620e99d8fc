import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from galena_tank import checks
from galena_tank.checks import CheckError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "checks"))
import draw_checks as draw  # noqa: E402

ROOT = Path(__file__).parent.parent
# make exports BUILD, so a variant build is tested in its own folder
BUILT = ROOT / os.environ.get("BUILD", "build") / "gds"


def run(tmp_path, check, shapes, **options):
    path = draw.write(tmp_path / "case.gds", shapes, **options)
    results = checks.run(check, checks.load(path, "case"))
    assert len(results) == 1
    return results[0]


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "galena_tank.checks", *arguments],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def spaces(result):
    return [violation.text.split()[1] for violation in result.violations]


# latch-up

@pytest.mark.parametrize("shape", [draw.latchup_straight, draw.latchup_diagonal])
@pytest.mark.parametrize("farthest, passed", [(19.9, True), (20.1, False)])
def test_latchup_limit(tmp_path, shape, farthest, passed):
    result = run(tmp_path, "latchup", shape(farthest))
    assert result.checked and result.passed == passed
    if passed:
        assert "1 N+ area, 1 substrate tie" in result.summary
        assert float(result.summary.split(" at ")[1].split()[0]) == pytest.approx(farthest, abs=0.002)
    else:
        assert len(result.violations) == 1
        assert result.violations[0].severity == pytest.approx(farthest, abs=0.002)
        assert f"N+ Activ {farthest:.3f} um from the nearest substrate tie" in result.lines()[0]


def test_latchup_reports_the_farthest_point_not_the_centre(tmp_path):
    result = run(tmp_path, "latchup", draw.latchup_straight(20.1))
    x, y = result.violations[0].place
    assert x == pytest.approx(22.1, abs=0.01) and 0.5 <= y <= 1.5


@pytest.mark.parametrize("left, right", [(19.0, 21.0), (21.0, 19.0)])
def test_latchup_flags_only_the_far_area(tmp_path, left, right):
    result = run(tmp_path, "latchup", draw.latchup_two_areas(left, right))
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert violation.severity == pytest.approx(21.0, abs=0.001)
    assert (violation.place[0] > 0) == (right > left)


@pytest.mark.parametrize("left, right", [(21.0, 22.0), (22.0, 21.0)])
def test_latchup_lists_the_worst_area_first(tmp_path, left, right):
    result = run(tmp_path, "latchup", draw.latchup_two_areas(left, right))
    assert [round(violation.severity, 3) for violation in result.violations] == [22.0, 21.0]
    assert "22.000 um" in result.lines()[0] and "21.000 um" in result.lines()[1]


@pytest.mark.parametrize("left, right", [(19.0, 21.0), (21.0, 19.0)])
def test_latchup_takes_the_nearest_tie(tmp_path, left, right):
    result = run(tmp_path, "latchup", draw.latchup_two_ties(left, right))
    assert result.passed
    assert "2 substrate ties" in result.summary and "at 19.000 um from a tie" in result.summary


def test_latchup_tie_needs_a_contact(tmp_path):
    result = run(tmp_path, "latchup", draw.latchup_no_contact())
    assert len(result.violations) == 1
    assert "has no substrate tie in the cell" in result.violations[0].text


def test_latchup_reads_ties_in_subcells(tmp_path):
    area = [shape for shape in draw.latchup_straight(19.9) if shape[0] == "Activ"][1:]
    assert not run(tmp_path, "latchup", area).passed
    assert run(tmp_path, "latchup", area, subcell_shapes=draw.tie(0, 0)).passed


def test_latchup_ignores_activ_in_nwell(tmp_path):
    result = run(tmp_path, "latchup", draw.latchup_in_nwell())
    assert not result.checked and result.passed
    assert result.lines() == ["case: latchup: no N+ Activ outside NWell, nothing to check"]


# wide-line spacing

@pytest.mark.parametrize("width, space, run_length, passed", [
    (0.31, 0.219, 5.0, False),
    (0.31, 0.221, 5.0, True),
    (0.31, 0.219, 0.99, True),
    (0.31, 0.219, 1.01, False),
    (0.29, 0.219, 5.0, True),
])
def test_metal1_wide_spacing(tmp_path, width, space, run_length, passed):
    result = run(tmp_path, "wide_spacing", draw.wide_pair("Metal1", width, space, run_length))
    assert result.passed == passed and result.checked == (width > 0.3)
    if not passed:
        assert len(result.violations) == 1
        line = result.lines()[0]
        assert line.startswith("case: wide_spacing: FAIL Metal1 at (")
        assert f"space {space:.3f} um over a {run_length:.3f} um run beside a line wider than 0.3 um" in line


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run_length, passed", [
    (0.38, 0.239, 5.0, True),
    (0.40, 0.239, 5.0, False),
    (0.40, 0.241, 5.0, True),
    (0.40, 0.239, 0.99, True),
    (0.40, 0.239, 1.01, False),
])
def test_metaln_wide_spacing(tmp_path, layer, width, space, run_length, passed):
    result = run(tmp_path, "wide_spacing", draw.wide_pair(layer, width, space, run_length))
    assert result.passed == passed
    if not passed:
        assert [violation.layer for violation in result.violations] == [layer]
        assert f"space {space:.3f} um over a {run_length:.3f} um run beside a line wider than 0.39 um" \
            in result.violations[0].text


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run_length, passed", [
    (10.1, 0.59, 10.1, False),
    (10.1, 0.61, 10.1, True),
    (9.9, 0.59, 10.1, True),
    (10.1, 0.59, 9.9, True),
])
def test_very_wide_spacing(tmp_path, layer, width, space, run_length, passed):
    result = run(tmp_path, "wide_spacing", draw.wide_pair(layer, width, space, run_length))
    assert result.passed == passed
    if not passed:
        assert len(result.violations) == 1
        assert f"space 0.590 um over a {run_length:.3f} um run beside a line wider than 10 um (limit 0.6 um" \
            in result.violations[0].text


@pytest.mark.parametrize("width, space, run_length, passed", [
    (5.1, 4.9, 51.0, False),
    (4.9, 4.9, 51.0, True),
    (5.1, 4.9, 49.0, True),
    (5.1, 5.1, 51.0, True),
])
def test_topmetal2_wide_spacing(tmp_path, width, space, run_length, passed):
    result = run(tmp_path, "wide_spacing", draw.wide_pair("TopMetal2", width, space, run_length))
    assert result.passed == passed
    if not passed:
        assert len(result.violations) == 1
        assert "space 4.900 um over a 51.000 um run beside a line wider than 5 um (limit 5 um" \
            in result.violations[0].text


@pytest.mark.parametrize("space, passed", [(0.219, False), (0.221, True)])
def test_wide_spacing_counts_a_notch(tmp_path, space, passed):
    result = run(tmp_path, "wide_spacing", draw.wide_notch("Metal1", 0.31, space, 5.0))
    assert result.passed == passed
    if not passed:
        assert spaces(result) == ["0.219"]


@pytest.mark.parametrize("above, below", [(0.20, 0.21), (0.21, 0.20)])
def test_wide_spacing_lists_the_least_space_first(tmp_path, above, below):
    result = run(tmp_path, "wide_spacing", draw.wide_two_spaces("Metal1", 0.31, above, below))
    assert spaces(result) == ["0.200", "0.210"]
    nearer = result.violations[0].place[1]
    assert (nearer > 0) == (above < below)


def test_wide_spacing_with_no_wide_line(tmp_path):
    result = run(tmp_path, "wide_spacing", draw.narrow_only())
    assert not result.checked and result.passed
    assert result.lines()[0].endswith(", nothing to check")


# guard rings

@pytest.mark.parametrize("device, kind, gap, passed", [
    ("NMOS", "ptap", 0.0, True),
    ("NMOS", "ptap", 0.1, False),
    ("PMOS", "ntap", 0.0, True),
    ("PMOS", "ntap", 0.1, False),
    ("PMOS", "ptap", 0.0, False),
])
def test_guard_ring(tmp_path, device, kind, gap, passed):
    result = run(tmp_path, "guard_ring", draw.guard(device, kind, gap))
    assert result.checked and result.passed == passed
    wanted = "a ptap ring" if device == "NMOS" else "an ntap ring"
    if passed:
        assert result.summary == f"1 {device} group inside {wanted}"
    else:
        assert len(result.violations) == 1
        assert result.lines()[0] == (f"case: guard_ring: FAIL Activ at (2.500, 1.000) um: {device} group not "
                                     f"enclosed by {wanted}, box (0.000, 0.000; 5.000, 2.000) um, 4 gates")


@pytest.mark.parametrize("first_enclosed", [True, False])
def test_guard_ring_flags_the_bare_group(tmp_path, first_enclosed):
    result = run(tmp_path, "guard_ring", draw.guard_two(first_enclosed))
    assert len(result.violations) == 1
    assert result.violations[0].place == pytest.approx((22.5, 1.0) if first_enclosed else (2.5, 1.0))


def test_guard_ring_reads_subcells(tmp_path):
    device = draw.transistor("NMOS", 0.0, 0.0)
    assert run(tmp_path, "guard_ring", device, subcell_shapes=draw.ring()).passed
    assert not run(tmp_path, "guard_ring", device).passed


@pytest.mark.parametrize("device, kind", [("NMOS", "ptap"), ("PMOS", "ntap")])
def test_guard_ring_without_a_contact_is_no_tie(tmp_path, device, kind):
    tied = draw.transistor(device, 0.0, 0.0) + draw.ring(kind)
    bare = draw.transistor(device, 0.0, 0.0) + draw.ring(kind, contact=False)
    assert run(tmp_path, "guard_ring", tied).passed
    assert not run(tmp_path, "guard_ring", bare).passed


def test_guard_ring_with_no_transistor(tmp_path):
    result = run(tmp_path, "guard_ring", draw.narrow_only())
    assert result.lines() == ["case: guard_ring: no NMOS or PMOS gate, nothing to check"]


# reading and the command line

@pytest.fixture
def garbled(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def test_missing_gds_raises(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        checks.load(tmp_path / "case.gds", "case")


def test_garbled_gds_raises(garbled):
    with pytest.raises(CheckError, match="unreadable GDS"):
        checks.load(garbled, "case")


def test_missing_cell_raises(tmp_path):
    path = draw.write(tmp_path / "case.gds", draw.narrow_only(), cell="other")
    with pytest.raises(CheckError, match="no cell case"):
        checks.load(path, "case")


def test_unknown_check_raises(tmp_path):
    path = draw.write(tmp_path / "case.gds", draw.narrow_only())
    with pytest.raises(CheckError, match="unknown check"):
        checks.run("antenna", checks.load(path, "case"))


def test_cli_fails_on_unreadable_input(tmp_path, garbled):
    draw.write(tmp_path / "other.gds", draw.narrow_only(), cell="other")
    draw.write(tmp_path / "third.gds", draw.narrow_only())
    result = cli("all", "--gds", str(tmp_path), "case", "missing", "third")
    assert result.returncode == 2
    assert result.stdout == ""
    errors = result.stderr.splitlines()
    assert errors[0].startswith("case: error: ") and "unreadable GDS" in errors[0]
    assert errors[1].startswith("missing: error: ") and "no such GDS file" in errors[1]
    assert errors[2].startswith("third: error: ") and "no cell third (cells: case)" in errors[2]


def test_cli_reports_violations_and_nothing_to_check(tmp_path):
    draw.write(tmp_path / "case.gds", draw.guard("PMOS", "ntap", gap=0.1))
    result = cli("guard_ring", "--gds", str(tmp_path), "case")
    assert result.returncode == 1
    assert "PMOS group not enclosed by an ntap ring" in result.stdout

    result = cli("all", "--gds", str(tmp_path), "case")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == "case: latchup: no N+ Activ outside NWell, nothing to check"
    assert lines[1].startswith("case: wide_spacing: no Metal1 to Metal5 line") and lines[1].endswith("nothing to check")
    assert lines[2].startswith("case: guard_ring: FAIL Activ at ")


def test_cli_passes(tmp_path):
    draw.write(tmp_path / "case.gds", draw.guard())
    result = cli("guard_ring", "--gds", str(tmp_path), "case")
    assert result.returncode == 0
    assert result.stdout == "case: guard_ring: pass, 1 NMOS group inside a ptap ring\n"


def test_built_cells_pass_every_check():
    assert BUILT.is_dir(), f"{BUILT} does not exist, make gds builds it"
    cells = sorted(path.stem for path in BUILT.glob("*.gds"))
    assert cells, f"{BUILT} holds no GDS"
    result = cli("all", "--gds", str(BUILT), *cells)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 * len(cells)
    assert all(": pass, " in line or line.endswith(", nothing to check") for line in lines)
