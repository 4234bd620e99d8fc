"""Schematic netlists of every cell, written from the design YAML apart from the layout generators."""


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


def schematic(design, cell):
    if cell == "spiral":
        return spiral(design)
    if cell in ("pair_n", "pair_p"):
        return pair(design, cell)
    if cell in ("ring_sub", "ring_nwell"):
        return ring(design, cell)
    raise KeyError(f"no schematic for cell {cell}")
