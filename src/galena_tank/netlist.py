"""Schematic netlists of every cell, written from the design YAML apart from the layout generators."""
from .design import INVERTER_LENGTH_UM, INVERTER_N_WIDTH_UM, INVERTER_P_WIDTH_UM


def _um(value):
    return f"{value:.4g}u"


def _mos(name, drain, gate, source, bulk, pair, fingers):
    width = pair.finger_width * fingers
    return (f"X{name} {drain} {gate} {source} {bulk} {pair.device} "
            f"w={_um(width)} l={_um(pair.length)} ng={fingers}")


def _subckt(cell, ports, body, title):
    lines = [f"* {title}", f".subckt {cell} {' '.join(ports)}"]
    lines += body
    lines += [".ends", ""]
    return "\n".join(lines)


def spiral(design):
    # the kit's deck reads the bridged style's sizes right, so LVS compares them
    geometry = design.spiral
    sizes = (f"w={_um(geometry.width)} s={_um(geometry.spacing)} d={_um(geometry.inner_diameter)} "
             f"nr_r={geometry.turns}")
    # the substrate under the marker is the inductor's third terminal
    return _subckt("spiral", ["LA", "LB", "VSS"], [f"XL1 LA LB VSS inductor2 {sizes}"], "spiral inductor")


def pair(design, cell):
    params = getattr(design, cell)
    if params.type == "n":
        ports = ["OUTP", "OUTN", "TAIL", "VSS"]
        source, bulk = "TAIL", "VSS"
    else:
        ports = ["OUTP", "OUTN", "VDD"]
        source, bulk = "VDD", "VDD"
    body = [
        _mos("M1", "OUTP", "OUTN", source, bulk, params, params.fingers),
        _mos("M2", "OUTN", "OUTP", source, bulk, params, params.fingers),
    ]
    return _subckt(cell, ports, body, f"cross-coupled {params.type}MOS pair")


def ring(design, cell):
    port = "VSS" if cell == "ring_sub" else "VDD"
    return _subckt(cell, [port], [], "guard ring, a wire")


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


def varactor(design):
    params = design.varactor
    body = [
        _device("V1", "VTUNE", "OUTP", "VTUNE", "VSS", "sg13_lv_nmos",
                params.total_width, params.length, params.fingers),
        _device("V2", "VTUNE", "OUTN", "VTUNE", "VSS", "sg13_lv_nmos",
                params.total_width, params.length, params.fingers),
    ]
    return _subckt("varactor", ["OUTP", "OUTN", "VTUNE", "VSS"], body, "NMOS varactor pair")


def schematic(design, cell):
    if cell == "spiral":
        return spiral(design)
    if cell in ("pair_n", "pair_p"):
        return pair(design, cell)
    if cell in ("ring_sub", "ring_nwell"):
        return ring(design, cell)
    if cell == "cap_bank":
        return cap_bank(design)
    if cell == "varactor":
        return varactor(design)
    raise KeyError(f"no schematic for cell {cell}")
