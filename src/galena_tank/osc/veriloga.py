"""Verilog-A behavioural model of an oscillator from its calibration tables, and its frequency in ngspice."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

from .. import paths
from . import blocks, ngspice, startup, tables
from .ngspice import CharacteriseError
from .startup import BenchError
from .tables import TableError

BITS = 4
CODES = blocks.CODES
OUTPUT_OHMS = 100.0
# the phase node holds cycles on 1 pF, so 2.4 GHz is 2.4 mA into it
CYCLE_FARADS = 1e-12

# frequency run: settle, then whole cycles over the window at a fixed step
RUN_START_NS = 1.0
RUN_WINDOW_NS = 10.0
RUN_STEP_PS = 5.0
LEAST_CYCLES = 10
WAVEFORM = "wave.txt"


class ModelError(RuntimeError):
    """The model cannot be written, compiled or run."""


def corner_order(limits_path):
    """Corner names in the limits file's order; a name's index is the model's corner parameter."""
    return list(_corners(limits_path))


def corner_index(limits_path, name):
    names = corner_order(limits_path)
    if name not in names:
        raise ModelError(f"{limits_path}: no corner {name}")
    return names.index(name)


def _corners(limits_path):
    try:
        return ngspice.corners(limits_path)
    except OSError as error:
        raise ModelError(f"cannot read {limits_path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{limits_path}: {error}") from None
    except KeyError as error:
        raise ModelError(f"{limits_path}: a corner has no {error.args[0]}") from None
    except CharacteriseError as error:
        raise ModelError(str(error)) from None


def read_inputs(folder, limits_path):
    """Corner names in order, each corner's table and each corner's swing in mV."""
    corners = _corners(limits_path)
    supplies = sorted({corner["vdd"] for corner in corners.values()})
    if len(supplies) != 1:
        raise ModelError(f"{limits_path}: corners at more than one supply ({supplies}), but the tables share one")
    try:
        by_corner, swings = tables.read_all(folder, list(corners), supplies[0])
    except TableError as error:
        raise ModelError(str(error)) from None
    return list(corners), by_corner, swings


# model text

def _number(value):
    return repr(float(value))


def _segments(voltages, frequencies, indent):
    """Piecewise-linear frequency in vtune, held flat outside the grid and exact at its points."""
    lines = [f"{indent}if (vtune < {_number(voltages[0])})", f"{indent}    frequency = {_number(frequencies[0])};"]
    for index in range(len(voltages) - 1):
        v0, v1 = voltages[index], voltages[index + 1]
        f0, f1 = frequencies[index], frequencies[index + 1]
        slope = (f1 - f0) / (v1 - v0)
        sign = "-" if slope < 0 else "+"
        offset = "vtune" if v0 == 0 else f"(vtune - {_number(v0)})"
        lines.append(f"{indent}else if (vtune < {_number(v1)})")
        lines.append(f"{indent}    frequency = {_number(f0)} {sign} {_number(abs(slope))} * {offset};")
    lines += [f"{indent}else", f"{indent}    frequency = {_number(frequencies[-1])};"]
    return lines


def model_text(names, by_corner, swings, command, block=None):
    block = block or blocks.current()
    mapping = ", ".join(f"{index} {name}" for index, name in enumerate(names))
    ports = ", ".join(block.ports)
    lines = [
        f"// {block.name} behavioural model from the calibration tables, written by {command}",
        f"// corner: {mapping}",
        "",
        '`include "disciplines.vams"',
        '`include "constants.vams"',
        "",
        f"module {block.name}({ports});",
        f"    inout {ports};",
        f"    electrical {ports};",
        "    electrical phase;",
        "",
        f"    parameter integer corner = 0 from [0:{len(names) - 1}];",
        "    // low enough that a 20 fF load costs under 0.1% of the swing at 2.7 GHz",
        f"    parameter real rout = {_number(OUTPUT_OHMS)} from (0:inf);",
        "",
        "    integer code;",
        "    real half, vtune, frequency, swing, enabled, wave;",
        "",
        "    analog begin",
        "        half = V(VDD, VSS) / 2;",
        "        vtune = V(VTUNE, VSS);",
        "        enabled = V(EN, VSS) > half ? 1.0 : 0.0;",
        "        code = 0;",
    ]
    lines += [f"        if (V(B{bit}, VSS) > half) code = code + {1 << bit};" for bit in range(BITS)]
    lines += ["", "        // frequency and swing of each corner and code"]
    for index, name in enumerate(names):
        keyword = "if" if index == 0 else "else if"
        lines.append(f"        {keyword} (corner == {index}) begin")
        lines.append(f"            swing = {_number(swings[name] / 1000)};")
        for code in range(CODES):
            keyword = "if" if code == 0 else "else if"
            lines.append(f"            {keyword} (code == {code}) begin")
            lines += _segments(*by_corner[name][code], " " * 16)
            lines.append("            end")
        lines.append("        end")
    lines += [
        "",
        "        // A node with only ddt has no operating point, so we tie the phase to zero there. ngspice",
        "        // passes $abstime = 0 in .op and in a transient's operating point, and the time from the first step.",
        "        if ($abstime > 0)",
        f"            I(phase) <+ -{_number(CYCLE_FARADS)} * frequency;",
        "        else",
        "            I(phase) <+ V(phase);",
        f"        I(phase) <+ ddt({_number(CYCLE_FARADS)} * V(phase));",
        "",
        "        // outputs about mid-supply",
        "        wave = enabled * swing / 2 * sin(2 * `M_PI * V(phase));",
        "        I(OUTP, VSS) <+ (V(OUTP, VSS) - half - wave) / rout;",
        "        I(OUTN, VSS) <+ (V(OUTN, VSS) - half + wave) / rout;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


# files

def _write(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = f"{path}.part"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)


def compiler():
    found = shutil.which("openvaf")
    if not found:
        raise ModelError("OpenVAF is not on the PATH (no openvaf), so the model cannot be compiled")
    return found


def compile_model(va_path, osdi_path, openvaf=None):
    """OpenVAF's build of va_path at osdi_path; a failed build leaves no file there."""
    openvaf = openvaf or compiler()
    folder = os.path.dirname(os.path.abspath(osdi_path))
    os.makedirs(folder, exist_ok=True)
    if os.path.exists(osdi_path):
        os.remove(osdi_path)
    temporary = f"{osdi_path}.part"
    try:
        # OpenVAF tunes for the build machine's own CPU unless told otherwise
        command = [openvaf, "--target_cpu", "generic", os.path.abspath(va_path), "-o", temporary]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(temporary) or os.path.getsize(temporary) == 0:
            output = re.sub(r"\x1b\[[0-9;]*m", "", result.stdout + result.stderr).strip()
            raise ModelError(f"OpenVAF failed on {va_path} with status {result.returncode}:\n{output}")
        os.replace(temporary, osdi_path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def build(tables_folder, limits_path, va_path, osdi_path=None, command=None, block=None):
    """Read every corner, then write the model and compile it where osdi_path is given."""
    names, by_corner, swings = read_inputs(tables_folder, limits_path)
    openvaf = compiler() if osdi_path else None
    _write(va_path, model_text(names, by_corner, swings, command or "python -m galena_tank.osc.veriloga", block))
    if osdi_path:
        compile_model(va_path, osdi_path, openvaf)
    return names


# ngspice

def deck(osdi, corner_index, code, vtune, vdd=1.2, enabled=True, block=None):
    block = block or blocks.current()
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is not a 4-bit code")
    bits = "\n".join(f"VB{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(BITS))
    stop = RUN_START_NS + RUN_WINDOW_NS
    return f"""{block.name} behavioural model, corner {corner_index}, code {code}, VTUNE = {vtune} V
.model vco {block.name} corner={corner_index}
VDD vdd 0 {vdd}
VEN en 0 {vdd if enabled else 0}
VTUNE vtune 0 {vtune}
{bits}
NVCO {block.nodes()} vco

.control
pre_osdi {os.path.abspath(osdi)}
set num_threads=1
set wr_singlescale
tran {RUN_STEP_PS}p {stop}n {RUN_START_NS}n {RUN_STEP_PS}p
wrdata {WAVEFORM} v(outp) v(outn)
.endc
.end
"""


def osdi_waveform(osdi, folder, corner_index, code, vtune, vdd=1.2, enabled=True, block=None):
    """Time and V(OUTP) - V(OUTN) over the window of one transient of the compiled model."""
    if not os.path.exists(osdi):
        raise ModelError(f"no compiled model {osdi}")
    path = os.path.join(folder, WAVEFORM)
    if os.path.exists(path):
        os.remove(path)
    try:
        log, _ = ngspice.run_timed(folder, deck(osdi, corner_index, code, vtune, vdd, enabled, block))
        ngspice.check_log(log)
        data = startup.read_waveform(path, columns=3)
    except (CharacteriseError, BenchError) as error:
        raise ModelError(f"{folder}: {error}{_log_error(folder)}") from None
    except OSError as error:
        raise ModelError(f"{folder}: ngspice cannot be run: {error}") from None
    return data[:, 0], data[:, 1] - data[:, 2]


def _log_error(folder):
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            lines = [line.strip() for line in handle]
    except OSError:
        return ""
    found = [line for line in lines if re.search(r"error|out of bounds|aborted", line, re.IGNORECASE)]
    found.sort(key=lambda line: "out of bounds" not in line)
    return f" ({found[0]})" if found else ""


def osdi_frequency(osdi, folder, corner_index, code, vtune, vdd=1.2, block=None):
    """Frequency in Hz of V(OUTP) - V(OUTN), from its rising zero crossings."""
    time, difference = osdi_waveform(osdi, folder, corner_index, code, vtune, vdd, block=block)
    try:
        return startup.frequency(time, difference, LEAST_CYCLES)
    except BenchError as error:
        raise ModelError(f"{folder}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.osc.veriloga")
    blocks.add_argument(parser)
    paths.add_argument(parser)
    parser.add_argument("--tables", help="default BUILD/calibration/tables")
    parser.add_argument("--limits", help="default the block's own")
    parser.add_argument("--out", help="default BUILD/va/BLOCK.va")
    parser.add_argument("--osdi", help="compile the model with OpenVAF to this file")
    args = parser.parse_args(argv)
    paths.use(args.build)
    args.tables = args.tables or paths.build("calibration", "tables")
    try:
        blocks.use(args.block)
        block = blocks.current()
        args.out = args.out or paths.build("va", f"{block.name}.va")
        names = build(args.tables, args.limits or block.limits, args.out, args.osdi)
    except (ModelError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    written = args.out + (f" and {args.osdi}" if args.osdi else "")
    print(f"{written}: corner " + ", ".join(f"{index} {name}" for index, name in enumerate(names)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
