import hashlib
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
MAIN = ROOT / os.environ.get("BUILD", "build")
VARIANT = ROOT / "tests" / "cases" / "design" / "variant.yaml"
VIEWS = ("gds", "netlist", "model", "pex", "merged", "lef", "xschem")


def make(*arguments, **extra):
    # the caller's BUILD would otherwise reach make through the environment
    environment = {key: value for key, value in os.environ.items() if key not in ("BUILD", "MAKEFLAGS", "MAKELEVEL")}
    environment.update(extra)
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def digests(folder):
    found = {}
    for view in VIEWS:
        for path in sorted((folder / view).rglob("*")):
            if path.is_file():
                found[str(path.relative_to(folder))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


# the default goal

def test_plain_make_builds_every_view():
    result = make("-n")
    assert result.returncode == 0, result.stderr
    assert "--out build/lef/lcvco.lef" in result.stdout
    assert "--out build/xschem/lcvco.sym" in result.stdout
    assert "--out build/merged/lcvco.spice" in result.stdout or "--out build/merged/$cell.spice" in result.stdout


def test_default_goal_is_all():
    result = make("-p", "-n", "-q")
    goal = re.search(r"^\.DEFAULT_GOAL := (\S+)$", result.stdout, re.MULTILINE)
    assert goal, "make printed no default goal"
    assert goal.group(1) == "all"


# variant builds

def dry_run(*goals):
    result = make("-n", *goals, "BUILD=build-variant", "DESIGN=tests/cases/design/variant.yaml")
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_every_step_of_check_names_the_variant_folder():
    text = dry_run("check", "all", "veriloga", "calibrate", "checks", "datasheet")
    for step in ("galena_tank.build gds --design tests/cases/design/variant.yaml --out build-variant/gds",
                 "galena_tank.inductor.model --gds build-variant/gds/spiral.gds --out build-variant/model",
                 "--out build-variant/lef/lcvco.lef", "--out build-variant/xschem/lcvco.sym",
                 "--out build-variant/merged/$cell.spice", "galena_tank.osc.tables --build build-variant",
                 "galena_tank.osc.veriloga --build build-variant", "galena_tank.osc.calibration --build build-variant",
                 "galena_tank.checks all --gds build-variant/gds",
                 "galena_tank.views.datasheet --build build-variant --design tests/cases/design/variant.yaml",
                 "--spec build-variant/signoff/lcvco/spec",
                 "signoff run signoff/lcvco.toml -D build=build-variant --out build-variant/signoff/lcvco"):
        assert step in text, step
    assert not re.search(r"(?<![\w-])build/", text), "a step of make check names the main build"


def test_every_study_names_the_variant_folder():
    text = dry_run("characterise")
    studies = re.findall(r"-m galena_tank\.lcvco\.(\w+)", text)
    assert len(studies) == 13, studies
    for line in text.splitlines():
        if "-m galena_tank.lcvco." in line:
            assert "--build build-variant" in line, line
    assert not re.search(r"(?<![\w-])build/", text), "a study names the main build"
    assert "signoff extract signoff/lcvco.toml -D build=build-variant --to build-variant/extracted" in text


def test_variant_builds_apart_from_the_main_build(tmp_path):
    assert (MAIN / "lef" / "lcvco.lef").is_file(), f"{MAIN} holds no finished build; make builds it first"
    before = digests(MAIN)
    folder = tmp_path / "variant"

    result = make(f"BUILD={folder}", f"DESIGN={VARIANT}")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    assert (folder / "lef" / "lcvco.lef").is_file()
    assert (folder / "xschem" / "lcvco.sym").is_file()
    built = digests(folder)
    assert built["gds/spiral.gds"] != before["gds/spiral.gds"], "the variant's spiral is the main one"
    assert digests(MAIN) == before


def test_variant_design_differs_only_in_the_spiral():
    main = [line for line in (ROOT / "design" / "lcvco.yaml").read_text().splitlines() if not line.startswith("#")]
    variant = [line for line in VARIANT.read_text().splitlines() if not line.startswith("#")]
    changed = [(first, second) for first, second in zip(main, variant) if first != second]
    assert len(main) == len(variant)
    assert changed == [("  inner_diameter: 90", "  inner_diameter: 100")]


def test_signoff_configuration_reads_the_build_variable():
    text = (ROOT / "signoff" / "lcvco.toml").read_text()
    assert '[vars]\nbuild = "build"' in text
    assert '"build/' not in text
    assert text.count('"$build/') == 8
