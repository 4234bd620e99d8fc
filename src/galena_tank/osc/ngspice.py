"""ngspice runs of the benches, each in its own folder, at the corners of the specification."""
import os
import re
import shutil
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
BENCH = os.path.join(ROOT, "bench")

KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


class CharacteriseError(RuntimeError):
    """A run failed or its output cannot be read."""


def corners(limits_path, cap=None):
    """The spec's corners by name, each with its process, temperature and res and cap libraries."""
    with open(limits_path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = {
            "name": corner["name"],
            "process": corner["process"],
            "vdd": corner["vdd"],
            "temp": corner["temp"],
            "res": corner.get("res", "typ"),
            "cap": cap or corner.get("cap", "typ"),
        }
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CharacteriseError(f"{limits_path}: no corner {missing[0]}")
    return found


def models(corner):
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", "ngspice", "models")
    return "\n".join([
        f".lib {root}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {root}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {root}/cornerRES.lib res_{corner['res']}",
        f".temp {corner['temp']}",
    ])


def bench_text(bench):
    """A bench as ngspice reads it here, with $ROOT made the project's root as signoff makes it."""
    with open(bench) as handle:
        return re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, handle.read())


def deck(bench, values):
    text = bench_text(bench)
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise CharacteriseError(f"{bench}: no value for {left[0]}")
    return text


def run_timed(folder, text):
    """One ngspice run in its own folder, beside a copy of the kit's .spiceinit; its log and CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    env = {**os.environ, "PDK_ROOT": pdk_root, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    path = os.path.join(folder, "run.log")
    with open(path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with open(path) as handle:
        log = handle.read()
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise CharacteriseError(f"{folder}: ngspice exited with {code}")
    return log, usage.ru_utime + usage.ru_stime


def run(folder, text):
    return run_timed(folder, text)[0]


def check_log(log):
    found = re.search(r"^.*(?:\bError\b|\bERROR\b|Timestep too small|aborted).*$", log, re.MULTILINE)
    if found:
        raise CharacteriseError(f"ngspice: {found.group(0).strip()}")
