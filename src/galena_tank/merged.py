"""Our own flat extraction, with parallel fingers and series rppd bars written as one device each."""
import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from functools import partial
from itertools import product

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
KIT = "ihp-sg13g2"
RESISTOR_MODELS = ("libs.tech", "ngspice", "models", "resistors_mod.lib")
# One rppd for a whole chain of the bank's bias bars lumps their spread capacitance onto the switch node, which
# lowered the top of the band in the tuning bench by about 0.5%. The two bars next to the switch node, where a MIM
# terminal meets the chain and the tank swings, stay as drawn, and the rest of the chain is one device.
BARS = None
RF_BARS = 2
SWING_MODELS = ("cap_cmim", "cap_rfcmim", "sg13_hv_svaricap")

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
    if element.model == "rppd" and len(element.nodes) != 3:
        raise ExtractionError(f"rppd without two ends and a body: {line}")
    if element.model in KEPT_MODELS:
        for key in params:
            value(params[key])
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


# the kit's rppd

def _assignments(words, line):
    found = []
    for word in words:
        key, _, text = word.partition("=")
        if not key or not text:
            raise ExtractionError(f"unparsed parameter {word!r} in the kit's rppd: {line}")
        found.append((key.lower(), text.lower()))
    return found


def _evaluate(text, scope):
    try:
        return float(eval(text, {"__builtins__": {}}, scope))
    except (NameError, SyntaxError, TypeError, ArithmeticError) as error:
        raise ExtractionError(f"cannot work out {text} of the kit's rppd ({error})") from None


@dataclass
class Heads:
    """What one rppd adds at its two ends: contact resistance and fixed capacitance to its body."""
    ohms: tuple
    farads: tuple
    tc1: float
    tc2: float


class Rppd:
    """The kit's rppd subcircuit with its r3_cmc card, evaluated for one drawn width and length."""

    def __init__(self, text):
        found = re.search(r"^\.subckt\s+rppd\s.*?^\.ends\s+rppd\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if found is None:
            raise ExtractionError("the kit's resistor models have no subcircuit rppd")
        lines = [line.split(";")[0].strip() for line in found.group(0).splitlines()[1:-1]]
        self.parameters = {}
        self.instance = None
        cards = {}
        for line in joined([line for line in lines if line and not line.startswith("*")]):
            words = line.split()
            if words[0].lower() == ".param":
                self.parameters.update(_assignments(words[1:], line))
            elif words[0].lower() == ".model" and len(words) > 2:
                cards[words[1].lower()] = dict(_assignments(words[3:], line))
            elif not words[0].startswith("."):
                if self.instance is not None:
                    raise ExtractionError(f"the kit's rppd holds more than one device: {line}")
                positional = [word for word in words if "=" not in word]
                self.instance = positional[-1].lower(), dict(_assignments(words[len(positional):], line))
        if self.instance is None or self.instance[0] not in cards:
            raise ExtractionError("the kit's rppd has no device on a model card of its own")
        self.card = cards[self.instance[0]]

    def heads(self, width, length):
        known = {"w": width, "l": length, "b": 0.0}

        def read(text, depth=0):
            if depth > 50:
                raise ExtractionError("the kit's rppd parameters refer to each other in a loop")
            if not re.fullmatch(r"[\w.+\-*/()<>=! ]+", text) or "__" in text:
                raise ExtractionError(f"the kit's rppd has an expression the merge cannot read: {text}")
            scope = {}
            for name in set(re.findall(r"\b[a-z_]\w*", text)):
                if name not in known:
                    if name not in self.parameters:
                        raise ExtractionError(f"the kit's rppd gives no value for {name}")
                    known[name] = read(self.parameters[name], depth + 1)
                scope[name] = known[name]
            return _evaluate(text, scope)

        def entry(source, key, default=None):
            if key not in source and default is None:
                raise ExtractionError(f"the kit's rppd device or card has no {key}")
            return read(source.get(key, default))

        device = self.instance[1]
        # r3_cmc takes contact resistance per contact, and areas and perimeters in m against ca and cp per um
        contact = entry(self.card, "rc") + entry(self.card, "rcw", "0") / (entry(device, "w") * 1e6)
        ohms = tuple(contact / count if contact > 0 and count > 0 else 0.0
                     for count in (entry(device, "c1", "0"), entry(device, "c2", "0")))
        farads = tuple(entry(self.card, "ca") * entry(device, area, "0") * 1e12
                       + entry(self.card, "cp") * entry(device, perimeter, "0") * 1e6
                       for area, perimeter in (("a1", "p1"), ("a2", "p2")))
        return Heads(ohms, farads, entry(self.card, "tc1rc", "0"), entry(self.card, "tc2rc", "0"))


def kit_rppd():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, *RESISTOR_MODELS)
    try:
        with open(path) as handle:
            return Rppd(handle.read())
    except OSError as error:
        raise ExtractionError(f"cannot read the kit's rppd model {path}: {error.strerror}") from None


# series rppd bars

def _bar(element):
    return element.model == "rppd" and set(element.params) == {"w", "l"}


def _same_kind(one, other):
    widths = [round(value(bar.params["w"]) * 1e12) for bar in (one, other)]
    return widths[0] == widths[1] and one.nodes[2] == other.nodes[2]


def _chains(elements, kept):
    """(nodes from end to end, bars in order) of each run of two or more rppd bars through inner nodes.

    An inner node is reached by exactly two bars of one width and body, and otherwise only by capacitors.
    """
    ends = {}
    used = Counter()
    for element in elements:
        if element.kind != "X":
            continue
        if _bar(element):
            for node in element.nodes[:2]:
                ends.setdefault(node, []).append(element)
            used[element.nodes[2]] += 1
        else:
            used.update(element.nodes)
    inner = {node for node, bars in ends.items()
             if node not in kept and not used[node] and len(bars) == 2 and bars[0] is not bars[1]
             and _same_kind(*bars)}

    chains = []
    placed = set()
    for element in elements:
        outer = [node for node in element.nodes[:2] if node not in inner] if _bar(element) else []
        if not outer or id(element) in placed:
            continue
        nodes, bars = [outer[0]], [element]
        while True:
            bar = bars[-1]
            node = bar.nodes[1] if bar.nodes[0] == nodes[-1] else bar.nodes[0]
            nodes.append(node)
            if node not in inner:
                break
            bars.append(next(other for other in ends[node] if other is not bar))
        placed.update(map(id, bars))
        if len(bars) < 2:
            continue
        # the same chain read from either end is written the same way
        if (nodes[-1], bars[-1].name) < (nodes[0], bars[0].name):
            nodes, bars = nodes[::-1], bars[::-1]
        chains.append((nodes, bars))
    return chains


def _farads(farads):
    return f"{farads * 1e15:.6g}f"


def _groups(nodes, bars, most):
    """A chain cut into even runs of no more than most bars, or kept whole for None."""
    count = 1 if most is None else -(-len(bars) // most)
    cuts = [round(number * len(bars) / count) for number in range(count + 1)]
    return [(nodes[low:high + 1], bars[low:high]) for low, high in zip(cuts, cuts[1:])]


def _merged(nodes, bars, kit, nets, moved):
    """The elements that stand for one run of bars; moved gets where each of its inner nodes sat."""
    first = bars[0]
    width, body = value(first.params["w"]), first.nodes[2]
    lengths = [value(bar.params["l"]) for bar in bars]
    total = sum(lengths)
    along = 0.0
    for node, length in zip(nodes[1:-1], lengths):
        along += length
        moved[node] = (nodes[0], nodes[-1], along / total)

    # Each bar carries the kit's contact resistance and fixed end capacitance at both of its ends, which
    # one rppd of the summed length has only once. A longer l would scale the missing contacts with the
    # sheet resistance and its corners, and would take l out of the 1% that the extraction check allows
    # against the schematic. So they go in series as a plain resistor with the card's contact temperature
    # coefficients, and the missing end capacitance goes to the body, half at each end.
    single = kit.heads(width, total)
    parts = [kit.heads(width, length) for length in lengths]
    ohms = sum(sum(part.ohms) for part in parts) - sum(single.ohms)
    farads = sum(sum(part.farads) for part in parts) - sum(single.farads)
    junction = nodes[0]
    lines = []
    if ohms > 0:
        junction = f"{first.name}_heads"
        if junction in nets:
            raise ExtractionError(f"the netlist already has a node {junction}")
        lines.append(Element(f"R{first.name}_heads", [nodes[0], junction],
                             text=f"R{first.name}_heads {nodes[0]} {junction} {ohms:.6g} "
                                  f"tc1={single.tc1:.6g} tc2={single.tc2:.6g}"))
    params = {"l": _micron(total), "w": first.params["w"]}
    lines.append(Element(first.name, [junction, nodes[-1], body], "rppd", params,
                         f"{first.name} {junction} {nodes[-1]} {body} rppd l={params['l']} w={params['w']}"))
    if farads > 0:
        for number, node in enumerate((nodes[0], nodes[-1]), 1):
            name = f"C{first.name}_body{number}"
            lines.append(Element(name, [node, body], text=f"{name} {node} {body} {_farads(farads / 2)}"))
    return lines


def _swinging(elements):
    return {node for element in elements if element.model in SWING_MODELS for node in element.nodes}


def _runs(nodes, bars, most, swinging, rf_bars):
    """The runs of a chain to merge: rf_bars bars at each end in swinging stay as drawn, the rest as _groups cuts it."""
    # read from the RF end, so that the names of the ends do not decide which end the contacts go to
    if nodes[-1] in swinging and nodes[0] not in swinging:
        nodes, bars = nodes[::-1], bars[::-1]
    low = rf_bars if nodes[0] in swinging else 0
    high = len(bars) - (rf_bars if nodes[-1] in swinging else 0)
    if high - low < 2:
        return []
    return [run for run in _groups(nodes[low:high + 1], bars[low:high], most) if len(run[1]) > 1]


def series(elements, kept, kit=None, most=None, rf_bars=0):
    """Each chain of rppd bars as one rppd of their summed length, the way LVS merges them.

    kept: nodes that stay whatever reaches them, such as ports. kit: an Rppd, read from the kit when first needed.
    most: the most bars in one merged rppd, None for the whole chain. The nodes between runs stay.
    rf_bars: bars left as drawn at each end of a chain that a MIM or varactor terminal reaches.
    """
    if most is not None and most < 1:
        raise ExtractionError(f"a merged rppd needs at least one bar, not {most}")
    if rf_bars < 0:
        raise ExtractionError(f"a chain cannot keep {rf_bars} bars at its RF end")
    swinging = _swinging(elements)
    runs = [run for chain in _chains(elements, kept) for run in _runs(*chain, most, swinging, rf_bars)]
    if not runs:
        return list(elements)
    if kit is None:
        kit = kit_rppd()
    nets = {node for element in elements for node in element.nodes}
    order = {id(element): number for number, element in enumerate(elements)}

    written = {}
    moved = {}
    for nodes, bars in runs:
        written[id(min(bars, key=lambda bar: order[id(bar)]))] = _merged(nodes, bars, kit, nets, moved)
        written.update((id(bar), []) for bar in bars if id(bar) not in written)

    result = []
    for element in elements:
        if id(element) in written:
            result += written[id(element)]
        elif element.kind == "C" and any(node in moved for node in element.nodes):
            result += _spread(element, moved)
        else:
            result.append(element)
    return result


def _spread(capacitor, moved):
    """A capacitor on merged-away nodes, shared between the chains' ends by where each node sat along its chain.

    A share whose two sides land on one node is dropped.
    """
    shares = []
    for node in capacitor.nodes:
        if node in moved:
            start, finish, position = moved[node]
            shares.append([(start, 1 - position), (finish, position)])
        else:
            shares.append([(node, 1.0)])
    farads = value(capacitor.text.split()[3])
    pieces = {}
    for (one, first), (other, second) in product(*shares):
        if one != other and farads * first * second > 0:
            key = tuple(sorted((one, other)))
            pieces[key] = pieces.get(key, 0.0) + farads * first * second
    found = []
    for number, ((one, other), part) in enumerate(pieces.items()):
        name = f"{capacitor.name}_{number}"
        found.append(Element(name, [one, other], text=f"{name} {one} {other} {_farads(part)}"))
    return found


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


def merged_netlist(magic_text, schematic_text, cell, held=(), aliases=None, kit=None, most=BARS, rf_bars=RF_BARS):
    """Ports, options and subcircuit body of the merged netlist, from Magic's flat netlist.

    held: nets that elements put back after Magic reach, such as the spiral's ports.
    aliases: Magic's names of nets that the schematic names otherwise, such as the spiral's LA and LB.
    kit: the kit's rppd as an Rppd, read from the kit if a chain of bars needs it.
    most: the most rppd bars in one merged device, None for a whole chain.
    rf_bars: bars left as drawn at a chain's end that a MIM or varactor terminal reaches.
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
    elements = series(elements, {*ports, *held, SUBSTRATE, "0"}, kit, most, rf_bars)
    nets = {net for element in elements for net in element.nodes}
    body = merge(elements, schematic_devices(schematic_text))

    # DC paths for ngspice
    wired = {net for element in elements if element.kind in "XR" and not _shorted(element) for net in element.nodes}
    wired |= set(held)
    if SUBSTRATE in nets and SUBSTRATE not in ports:
        body.append(f"Rsubstrate {SUBSTRATE} 0 1m")
    loose = sorted(nets - wired - {*ports, SUBSTRATE, "0"})
    body += [f"Rfloat{number} {net} 0 {FLOAT_OHM:g}" for number, net in enumerate(loose)]
    return ports, options, body


def extract(gds, schematic, cell, folder, most=BARS, rf_bars=RF_BARS):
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

    ports, options, body = merged_netlist(run_magic(source, cell, folder), schematic_text, cell, held, aliases,
                                          most=most, rf_bars=rf_bars)
    bars = {1: "", None: " and series rppd bars"}.get(most, f" and up to {most} series rppd bars")
    kept = f", but {rf_bars} bar{'s' * (rf_bars != 1)} at a chain's RF end as drawn" if bars and rf_bars else ""
    lines = [f"* merged extraction of {cell}: Magic's flat netlist, parallel fingers{bars} as one device each{kept}"]
    lines += options
    lines.append(f".subckt {cell} {' '.join(ports)}")
    lines += body
    lines += spiral_lines
    lines += [".ends", ""]
    return "\n".join(lines)


def _bars(text):
    if text == "all":
        return None
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is neither a count of bars nor all")
    return int(text)


def _count(text):
    if not text.isdigit():
        raise argparse.ArgumentTypeError(f"{text!r} is not a count of bars")
    return int(text)


def main(argv=None):
    # the other options are those of every extraction of ours
    parser = argparse.ArgumentParser(prog="python -m galena_tank.merged", add_help=False)
    parser.add_argument("--bars", type=_bars, default=BARS,
                        help="the most series rppd bars in one device, or all for a whole chain "
                             f"(default {'all' if BARS is None else BARS})")
    parser.add_argument("--rf-bars", type=_count, default=RF_BARS,
                        help=f"bars left as drawn at a chain's end on a MIM or varactor (default {RF_BARS})")
    known, rest = parser.parse_known_args(argv)
    if {"-h", "--help"} & set(rest):
        print(parser.format_help())
    return command(rest, "python -m galena_tank.merged", partial(extract, most=known.bars, rf_bars=known.rf_bars))


if __name__ == "__main__":
    sys.exit(main())
