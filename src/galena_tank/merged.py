"""Our own flat extraction, with each group of parallel fingers written as one device."""
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as kdb

from .inductor import model, segments
from .inductor.extract import (ExtractionError, _rename, command, magic_body, run_magic, schematic_parts,
                                strip_spiral)
from .tech.layers import LAYERS

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KEPT_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap")
DIFFUSION = ("ad", "as", "pd", "ps")
# Magic's name for a substrate that no tap ties, from the kit's $SUB
SUBSTRATE = "sub"

# Magic gives each rppd bar's body a node that only capacitors reach, so it is tied to ground through
# 1 Gohm. A tie over 1e13 ohm leaves a pivot under ngspice's pivtol of 1e-13, and the solver then reorders
# with fifteen times the fill-in, so the bank's transient ran over fifteen times slower.
FLOAT_OHM = 1e9

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    text: str = ""

    @property
    def kind(self):
        return self.name[0].upper()


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ExtractionError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def joined(body):
    """Element lines with their continuation lines put back on them."""
    lines = []
    for line in body:
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with no element before it: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(line):
    words = line.split()
    kind = words[0][0].upper()
    if kind == "C":
        # Magic marks a net that reaches only resistor ends as floating, which it is not
        if words[4:] == ["**FLOATING"]:
            words = words[:4]
        if len(words) != 4 or "=" in line:
            raise ExtractionError(f"unparsed capacitor line: {line}")
        value(words[3])
        return Element(words[0], words[1:3], text=" ".join(words))
    if kind != "X":
        raise ExtractionError(f"element kind {kind} is not handled: {line}")
    positional = []
    params = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text or key.lower() in params:
                raise ExtractionError(f"unparsed parameter {word!r}: {line}")
            params[key.lower()] = text
        elif params:
            raise ExtractionError(f"node after a parameter: {line}")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise ExtractionError(f"subcircuit line without nodes or model: {line}")
    element = Element(positional[0], positional[1:-1], positional[-1], params, line)
    if element.model not in MOS_MODELS + KEPT_MODELS:
        raise ExtractionError(f"device {element.model} is not one the merge knows: {line}")
    if element.model in MOS_MODELS:
        if len(element.nodes) != 4:
            raise ExtractionError(f"transistor without four terminals: {line}")
        unknown = sorted(set(params) - {"w", "l", *DIFFUSION})
        if unknown or "w" not in params or "l" not in params:
            raise ExtractionError(f"transistor parameters other than w, l and diffusion: {line}")
        for key in params:
            value(params[key])
    return element


def schematic_ports(text, cell):
    found = subcircuits(text)
    if cell not in found:
        raise ExtractionError(f"the schematic has no subcircuit {cell}")
    return found[cell][0]


def schematic_devices(text):
    """(model, drain, gate, source, bulk) of each transistor of the schematic, nets in lower case."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            drain, gate, source, bulk = (word.lower() for word in words[1:5])
            found.append((words[5], drain, gate, source, bulk))
    return found


def _orientation(fingers, schematic):
    model_name, gate, bulk = fingers[0].model, fingers[0].nodes[1].lower(), fingers[0].nodes[3].lower()
    pair = {fingers[0].nodes[0].lower(), fingers[0].nodes[2].lower()}
    on_nets = [device for device in schematic if device[0] == model_name and {device[1], device[3]} == pair]
    same_gate = [device for device in on_nets if device[2] == gate and device[4] == bulk]
    orders = {(device[1], device[3]) for device in same_gate or on_nets}
    if len(orders) == 1:
        drain = orders.pop()[0]
        first_drain, first_source = fingers[0].nodes[0], fingers[0].nodes[2]
        return (first_drain, first_source) if first_drain.lower() == drain else (first_source, first_drain)
    votes = Counter((finger.nodes[0], finger.nodes[2]) for finger in fingers)
    return votes.most_common(1)[0][0]


def _shorted(element):
    return element.model in MOS_MODELS and len(set(element.nodes)) == 1


def _micron(metres):
    return f"{round(metres * 1e6, 6):.6f}".rstrip("0").rstrip(".") + "u"


def merge(elements, schematic=()):
    """Parallel fingers as one device each, shorted dummies dropped, every other element as it is."""
    groups = {}
    order = []
    for element in elements:
        if element.model not in MOS_MODELS:
            order.append(element)
            continue
        if _shorted(element):
            continue
        drain, gate, source, bulk = element.nodes
        key = (element.model, gate, bulk, frozenset((drain, source)),
               round(value(element.params["l"]) * 1e12), round(value(element.params["w"]) * 1e12))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(element)

    lines = []
    for item in order:
        if isinstance(item, Element):
            lines.append(item.text)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, source = _orientation(fingers, schematic)
        width = sum(value(finger.params["w"]) for finger in fingers)
        lines.append(f"{first.name} {drain} {first.nodes[1]} {source} {first.nodes[3]} {first.model} "
                     f"w={_micron(width)} l={first.params['l']} ng={len(fingers)}")
    return lines


def has_spiral(gds, cell):
    layout = kdb.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise ExtractionError(f"{gds}: cannot read GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")
    return not kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["IND"]))).is_empty()


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("*"):
            found[current][1].append(line.strip())
    return found


def spiral_instance(text, cell):
    """The inductor2 line of a cell on the cell's own nets, and the spiral's port names mapped onto them.

    The inductor may sit in the cell itself or one level down, in a subcircuit such as spiral.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise ExtractionError(f"the schematic has no subcircuit {cell}")
    _, body = cells[cell]
    direct = [line for line in body if line[:1] in "Xx" and re.search(r"\sinductor2(\s|$)", line)]
    if direct:
        _, inductor = schematic_parts(text, cell)
        return inductor, {}
    found = []
    for line in body:
        words = line.split()
        if words[0][:1] not in "Xx" or words[-1] not in cells:
            continue
        ports, inner = cells[words[-1]]
        for item in inner:
            if re.search(r"\sinductor2(\s|$)", item):
                found.append((words, ports, item))
    if len(found) != 1:
        raise ExtractionError(f"the schematic of {cell} has {len(found)} inductor2 instances, one is supported")
    words, ports, inductor = found[0]
    nets = dict(zip(ports, words[1:-1]))
    parts = inductor.split()
    renamed = [f"{words[0]}_{parts[0]}"] + [nets.get(node, node) for node in parts[1:4]] + parts[4:]
    return " ".join(renamed), {port.lower(): net for port, net in nets.items() if port.lower() != net.lower()}


def merged_netlist(magic_text, schematic_text, cell, held=(), aliases=None):
    """Ports, options and subcircuit body of the merged netlist, from Magic's flat netlist.

    held: nets that elements put back after Magic reach, such as the spiral's ports.
    aliases: Magic's names of nets that the schematic names otherwise, such as the spiral's LA and LB.
    """
    ports = schematic_ports(schematic_text, cell)
    options, body = magic_body(magic_text)
    names = {port.lower(): port for port in ports}
    names.update(aliases or {})
    elements = [parse(_rename(line, names)) for line in joined(body)]

    nets = {net for element in elements for net in element.nodes}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError(f"port {missing[0]} of the schematic is not in Magic's netlist of {cell}")
    body = merge(elements, schematic_devices(schematic_text))

    # DC paths for ngspice
    wired = {net for element in elements if element.kind == "X" and not _shorted(element) for net in element.nodes}
    wired |= set(held)
    if SUBSTRATE in nets and SUBSTRATE not in ports:
        body.append(f"Rsubstrate {SUBSTRATE} 0 1m")
    loose = sorted(nets - wired - {*ports, SUBSTRATE, "0"})
    body += [f"Rfloat{number} {net} 0 {FLOAT_OHM:g}" for number, net in enumerate(loose)]
    return ports, options, body


def extract(gds, schematic, cell, folder):
    for path in (gds, schematic):
        if not os.path.isfile(path):
            raise ExtractionError(f"no file {path}")
    with open(schematic) as handle:
        schematic_text = handle.read()
    folder = os.path.abspath(folder)

    spiral_lines = []
    held = ()
    aliases = {}
    source = gds
    if has_spiral(gds, cell):
        inductor, aliases = spiral_instance(schematic_text, cell)
        spiral = model.build(segments.read(gds, cell))
        source = os.path.join(folder, f"{cell}.stripped.gds")
        strip_spiral(gds, source, cell)
        held = inductor.split()[1:4]
        spiral_lines = [inductor] + model.shunt_elements(spiral, *held)

    ports, options, body = merged_netlist(run_magic(source, cell, folder), schematic_text, cell, held, aliases)
    lines = [f"* merged extraction of {cell}: Magic's flat netlist, parallel fingers as one device each"]
    lines += options
    lines.append(f".subckt {cell} {' '.join(ports)}")
    lines += body
    lines += spiral_lines
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    return command(argv, "python -m galena_tank.merged", extract)


if __name__ == "__main__":
    sys.exit(main())
