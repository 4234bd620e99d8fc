import math
from dataclasses import dataclass

EPSILON_0 = 8.8541878128e-12
MU_0 = 4e-7 * math.pi
T_NOMINAL = 27.0

PROCESS_SPEC = "SG13G2 Process Specification Rev. 1.2"
ITF = "SG13G2 interconnect technology file, typical corner"


class StackError(KeyError):
    """A stack number the model needs is not in the table."""

    def __str__(self):
        return self.args[0]


@dataclass(frozen=True)
class Number:
    value: float
    unit: str
    source: str


@dataclass(frozen=True)
class Metal:
    name: str
    thickness: Number
    sheet_resistance: Number
    temperature_coefficient: Number
    bottom_height: Number

    @property
    def thickness_um(self):
        return self.thickness.value

    @property
    def bottom_um(self):
        return self.bottom_height.value

    @property
    def top_um(self):
        return self.bottom_um + self.thickness_um

    def sheet_ohm(self, temperature=T_NOMINAL):
        rise = 1 + self.temperature_coefficient.value * (temperature - T_NOMINAL)
        return self.sheet_resistance.value * rise

    def resistivity(self, temperature=T_NOMINAL):
        """Bulk resistivity in ohm m, from sheet resistance and thickness."""
        return self.sheet_ohm(temperature) * self.thickness_um * 1e-6


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    resistance: Number
    cut_size: Number


def _spec(section, name):
    return f"{PROCESS_SPEC}, Section {section} ({name})"


def _height(names):
    return "sum of " + ", ".join(names) + f" in {PROCESS_SPEC}, Section 2.16, plus TSTI"


# Heights are above the silicon surface under field oxide, so TSTI (400 nm)
# is added to the Activ-referenced stack of Section 2.16. The interconnect
# technology file gives the same heights to within 10 nm.
_BELOW_M4 = ["TILD0", "TMET1", "TILD1", "TMET2", "TILD2", "TMET3", "TILD3"]
_HEIGHT = {
    "Metal4": 0.40 + 0.64 + 0.42 + 0.54 + 0.49 + 0.54 + 0.49 + 0.54,
}
_HEIGHT["Metal5"] = _HEIGHT["Metal4"] + 0.49 + 0.54
_HEIGHT["TopMetal1"] = _HEIGHT["Metal5"] + 0.49 + 0.85
_HEIGHT["TopMetal2"] = _HEIGHT["TopMetal1"] + 2.0 + 2.8

METALS = {
    "TopMetal2": Metal(
        "TopMetal2",
        Number(3.0, "um", _spec("2.16", "TTM2")),
        Number(0.011, "ohm/sq", _spec("2.13", "RSTM2")),
        Number(3800e-6, "1/K", _spec("2.13", "TC1RSTM2")),
        Number(_HEIGHT["TopMetal2"], "um", _height(_BELOW_M4 + ["TMET4", "TILD4", "TMET5", "TILDTM1", "TTM1", "TILTM2"])),
    ),
    "TopMetal1": Metal(
        "TopMetal1",
        Number(2.0, "um", _spec("2.16", "TTM1")),
        Number(0.018, "ohm/sq", _spec("2.13", "RSTM1")),
        Number(3700e-6, "1/K", _spec("2.13", "TC1RSTM1")),
        Number(_HEIGHT["TopMetal1"], "um", _height(_BELOW_M4 + ["TMET4", "TILD4", "TMET5", "TILDTM1"])),
    ),
    "Metal5": Metal(
        "Metal5",
        Number(0.49, "um", _spec("2.16", "TMET5")),
        Number(0.088, "ohm/sq", _spec("2.13", "RSMET5")),
        Number(3500e-6, "1/K", _spec("2.13", "TC1RSMET5")),
        Number(_HEIGHT["Metal5"], "um", _height(_BELOW_M4 + ["TMET4", "TILD4"])),
    ),
    "Metal4": Metal(
        "Metal4",
        Number(0.49, "um", _spec("2.16", "TMET4")),
        Number(0.088, "ohm/sq", _spec("2.13", "RSMET4")),
        Number(3500e-6, "1/K", _spec("2.13", "TC1RSMET4")),
        Number(_HEIGHT["Metal4"], "um", _height(_BELOW_M4)),
    ),
}

VIAS = {
    "TopVia2": Via("TopVia2", "TopMetal1", "TopMetal2",
                   Number(1.1, "ohm/via", _spec("2.14", "RTV2")),
                   Number(0.9, "um", f"{ITF}, VIA TopVia2 AREA=0.81")),
    "TopVia1": Via("TopVia1", "Metal5", "TopMetal1",
                   Number(2.2, "ohm/via", _spec("2.14", "RTV1")),
                   Number(0.42, "um", f"{ITF}, VIA TopVia1 AREA=0.1764")),
    "Via4": Via("Via4", "Metal4", "Metal5",
                Number(9.0, "ohm/via", _spec("2.14", "RVIA4")),
                Number(0.19, "um", f"{ITF}, VIA Via4 AREA=0.0361")),
}

OXIDE_PERMITTIVITY = Number(4.1, "", f"{PROCESS_SPEC}, Section 1.1, Fig. 1.1.2 (ILD0, homogeneous)")
FIELD_OXIDE = Number(0.40, "um", _spec("2.16", "TSTI"))
FIELD_OXIDE_PERMITTIVITY = Number(3.95, "", f"{PROCESS_SPEC}, Section 1.1, Fig. 1.1.2 (field oxide)")
SILICON_PERMITTIVITY = Number(11.9, "", f"{PROCESS_SPEC}, Section 1.1, Fig. 1.1.2 (Si bulk)")
SUBSTRATE_RESISTIVITY = Number(50.0, "ohm cm", _spec("2.13", "RSBLK"))


def metal(name):
    try:
        return METALS[name]
    except KeyError:
        raise StackError(f"stack table has no numbers for metal {name!r}") from None


def via(name):
    try:
        return VIAS[name]
    except KeyError:
        raise StackError(f"stack table has no resistance for via {name!r}") from None


def via_between(lower, upper):
    for item in VIAS.values():
        if item.lower == lower and item.upper == upper:
            return item
    raise StackError(f"stack table has no via between {lower} and {upper}")


def oxide_to_substrate(height_um):
    """Capacitance per area (F/m2) from a plate at height_um down to the silicon."""
    field = FIELD_OXIDE.value
    if height_um <= field:
        raise StackError(f"height {height_um} um lies inside the field oxide")
    series = (height_um - field) / OXIDE_PERMITTIVITY.value + field / FIELD_OXIDE_PERMITTIVITY.value
    return EPSILON_0 / (series * 1e-6)


def oxide_between(lower, upper):
    """Capacitance per area (F/m2) between the top of one metal and the bottom of another."""
    gap = metal(upper).bottom_um - metal(lower).top_um
    if gap <= 0:
        raise StackError(f"{upper} does not lie above {lower}")
    return EPSILON_0 * OXIDE_PERMITTIVITY.value / (gap * 1e-6)


def substrate_resistivity():
    """Bulk resistivity in ohm m."""
    return SUBSTRATE_RESISTIVITY.value * 1e-2


def table():
    """Every stack number with its source, for the docs."""
    rows = []
    for item in METALS.values():
        for label in ("thickness", "sheet_resistance", "temperature_coefficient", "bottom_height"):
            number = getattr(item, label)
            rows.append((f"{item.name} {label.replace('_', ' ')}", number.value, number.unit, number.source))
    for item in VIAS.values():
        rows.append((f"{item.name} resistance", item.resistance.value, item.resistance.unit, item.resistance.source))
        rows.append((f"{item.name} cut size", item.cut_size.value, item.cut_size.unit, item.cut_size.source))
    for label, number in (("oxide permittivity", OXIDE_PERMITTIVITY), ("field oxide", FIELD_OXIDE),
                          ("field oxide permittivity", FIELD_OXIDE_PERMITTIVITY),
                          ("silicon permittivity", SILICON_PERMITTIVITY),
                          ("substrate resistivity", SUBSTRATE_RESISTIVITY)):
        rows.append((label, number.value, number.unit, number.source))
    return rows
