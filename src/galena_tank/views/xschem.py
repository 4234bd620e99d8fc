"""xschem in batch mode, and the short run that shows lcvco's testbench oscillates."""
import os
import re
import shutil
import subprocess

import numpy as np

from ..osc import startup
from ..osc.startup import BenchError
from .symbol import cards

XSCHEM = "xschem"
TIMEOUT_S = 120

# the testbench's run is read over its last 10 ns, about 24 cycles at 2.4 GHz
WINDOW_NS = 10.0
LEAST_CYCLES = 10
SWING_MIN_MV = startup.STARTED_MV
F_MIN_HZ = 2.0e9
F_MAX_HZ = 2.9e9


class XschemError(RuntimeError):
    """xschem is missing, failed, or wrote a netlist that does not hold the cell as expected."""


def executable_path(executable=XSCHEM):
    found = shutil.which(executable)
    if found is None:
        raise XschemError(f"xschem is not installed here: {executable!r} is not on the PATH")
    return found


def devices(executable=XSCHEM):
    """xschem's own devices library, beside the installed program."""
    prefix = os.path.dirname(os.path.dirname(os.path.realpath(executable_path(executable))))
    folder = os.path.join(prefix, "share", "xschem", "xschem_library", "devices")
    if not os.path.isfile(os.path.join(folder, "vsource.sym")):
        raise XschemError(f"xschem's devices library is not at {folder}")
    return folder


def netlist(schematic, out, library, executable=XSCHEM):
    """SPICE netlist of the schematic, written by xschem in batch mode into out; its path."""
    program = executable_path(executable)
    if not os.path.isfile(schematic):
        raise XschemError(f"no schematic {schematic}")
    for folder in library:
        if not os.path.isdir(folder):
            raise XschemError(f"no library folder {folder}")

    # Run with a HOME of our own that has a .xschem folder, because without one some batch runs
    # exit 1 and write no netlist. The rcfile sets the library path and nothing else.
    os.makedirs(out, exist_ok=True)
    home = os.path.join(out, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    rcfile = os.path.join(out, "xschemrc")
    with open(rcfile, "w") as handle:
        handle.write(f"set XSCHEM_LIBRARY_PATH {{{':'.join(os.path.abspath(folder) for folder in library)}}}\n")

    name = os.path.splitext(os.path.basename(schematic))[0] + ".spice"
    target = os.path.join(out, name)
    if os.path.exists(target):
        os.remove(target)
    command = [program, "-n", "-s", "-q", "-x", "--rcfile", rcfile, "-o", os.path.abspath(out),
               "--netlist_filename", name, "--tcl", "set undo_type memory", os.path.abspath(schematic)]
    try:
        result = subprocess.run(command, cwd=out, env={**os.environ, "HOME": home}, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem took more than {TIMEOUT_S} s on {schematic}") from None
    if result.returncode != 0 or not os.path.exists(target):
        raise XschemError(f"xschem exited with {result.returncode} and wrote no netlist of {schematic}:\n"
                          f"{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # a symbol missing from the library path is only a comment in the netlist
    with open(target) as handle:
        text = handle.read()
    missing = re.search(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.MULTILINE)
    if missing:
        raise XschemError(f"{schematic}: xschem found no symbol {missing.group(2)} for {missing.group(1)} "
                          f"on the library path {':'.join(library)}")
    return target


def instances(text, cell):
    """Name and nets of every subcircuit call of cell in a SPICE netlist."""
    found = []
    for card in cards(text):
        words = card.split()
        if not words or words[0][0] not in "xX":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1].lower() == cell.lower():
            found.append((words[0], positional[:-1]))
    return found


def connections(text, cell, ports):
    """Net on each port of the one instance of cell."""
    found = instances(text, cell)
    if len(found) != 1:
        raise XschemError(f"expected exactly one instance of {cell} in the netlist, found {len(found)}")
    name, nets = found[0]
    if len(nets) != len(ports):
        raise XschemError(f"{name} has {len(nets)} nets, but {cell} has {len(ports)} ports")
    return dict(zip(ports, nets))


def deck(text, lines):
    """The netlist with lines added after its title line, for models and includes kept out of the schematic."""
    netlist_lines = text.splitlines()
    if not netlist_lines or not any(line.strip().lower() == ".end" for line in netlist_lines):
        raise XschemError("the netlist is empty or has no .end")
    return "\n".join([netlist_lines[0], *lines, *netlist_lines[1:]]) + "\n"


# oscillation

def oscillation(data, window_ns=WINDOW_NS, least=LEAST_CYCLES):
    """Peak differential swing in mV and frequency in GHz over the run's last window."""
    time = data[:, 0]
    difference = data[:, 1] - data[:, 2]
    window = window_ns * 1e-9
    if time[-1] - time[0] < window * 1.0001:
        raise BenchError(f"the run is {(time[-1] - time[0]) * 1e9:.3g} ns, shorter than the {window_ns} ns window")
    last = time >= time[-1] - window
    swing = float(np.max(np.abs(difference[last]))) * 1e3
    frequency = startup.frequency(time[last], difference[last], least=least)
    return {"swing_mv": swing, "f_ghz": frequency / 1e9}


def misses(figures):
    """Figures outside the limits, as sentences; an empty list means the testbench oscillates."""
    found = []
    swing = figures["swing_mv"]
    frequency = figures["f_ghz"] * 1e9
    if not swing > SWING_MIN_MV:
        found.append(f"differential swing {swing:.1f} mV is not over {SWING_MIN_MV:g} mV")
    if not F_MIN_HZ <= frequency <= F_MAX_HZ:
        found.append(f"frequency {frequency / 1e9:.4f} GHz is outside {F_MIN_HZ / 1e9:g} to {F_MAX_HZ / 1e9:g} GHz")
    return found
