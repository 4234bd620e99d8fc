"""Schematic netlists of every cell, written from the design YAML apart from the layout generators."""
from .design import (INVERTER_LENGTH_UM, INVERTER_N_WIDTH_UM, INVERTER_P_WIDTH_UM, LOAD_SLICES, PULLDOWN_LENGTH_UM,
                     PULLDOWN_WIDTH_UM, SWITCH_LENGTH_UM, RingDesign, need_cross_coupled)
from .ringvco import cells as ring_cells


def _um(value):
    # every size sits on the 5 nm grid, so four decimals print it exactly at any length
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def _mos(name, drain, gate, source, bulk, pair, fingers):
    width = pair.finger_width * fingers
    return (f"X{name} {drain} {gate} {source} {bulk} {pair.device} "
            f"w={_um(width)} l={_um(pair.length)} ng={fingers}")


def _subckt(cell, ports, body, title):
    lines = [f"* {title}", f".subckt {cell} {' '.join(ports)}"]
    lines += body
    lines += [".ends", ""]
    return "\n".join(lines)


def spiral(design, cell="spiral"):
    # the kit's deck reads the bridged style's sizes right, so LVS compares them
    geometry = design.spiral
    sizes = (f"w={_um(geometry.width)} s={_um(geometry.spacing)} d={_um(geometry.inner_diameter)} "
             f"nr_r={geometry.turns}")
    # the substrate under the marker is the inductor's third terminal
    title = "spiral inductor, turns strapped on TopMetal2 and TopMetal1" if cell == "spiral_strapped" else "spiral inductor"
    return _subckt(cell, ["LA", "LB", "VSS"], [f"XL1 LA LB VSS inductor2 {sizes}"], title)


def pair(design, cell, name=None):
    """The pair of design section cell, as subcircuit name (cell where it is None)."""
    params = getattr(design, cell)
    if params.type == "n":
        rails = ["TAIL", "VSS"]
        source, bulk = "TAIL", "VSS"
    else:
        rails = ["VDD"]
        source, bulk = "VDD", "VDD"
    # M1 drains into OUTP and M2 into OUTN; a differential pair's gates take the inputs in place of
    # the other drain, INN where the cross-coupled pair has OUTN and INP where it has OUTP
    if params.wiring == "differential":
        ports = ["OUTP", "OUTN", "INP", "INN"] + rails
        gates = ("INN", "INP")
        title = f"differential {params.type}MOS pair"
    else:
        ports = ["OUTP", "OUTN"] + rails
        gates = ("OUTN", "OUTP")
        title = f"cross-coupled {params.type}MOS pair"
    body = [
        _mos("M1", "OUTP", gates[0], source, bulk, params, params.fingers),
        _mos("M2", "OUTN", gates[1], source, bulk, params, params.fingers),
    ]
    return _subckt(name or cell, ports, body, title)


def ring(design, cell, name=None):
    port = "VSS" if cell == "ring_sub" else "VDD"
    return _subckt(name or cell, [port], [], "guard ring, a wire")


def _device(name, drain, gate, source, bulk, model, width, length, fingers):
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={_um(width)} l={_um(length)} ng={fingers}"


def _cmim(name, top, bottom, width, length):
    # the top plate is PLUS and comes first
    return f"X{name} {top} {bottom} cap_cmim w={_um(width)} l={_um(length)}"


def _rppd(name, one, two, bank):
    return f"X{name} {one} {two} VSS rppd w={_um(bank.bias_width)} l={_um(bank.bias_length)} b=0"


def bank_unit(bank, bit, unit):
    """One differential unit: cmim, switch, cmim from OUTP to OUTN, with its two bias resistors."""
    tag = f"{bit}_{unit}"
    positive, negative = f"SP{tag}", f"SN{tag}"
    return [
        _cmim(f"CP{tag}", "OUTP", positive, bank.unit_width, bank.unit_length),
        _cmim(f"CN{tag}", "OUTN", negative, bank.unit_width, bank.unit_length),
        _device(f"S{tag}", positive, f"B{bit}", negative, "VSS", "sg13_lv_nmos",
                bank.switch_width, bank.switch_length, bank.switch_fingers),
        _rppd(f"RP{tag}", positive, f"NB{bit}", bank),
        _rppd(f"RN{tag}", negative, f"NB{bit}", bank),
    ]


def bank_inverter(bit):
    return [
        _device(f"IN{bit}", f"NB{bit}", f"B{bit}", "VSS", "VSS", "sg13_lv_nmos",
                INVERTER_N_WIDTH_UM, INVERTER_LENGTH_UM, 1),
        _device(f"IP{bit}", f"NB{bit}", f"B{bit}", "VDD", "VDD", "sg13_lv_pmos",
                INVERTER_P_WIDTH_UM, INVERTER_LENGTH_UM, 1),
    ]


def cap_bank(design, bits=None, fixed=True, cell="cap_bank"):
    """The switched bank. A set bit pulls its switch gate high and its bias returns to VSS, so the unit is in."""
    bank = design.cap_bank
    bits = range(bank.bits) if bits is None else bits
    body = []
    for bit in bits:
        body += bank_inverter(bit)
        for unit in range(2 ** bit):
            body += bank_unit(bank, bit, unit)
    if fixed:
        # two halves, one each way round, so both nodes see one bottom plate
        body.append(_cmim("F1", "OUTP", "OUTN", bank.fixed_width, bank.fixed_length))
        body.append(_cmim("F2", "OUTN", "OUTP", bank.fixed_width, bank.fixed_length))
    ports = ["OUTP", "OUTN"] + [f"B{bit}" for bit in range(bank.bits)] + ["VDD", "VSS"]
    return _subckt(cell, ports, body, "binary-weighted MIM bank")


def varactor(design, name="varactor"):
    params = design.varactor
    body = [
        _device("V1", "VTUNE", "OUTP", "VTUNE", "VSS", "sg13_lv_nmos",
                params.total_width, params.length, params.fingers),
        _device("V2", "VTUNE", "OUTN", "VTUNE", "VSS", "sg13_lv_nmos",
                params.total_width, params.length, params.fingers),
    ]
    return _subckt(name, ["OUTP", "OUTN", "VTUNE", "VSS"], body, "NMOS varactor pair")


def tail_mirror(design, name="tail_mirror"):
    """Tail mirror with its rppd reference. EN high closes the switch, EN low pulls the mirror gate to VSS.

    Slice j's units have their gates on Gj, which is tied to BIAS to turn the slice on and to VSS to turn it off.
    Without the reference, BIAS is a port and the cell is the array alone.
    """
    mirror = design.tail_mirror
    body = [
        _device("T", "TAIL", "BIAS", "VSS", "VSS", "sg13_lv_nmos",
                mirror.width("T"), mirror.length, mirror.fingers("T")),
        _device("R", "BIAS", "BIAS", "VSS", "VSS", "sg13_lv_nmos",
                mirror.width("R"), mirror.length, mirror.fingers("R")),
    ]
    for bit in mirror.slices:
        body.append(_device(f"S{bit}", "TAIL", f"G{bit}", "VSS", "VSS", "sg13_lv_nmos",
                            mirror.width(str(bit)), mirror.length, mirror.fingers(str(bit))))
    gates = [f"G{bit}" for bit in mirror.slices]
    if not mirror.reference:
        title = "tail mirror with binary slices" if gates else "tail mirror array"
        return _subckt(name, ["TAIL", "BIAS", *gates, "VSS"], body, title)

    body += [
        _device("SW", "TOP", "ENB", "VDD", "VDD", "sg13_lv_pmos",
                mirror.switch_width, SWITCH_LENGTH_UM, mirror.switch_fingers),
        f"XRREF TOP BIAS VSS rppd w={_um(mirror.resistor_width)} l={_um(mirror.resistor_length)} b=0",
        _device("PD", "BIAS", "ENB", "VSS", "VSS", "sg13_lv_nmos", PULLDOWN_WIDTH_UM, PULLDOWN_LENGTH_UM, 1),
        _device("IN", "ENB", "EN", "VSS", "VSS", "sg13_lv_nmos", INVERTER_N_WIDTH_UM, INVERTER_LENGTH_UM, 1),
        _device("IP", "ENB", "EN", "VDD", "VDD", "sg13_lv_pmos", INVERTER_P_WIDTH_UM, INVERTER_LENGTH_UM, 1),
    ]
    title = "tail mirror with binary slices, reference and enable" if gates else "tail mirror with reference and enable"
    return _subckt(name, ["TAIL", "EN", *gates, "VDD", "VSS"], body, title)


def _resistor(name, one, two, width, length):
    return f"X{name} {one} {two} VSS rppd w={_um(width)} l={_um(length)} b=0"


LOAD_PORTS = ["OUTP", "OUTN"] + [f"B{bit}" for bit in range(LOAD_SLICES)] + ["VDD", "VSS"]


def load(design, name="load"):
    """One stage's loads. A set bit turns its PMOS off, so the slice leaves the output and the load rises."""
    params = design.load
    body = []
    for side in "PN":
        output = f"OUT{side}"
        body.append(_resistor(f"RF{side}", "VDD", output, params.resistor_width, params.fixed_length))
        for bit in range(LOAD_SLICES):
            fingers = 2 ** bit
            node = f"X{side}{bit}"
            body.append(_device(f"S{side}{bit}", node, f"B{bit}", "VDD", "VDD", "sg13_lv_pmos",
                                params.switch_finger_width * fingers, params.switch_length, fingers))
            body.append(_resistor(f"R{side}{bit}", node, output, params.resistor_width, params.slice(bit)))
    return _subckt(name, LOAD_PORTS, body, "switched rppd loads")


BIAS_PORTS = (["BIAS"] + [f"G{bit}" for bit in range(LOAD_SLICES)] + ["EN"] + [f"B{bit}" for bit in range(LOAD_SLICES)]
              + ["VDD", "VSS"])


def bias(design, name="bias"):
    """The ring's reference with its enable, and a gate line for each slice, held at BIAS while its bit is clear."""
    params = design.bias
    body = [
        _device("SW", "TOP", "ENB", "VDD", "VDD", "sg13_lv_pmos",
                params.switch_width, SWITCH_LENGTH_UM, params.switch_fingers),
        _resistor("RREF", "TOP", "BIAS", params.resistor_width, params.resistor_length),
        _device("PD", "BIAS", "ENB", "VSS", "VSS", "sg13_lv_nmos", PULLDOWN_WIDTH_UM, PULLDOWN_LENGTH_UM, 1),
        _device("IN", "ENB", "EN", "VSS", "VSS", "sg13_lv_nmos", INVERTER_N_WIDTH_UM, INVERTER_LENGTH_UM, 1),
        _device("IP", "ENB", "EN", "VDD", "VDD", "sg13_lv_pmos", INVERTER_P_WIDTH_UM, INVERTER_LENGTH_UM, 1),
    ]
    for bit in range(LOAD_SLICES):
        body += [
            _device(f"NI{bit}", f"NB{bit}", f"B{bit}", "VSS", "VSS", "sg13_lv_nmos",
                    INVERTER_N_WIDTH_UM, INVERTER_LENGTH_UM, 1),
            _device(f"PI{bit}", f"NB{bit}", f"B{bit}", "VDD", "VDD", "sg13_lv_pmos",
                    INVERTER_P_WIDTH_UM, INVERTER_LENGTH_UM, 1),
            _device(f"G{bit}", f"G{bit}", f"NB{bit}", "BIAS", "VSS", "sg13_lv_nmos",
                    PULLDOWN_WIDTH_UM, PULLDOWN_LENGTH_UM, 1),
            _device(f"Q{bit}", f"G{bit}", f"B{bit}", "VSS", "VSS", "sg13_lv_nmos",
                    PULLDOWN_WIDTH_UM, PULLDOWN_LENGTH_UM, 1),
        ]
    return _subckt(name, BIAS_PORTS, body, "ring bias with enable and slice gates")


CORE_PORTS = ["OUTP", "OUTN", "VTUNE", "EN", "B0", "B1", "B2", "B3", "VDD", "VSS"]
BLOCK_PORTS = ["VDD", "VSS", "EN", "VTUNE", "B0", "B1", "B2", "B3", "OUTP", "OUTN"]


def core_instances():
    return [
        "XPP OUTP OUTN VDD pair_p",
        "XPN OUTP OUTN TAIL VSS pair_n",
        "XTM TAIL EN VDD VSS tail_mirror",
        "XVAR OUTP OUTN VTUNE VSS varactor",
        "XBANK OUTP OUTN B0 B1 B2 B3 VDD VSS cap_bank",
    ]


def lcvco_core(design):
    """Everything of the block but the spiral, with the primitives as subcircuits."""
    need_cross_coupled(design, "lcvco_core")
    parts = [pair(design, "pair_p"), pair(design, "pair_n"), tail_mirror(design), varactor(design), cap_bank(design)]
    return "\n".join(parts + [_subckt("lcvco_core", CORE_PORTS, core_instances(), "VCO core")])


def lcvco(design):
    body = [f"XCORE {' '.join(CORE_PORTS)} lcvco_core", "XL OUTP OUTN VSS spiral"]
    return "\n".join([lcvco_core(design), spiral(design), _subckt("lcvco", BLOCK_PORTS, body, "LC VCO")])


RING_PORTS = BLOCK_PORTS
STAGE_PORTS = ["INP", "INN", "OUTP", "OUTN", "VTUNE", "BIAS", "G0", "G1", "G2", "G3", "B0", "B1", "B2", "B3", "VDD",
               "VSS"]
GATES = "G0 G1 G2 G3"
BITS = "B0 B1 B2 B3"


def ring_stage(design):
    """One stage: the differential pair on its switched loads, the narrow cross-coupled pair, the varactors and the
    stage's own tail mirror, each under the ring's own name."""
    name = ring_cells.name
    body = [
        f"XPN OUTP OUTN INP INN TAIL VSS {name('pair_n')}",
        f"XPP OUTP OUTN VDD {name('pair_p')}",
        f"XVAR OUTP OUTN VTUNE VSS {name('varactor')}",
        f"XLOAD OUTP OUTN {BITS} VDD VSS {name('load')}",
        f"XTM TAIL BIAS {GATES} VSS {name('tail_mirror')}",
    ]
    parts = [pair(design, "pair_n", name("pair_n")), pair(design, "pair_p", name("pair_p")),
             varactor(design, name("varactor")), load(design, name("load")), tail_mirror(design, name("tail_mirror"))]
    return "\n".join(parts + [_subckt(name("ring_stage"), STAGE_PORTS, body, "ring stage")])


def ring_outputs(stages):
    """Each stage's output nets; the last stage drives the block's outputs."""
    return [(f"P{index}", f"N{index}") for index in range(stages - 1)] + [("OUTP", "OUTN")]


def ringvco(design):
    """The stages in a ring, the last one's outputs crossed back into the first."""
    outputs = ring_outputs(design.ring.stages)
    inputs = [("OUTN", "OUTP")] + outputs[:-1]
    name = ring_cells.name
    body = [f"XBIAS BIAS {GATES} EN {BITS} VDD VSS {name('bias')}"]
    for index, ((inp, inn), (outp, outn)) in enumerate(zip(inputs, outputs)):
        body.append(f"XS{index} {inp} {inn} {outp} {outn} VTUNE BIAS {GATES} {BITS} VDD VSS {name('ring_stage')}")
    return "\n".join([ring_stage(design), bias(design, name("bias")),
                      _subckt(name("ringvco"), RING_PORTS, body, "ring VCO")])


def schematic(design, cell):
    """The netlist of a cell by the name the build writes. A ringvco design's cells carry the ring's names."""
    ring_design = isinstance(design, RingDesign)
    generated = ring_cells.generated(cell) if ring_design else cell
    if generated in ("spiral", "spiral_strapped"):
        return spiral(design, cell)
    if generated in ("pair_n", "pair_p"):
        return pair(design, generated, cell)
    if generated in ("ring_sub", "ring_nwell"):
        return ring(design, generated, cell)
    if generated == "cap_bank":
        return cap_bank(design)
    if generated == "varactor":
        return varactor(design, cell)
    if generated == "tail_mirror":
        return tail_mirror(design, cell)
    if generated == "load":
        return load(design, cell)
    if generated == "bias":
        return bias(design, cell)
    if generated == "lcvco_core":
        return lcvco_core(design)
    if generated == "lcvco":
        return lcvco(design)
    if ring_design and generated == "ring_stage":
        return ring_stage(design)
    if ring_design and generated == "ringvco":
        return ringvco(design)
    raise KeyError(f"no schematic for cell {cell}")
