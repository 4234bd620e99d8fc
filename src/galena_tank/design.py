"""Load and check the design YAML, the one design input."""
from dataclasses import dataclass, fields

import yaml

STACKS = ("single", "strapped")
SPIRAL_STYLES = ("one_piece", "bridged")
MOS_TYPES = ("n", "p")

# TopMetal2 lines wider than 5 um need 5 um of space over long parallel runs
TOPMETAL2_WIDE_LINE_UM = 5.0
TOPMETAL2_WIDE_SPACE_UM = 5.0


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
class Design:
    spiral: Spiral
    pair_n: Pair
    pair_p: Pair
    guard_ring: GuardRing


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
    return Design(spiral=spiral, guard_ring=ring, **pairs)


def load(path):
    try:
        with open(path) as handle:
            data = yaml.safe_load(handle)
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise DesignError(f"{path} is not YAML: {error}") from None
    return parse(data)
