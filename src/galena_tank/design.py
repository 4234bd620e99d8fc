"""Load and check the design YAML, the one design input."""
from dataclasses import dataclass, fields

import yaml

STACKS = ("single", "strapped")
SPIRAL_STYLES = ("one_piece", "bridged")
MOS_TYPES = ("n", "p")

# TopMetal2 lines wider than 5 um need 5 um of space over long parallel runs
TOPMETAL2_WIDE_LINE_UM = 5.0
TOPMETAL2_WIDE_SPACE_UM = 5.0

# kit layout rules MIM.a, MIM.f and Rppd.a
MIM_MIN_WIDTH_UM = 1.14
MIM_MIN_AREA_UM2 = 1.30
RPPD_MIN_WIDTH_UM = 0.5

BANK_BITS = 4

# bank bit inverters, fixed sizes in um
INVERTER_N_WIDTH_UM = 1.0
INVERTER_P_WIDTH_UM = 2.0
INVERTER_LENGTH_UM = 0.13

# tail mirror: EN inverter and mirror-gate pulldown, fixed sizes in um
PULLDOWN_WIDTH_UM = 1.0
PULLDOWN_LENGTH_UM = 0.13
SWITCH_LENGTH_UM = 0.13

# the tail's output resistance and matching must not rest on the shortest channel
MIRROR_MIN_LENGTH_UM = 0.5
MIRROR_UNITS = ("T", "R")


class DesignError(ValueError):
    """The design YAML cannot be built."""


@dataclass(frozen=True)
class Spiral:
    stack: str
    style: str
    width: float
    spacing: float
    inner_diameter: float
    turns: int


@dataclass(frozen=True)
class Pair:
    type: str
    finger_width: float
    fingers: int
    length: float
    dummies: int

    @property
    def device(self):
        return "sg13_lv_nmos" if self.type == "n" else "sg13_lv_pmos"

    @property
    def total_width(self):
        return self.finger_width * self.fingers


@dataclass(frozen=True)
class GuardRing:
    width: float
    contact_pitch: float


@dataclass(frozen=True)
class CapBank:
    bits: int
    unit_width: float
    unit_length: float
    switch_finger_width: float
    switch_fingers: int
    switch_length: float
    bias_width: float
    bias_length: float
    fixed_width: float
    fixed_length: float

    @property
    def switch_width(self):
        return self.switch_finger_width * self.switch_fingers


@dataclass(frozen=True)
class Varactor:
    finger_width: float
    fingers: int
    length: float

    @property
    def total_width(self):
        return self.finger_width * self.fingers

    @property
    def gate_area(self):
        return self.total_width * self.length


@dataclass(frozen=True)
class TailMirror:
    unit_finger_width: float
    unit_fingers: int
    length: float
    ratio: float
    pattern: str
    dummies: int
    resistor_width: float
    resistor_length: float
    switch_finger_width: float
    switch_fingers: int

    def units(self, kind):
        return self.pattern.count(kind)

    def width(self, kind):
        return self.unit_finger_width * self.unit_fingers * self.units(kind)

    def fingers(self, kind):
        return self.unit_fingers * self.units(kind)

    @property
    def switch_width(self):
        return self.switch_finger_width * self.switch_fingers


@dataclass(frozen=True)
class Design:
    spiral: Spiral
    pair_n: Pair
    pair_p: Pair
    guard_ring: GuardRing
    cap_bank: CapBank
    varactor: Varactor
    tail_mirror: TailMirror


def _section(data, name, kind, positive=(), whole=(), non_negative=()):
    if name not in data:
        raise DesignError(f"missing key: {name}")
    section = data[name]
    if not isinstance(section, dict):
        raise DesignError(f"{name}: expected a mapping of parameters")
    wanted = [field.name for field in fields(kind)]
    for key in wanted:
        if key not in section:
            raise DesignError(f"missing key: {name}.{key}")
    unknown = sorted(set(section) - set(wanted))
    if unknown:
        raise DesignError(f"unknown key: {name}.{unknown[0]}")
    values = {}
    for key in wanted:
        value = section[key]
        if key in positive or key in whole or key in non_negative:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignError(f"{name}.{key}: expected a number, got {value!r}")
            if key in whole and value != int(value):
                raise DesignError(f"{name}.{key}: expected a whole number, got {value}")
            if key in non_negative:
                if value < 0:
                    raise DesignError(f"{name}.{key}: must not be negative, got {value}")
            elif value <= 0:
                raise DesignError(f"{name}.{key}: must be positive, got {value}")
            value = int(value) if key in whole else float(value)
        values[key] = value
    return kind(**values)


def parse(data):
    if not isinstance(data, dict):
        raise DesignError("design file is not a YAML mapping")

    spiral = _section(data, "spiral", Spiral, positive=("width", "spacing", "inner_diameter"), whole=("turns",))
    if spiral.stack not in STACKS:
        raise DesignError(f"spiral.stack: unknown stack {spiral.stack!r}, expected one of {', '.join(STACKS)}")
    if spiral.style not in SPIRAL_STYLES:
        raise DesignError(f"spiral.style: unknown style {spiral.style!r}, expected one of {', '.join(SPIRAL_STYLES)}")
    if spiral.width > TOPMETAL2_WIDE_LINE_UM and spiral.spacing < TOPMETAL2_WIDE_SPACE_UM:
        raise DesignError(
            f"spiral.spacing: {spiral.spacing} um is under the TopMetal2 wide-line space of "
            f"{TOPMETAL2_WIDE_SPACE_UM} um for a {spiral.width} um line"
        )

    pairs = {}
    for name in ("pair_n", "pair_p"):
        pair = _section(data, name, Pair, positive=("finger_width", "length", "fingers"),
                        whole=("fingers", "dummies"), non_negative=("dummies",))
        if pair.type not in MOS_TYPES:
            raise DesignError(f"{name}.type: unknown type {pair.type!r}, expected n or p")
        pairs[name] = pair
    if pairs["pair_n"].type != "n" or pairs["pair_p"].type != "p":
        raise DesignError("pair_n must be of type n and pair_p of type p")

    ring = _section(data, "guard_ring", GuardRing, positive=("width", "contact_pitch"))
    bank = _cap_bank(data)
    varactor = _varactor(data)
    mirror = _tail_mirror(data)
    return Design(spiral=spiral, guard_ring=ring, cap_bank=bank, varactor=varactor, tail_mirror=mirror, **pairs)


def _mim(name, width, length):
    for key, value in ((f"{name}_width", width), (f"{name}_length", length)):
        if value < MIM_MIN_WIDTH_UM:
            raise DesignError(
                f"cap_bank.{key}: {value} um is under the kit's minimum MIM width of {MIM_MIN_WIDTH_UM} um (MIM.a)")
    if width * length < MIM_MIN_AREA_UM2:
        raise DesignError(
            f"cap_bank.{name}: {width * length:.3g} um2 is under the kit's minimum MIM area of "
            f"{MIM_MIN_AREA_UM2} um2 (MIM.f)")


def _cap_bank(data):
    bank = _section(data, "cap_bank", CapBank,
                    positive=("unit_width", "unit_length", "switch_finger_width", "switch_length",
                              "bias_width", "bias_length", "fixed_width", "fixed_length"),
                    whole=("bits", "switch_fingers"))
    if bank.bits != BANK_BITS:
        raise DesignError(f"cap_bank.bits: the bank has exactly {BANK_BITS} bits (B0 to B3), got {bank.bits}")
    _mim("unit", bank.unit_width, bank.unit_length)
    _mim("fixed", bank.fixed_width, bank.fixed_length)
    if bank.bias_width < RPPD_MIN_WIDTH_UM:
        raise DesignError(
            f"cap_bank.bias_width: {bank.bias_width} um is under the kit's minimum rppd width of "
            f"{RPPD_MIN_WIDTH_UM} um (Rppd.a)")
    return bank


def _varactor(data):
    # zero sizes named before the generic check
    section = data.get("varactor")
    if isinstance(section, dict):
        for key in ("finger_width", "fingers", "length"):
            if section.get(key) == 0 and not isinstance(section.get(key), bool):
                raise DesignError(f"varactor.{key}: is 0, so the varactor has no gate area")
    return _section(data, "varactor", Varactor, positive=("finger_width", "fingers", "length"), whole=("fingers",))


def centroid_offset(pattern, first="T", second="R"):
    """Centroid of one unit kind minus that of the other, in unit places."""
    places = {kind: [index for index, item in enumerate(pattern) if item == kind] for kind in (first, second)}
    return sum(places[first]) / len(places[first]) - sum(places[second]) / len(places[second])


def _tail_mirror(data):
    section = data.get("tail_mirror")
    if isinstance(section, dict):
        for key in ("unit_fingers", "switch_fingers"):
            if section.get(key) == 0 and not isinstance(section.get(key), bool):
                raise DesignError(f"tail_mirror.{key}: is 0, so the device has no channel")
        if "dummies" in section and isinstance(section["dummies"], (int, float)) and section["dummies"] < 1:
            raise DesignError(f"tail_mirror.dummies: {section['dummies']} a side, the array needs at least one "
                              f"dummy at each end")
    mirror = _section(data, "tail_mirror", TailMirror,
                      positive=("unit_finger_width", "length", "ratio", "resistor_width", "resistor_length",
                                "switch_finger_width", "unit_fingers", "switch_fingers", "dummies"),
                      whole=("unit_fingers", "switch_fingers", "dummies"))
    if mirror.unit_fingers % 2:
        raise DesignError(f"tail_mirror.unit_fingers: {mirror.unit_fingers} is odd, but each unit must begin and "
                          f"end on a source so that neighbouring units share it")
    if mirror.length < MIRROR_MIN_LENGTH_UM:
        raise DesignError(f"tail_mirror.length: {mirror.length} um is under {MIRROR_MIN_LENGTH_UM} um")

    pattern = mirror.pattern
    if not isinstance(pattern, str) or not pattern or set(pattern) - set(MIRROR_UNITS):
        raise DesignError(f"tail_mirror.pattern: expected a string of T (tail) and R (reference) units, "
                          f"got {pattern!r}")
    tail, reference = mirror.units("T"), mirror.units("R")
    if not tail or not reference:
        raise DesignError(f"tail_mirror.pattern: {pattern!r} needs at least one T and one R unit")
    wanted = mirror.ratio * reference
    if abs(wanted - round(wanted)) > 1e-9:
        raise DesignError(f"tail_mirror.ratio: {mirror.ratio} times {reference} reference units is "
                          f"{wanted:g}, no whole number of tail units")
    if round(wanted) != tail:
        raise DesignError(f"tail_mirror.ratio: {mirror.ratio} times {reference} reference units is "
                          f"{round(wanted)} tail units, but the pattern holds {tail}")
    offset = centroid_offset(pattern)
    if abs(offset) > 1e-9:
        raise DesignError(f"tail_mirror.pattern: the centroids of T and R are {offset:+.3g} units apart, "
                          f"so the pattern is not common-centroid")
    if mirror.resistor_width < RPPD_MIN_WIDTH_UM:
        raise DesignError(
            f"tail_mirror.resistor_width: {mirror.resistor_width} um is under the kit's minimum rppd width of "
            f"{RPPD_MIN_WIDTH_UM} um (Rppd.a)")
    return mirror


def load(path):
    try:
        with open(path) as handle:
            data = yaml.safe_load(handle)
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise DesignError(f"{path} is not YAML: {error}") from None
    return parse(data)
