"""xschem symbol of a cell, with its ports taken from the cell's schematic netlist."""
import argparse
import os
import re
import sys
import tempfile

XSCHEM_VERSION = "3.4.7"

# supplies sit on the top and bottom edges, outputs on the right, the rest on the left
SIDES = {"VDD": "top", "VSS": "bottom", "OUTP": "right", "OUTN": "right"}
DIRECTIONS = {"top": "inout", "bottom": "inout", "left": "in", "right": "out"}

PITCH = 20
PIN_LENGTH = 20
HALF_WIDTH = 100
TEXT_SIZE = 0.2
NAME_SIZE = 0.3
# xschem's unsafe characters in an attribute value, and spaces, which would split the .include
UNSAFE = re.compile(r'[\s{}"\\]')


class SymbolError(RuntimeError):
    """The netlist cannot give the cell's ports, or the symbol cannot be written."""


def cards(text):
    """SPICE cards with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def ports(path, cell):
    """Ports of .subckt cell in the netlist at path, in their order."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise SymbolError(f"cannot read the netlist {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SymbolError(f"{path} is not a SPICE netlist: it is not plain text") from None
    if "\0" in text:
        raise SymbolError(f"{path} is not a SPICE netlist: it holds NUL bytes")

    found = None
    open_cell = None
    for card in cards(text):
        words = card.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_cell is not None:
                raise SymbolError(f"{path}: .subckt {open_cell} has no .ends before the next .subckt")
            if len(words) < 2:
                raise SymbolError(f"{path}: a .subckt card without a name")
            open_cell = words[1]
            if open_cell.lower() == cell.lower():
                if found is not None:
                    raise SymbolError(f"{path}: .subckt {cell} is defined twice")
                found = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        elif keyword == ".ends":
            if open_cell is None:
                raise SymbolError(f"{path}: .ends without a .subckt")
            open_cell = None
    if open_cell is not None:
        raise SymbolError(f"{path}: .subckt {open_cell} has no .ends, so the netlist is cut short")
    if found is None:
        raise SymbolError(f"{path}: no .subckt {cell}")
    if not found:
        raise SymbolError(f"{path}: .subckt {cell} has no ports")
    repeated = sorted({port for port in found if found.count(port) > 1})
    if repeated:
        raise SymbolError(f"{path}: port {repeated[0]} appears twice on .subckt {cell}")
    for port in found:
        if UNSAFE.search(port):
            raise SymbolError(f"{path}: port {port!r} cannot be an xschem pin name")
    return found


def side(port):
    return SIDES.get(port.upper(), "left")


def direction(port):
    return DIRECTIONS[side(port)]


def _offsets(count):
    """Pin positions along one edge, centred on the symbol's origin."""
    return [(index - (count - 1) / 2) * PITCH for index in range(count)]


def _text(text, x, y, size=TEXT_SIZE, flip=0, attributes=""):
    return f"T {{{text}}} {x:g} {y:g} 0 {flip} {size} {size} {{{attributes}}}"


def _pin(name, x, y):
    return f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction(name)}}}"


def symbol(port_list, include):
    """The .sym text: a box with the pins in netlist order and the cell's subcircuit included through spice_sym_def."""
    if UNSAFE.search(include):
        raise SymbolError(f"the include path {include!r} holds a space, a brace, a quote or a backslash")
    groups = {place: [port for port in port_list if side(port) == place]
              for place in ("left", "right", "top", "bottom")}
    for place in ("top", "bottom"):
        if len(groups[place]) > 1:
            raise SymbolError(f"more than one port on the {place} edge: {' '.join(groups[place])}")

    rows = max(len(groups["left"]), len(groups["right"]), 1)
    half_height = (rows - 1) * PITCH // 2 + 30
    left, right, top, bottom = -HALF_WIDTH, HALF_WIDTH, -half_height, half_height

    places = {}
    for port, y in zip(groups["left"], _offsets(len(groups["left"]))):
        places[port] = (left - PIN_LENGTH, y)
    for port, y in zip(groups["right"], _offsets(len(groups["right"]))):
        places[port] = (right + PIN_LENGTH, y)
    for port in groups["top"]:
        places[port] = (0, top - PIN_LENGTH)
    for port in groups["bottom"]:
        places[port] = (0, bottom + PIN_LENGTH)

    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def=".include {include}"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    lines += [
        f"L 4 {left} {top} {right} {top} {{}}",
        f"L 4 {left} {bottom} {right} {bottom} {{}}",
        f"L 4 {left} {top} {left} {bottom} {{}}",
        f"L 4 {right} {top} {right} {bottom} {{}}",
    ]

    # pins in the subcircuit's order, which xschem uses for @pinlist when it cannot read the include
    for port in port_list:
        x, y = places[port]
        if side(port) == "left":
            lines.append(f"L 4 {x:g} {y:g} {left} {y:g} {{}}")
        elif side(port) == "right":
            lines.append(f"L 4 {right} {y:g} {x:g} {y:g} {{}}")
        elif side(port) == "top":
            lines.append(f"L 4 0 {y:g} 0 {top} {{}}")
        else:
            lines.append(f"L 4 0 {bottom} 0 {y:g} {{}}")
        lines.append(_pin(port, x, y))

    # pin names inside the box
    for port in port_list:
        x, y = places[port]
        place = side(port)
        if place == "left":
            lines.append(_text(port, left + 5, y - 6))
        elif place == "right":
            lines.append(_text(port, right - 5, y - 6, flip=1))
        elif place == "top":
            lines.append(_text(port, 0, top + 4, attributes="hcenter=true"))
        else:
            lines.append(_text(port, 0, bottom - 16, attributes="hcenter=true"))

    # cell and instance names
    lines.append(_text("@symname", 0, -9, size=NAME_SIZE, attributes="hcenter=true"))
    lines.append(_text("@name", right, top - 16, flip=1))
    return "\n".join(lines) + "\n"


def write(netlist, cell, out, include=None):
    """Write the symbol of cell at out; nothing is written when the netlist fails."""
    # @symname is the file's name, so the file must carry the cell's
    if os.path.basename(out) != f"{cell}.sym":
        raise SymbolError(f"the symbol of {cell} must be written as {cell}.sym, not {os.path.basename(out)}")
    port_list = ports(netlist, cell)
    text = symbol(port_list, include or os.path.abspath(netlist))
    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".sym")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, out)
    return port_list


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galena_tank.views.symbol")
    parser.add_argument("--netlist", default="build/netlist/lcvco.spice")
    parser.add_argument("--cell", default="lcvco")
    parser.add_argument("--out", default="build/xschem/lcvco.sym")
    parser.add_argument("--include", help="path the symbol's .include names, the netlist's absolute path by default")
    args = parser.parse_args(argv)
    try:
        port_list = write(args.netlist, args.cell, args.out, args.include)
    except SymbolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.cell} {' '.join(port_list)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
