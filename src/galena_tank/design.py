"""Load and check the design YAML, the one design input."""
import math
from dataclasses import MISSING, dataclass, fields

import yaml

from .inductor import partial, reach
from .tech.rules import MIN_FINGER_WIDTH, MIN_LENGTH, rule

STACKS = ("single", "strapped")
SPIRAL_STYLES = ("one_piece", "bridged")
MOS_TYPES = ("n", "p")

# a pair's gates: each tied to the other device's drain, or each on an input of its own
PAIR_WIRINGS = ("cross", "differential")

# spiral drawing grid and the TopMetal2 rules TM2.a and TM2.b
SPIRAL_GRID_NM = 5
TOPMETAL2_MIN_WIDTH_UM = rule("TM2.a") / 1000
TOPMETAL2_MIN_SPACE_UM = rule("TM2.b") / 1000

# TopMetal2 lines wider than 5 um need 5 um of space over long parallel runs
TOPMETAL2_WIDE_LINE_UM = 5.0
TOPMETAL2_WIDE_SPACE_UM = 5.0

# kit layout rules MIM.a, MIM.f and Rppd.a
MIM_MIN_WIDTH_UM = 1.14
MIM_MIN_AREA_UM2 = 1.30
RPPD_MIN_WIDTH_UM = 0.5

# sg13_lv gate length and the least finger width that holds one contact
MOS_MIN_LENGTH_UM = max(MIN_LENGTH.values()) / 1000
MOS_MIN_FINGER_WIDTH_UM = max(MIN_FINGER_WIDTH, rule("Cnt.a") + 2 * rule("Cnt.c")) / 1000

# The pairs and the mirror array run three Metal2 bands over each finger. Under this width the
# middle band gets no room for its Via1 and the row cannot be drawn.
BANDED_MIN_FINGER_WIDTH_UM = 1.74

# A differential pair's gates take two Metal2 bands of their own beyond the three, and the outer
# drain bands stop short of them, so its fingers must be wider: under this width a band gets no room
# for its Via1 (the generator draws every width on the grid from here to 12 um, of either type).
DIFFERENTIAL_MIN_FINGER_WIDTH_UM = 2.1

# guard rings, whose one width must also suit the ntap rings (NBL.a)
RING_MIN_WIDTH_UM = rule("NBL.a") / 1000
RING_MIN_CONTACT_PITCH_UM = (rule("Cnt.a") + rule("Cnt.b1")) / 1000

# every generator but the spiral's snaps its sizes up to this grid (tech.templates.GRID)
LAYOUT_GRID_NM = 10

# an rppd is drawn as bars of at most 11 um in series, each at least the SalBlock length of Rppd.e
RPPD_BAR_MAX_NM = 11000
RPPD_BAR_MIN_UM = 0.5

BANK_ROWS = (1, 2)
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
MIRROR_SLICES = ("0", "1", "2", "3")

# sizes of the reference branch, which a mirror without its reference leaves out
REFERENCE_KEYS = ("resistor_width", "resistor_length", "switch_finger_width", "switch_fingers")

# a ring stage's switched load: slice j is 1/2^j of the longest
LOAD_SLICES = 4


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
    # optional in the file, and cross where it is absent
    wiring: str = "cross"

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
    rows: int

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
    reference: bool = True

    def units(self, kind):
        return self.pattern.count(kind)

    @property
    def slices(self):
        """Bits whose slice units the pattern holds, in order."""
        return [int(digit) for digit in MIRROR_SLICES if digit in self.pattern]

    def width(self, kind):
        return self.unit_finger_width * self.unit_fingers * self.units(kind)

    def fingers(self, kind):
        return self.unit_fingers * self.units(kind)

    @property
    def switch_width(self):
        return self.switch_finger_width * self.switch_fingers


@dataclass(frozen=True)
class Load:
    resistor_width: float
    fixed_length: float
    slice_length: float
    switch_finger_width: float
    switch_length: float

    def slice(self, bit):
        """Length in um of the rppd switched by bit."""
        return self.slice_length / 2 ** bit


@dataclass(frozen=True)
class Bias:
    resistor_width: float
    resistor_length: float
    switch_finger_width: float
    switch_fingers: int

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
    # ring oscillator sections, which an lcvco design leaves out
    load: Load = None
    bias: Bias = None


SECTIONS = tuple(field.name for field in fields(Design))

# a design file names its block, and lcvco's files may leave it out
BLOCKS = ("lcvco", "ringvco")

# a differential ring with its last stage crossed needs the phase of three stages or more
RING_MIN_STAGES = 3


@dataclass(frozen=True)
class Ring:
    stages: int


@dataclass(frozen=True)
class RingDesign:
    ring: Ring
    pair_n: Pair
    pair_p: Pair
    guard_ring: GuardRing
    varactor: Varactor
    tail_mirror: TailMirror
    load: Load
    bias: Bias


RING_SECTIONS = tuple(field.name for field in fields(RingDesign))

# sizes that the layout snaps to its grid, and rppd lengths that it splits into bars first
GRID_SIZES = {
    "pair_n": ("finger_width", "length"),
    "pair_p": ("finger_width", "length"),
    "guard_ring": ("width", "contact_pitch"),
    "cap_bank": ("unit_width", "unit_length", "switch_finger_width", "switch_length", "bias_width", "fixed_width",
                 "fixed_length"),
    "varactor": ("finger_width", "length"),
    "tail_mirror": ("unit_finger_width", "length", "resistor_width", "switch_finger_width"),
    "load": ("resistor_width", "switch_finger_width", "switch_length"),
    "bias": ("resistor_width", "switch_finger_width"),
}
RPPD_LENGTHS = {
    "cap_bank": ("bias_length",),
    "tail_mirror": ("resistor_length",),
    "load": ("fixed_length", "slice_length"),
    "bias": ("resistor_length",),
}


def _section(data, name, kind, positive=(), whole=(), non_negative=(), unused=()):
    """One section as kind. A key with a default may be left out, and a key in unused is left as None."""
    if name not in data:
        raise DesignError(f"missing key: {name}")
    section = data[name]
    if not isinstance(section, dict):
        raise DesignError(f"{name}: expected a mapping of parameters")
    known = [field.name for field in fields(kind)]
    defaults = {field.name: field.default for field in fields(kind) if field.default is not MISSING}
    wanted = [key for key in known if key not in unused]
    for key in wanted:
        if key not in section and key not in defaults:
            raise DesignError(f"missing key: {name}.{key}")
    unknown = sorted(set(section) - set(known), key=str)
    if unknown:
        raise DesignError(f"unknown key: {name}.{unknown[0]}")
    values = {key: None for key in unused}
    for key in wanted:
        if key not in section:
            values[key] = defaults[key]
            continue
        value = section[key]
        if key in positive or key in whole or key in non_negative:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignError(f"{name}.{key}: expected a number, got {value!r}")
            if not math.isfinite(value):
                raise DesignError(f"{name}.{key}: expected a finite number, got {value}")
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


def _at_least(field, value, least, reason):
    # a hair of slack, so that a limit typed in the file equals the limit
    if value < least - 1e-9:
        raise DesignError(f"{field}: {value:.10g} um is under {least:.10g} um, {reason}")


def _finger(field, width, banded=False):
    if banded:
        _at_least(field, width, BANDED_MIN_FINGER_WIDTH_UM, "the least width under three Metal2 bands")
    else:
        _at_least(field, width, MOS_MIN_FINGER_WIDTH_UM, "the least width that holds a contact (Cnt.a, Cnt.c)")


def _gate(field, length):
    _at_least(field, length, MOS_MIN_LENGTH_UM, "the sg13_lv minimum (Gat.a)")


def rppd_bars(length):
    """Bar count of an rppd of length um, even so that both ends of the resistor sit on one side."""
    return 2 * math.ceil(length / (2 * RPPD_BAR_MAX_NM / 1000))


def _on_grid(value, step):
    """Whether value um is a whole number of step nm."""
    steps = value * 1000 / step
    return abs(steps - round(steps)) < 1e-6


def _size_grid(field, value):
    if not _on_grid(value, LAYOUT_GRID_NM):
        raise DesignError(f"{field}: {value:.10g} um is off the {LAYOUT_GRID_NM} nm layout grid")


def _rppd_grid(field, length):
    count = rppd_bars(length)
    if not _on_grid(length, LAYOUT_GRID_NM * count):
        raise DesignError(
            f"{field}: {length:.10g} um is drawn as {count} bars of {length / count:.6g} um, so each "
            f"of the {count} bars would be rounded to the {LAYOUT_GRID_NM} nm layout grid (with {count} "
            f"bars the length must be a multiple of {LAYOUT_GRID_NM * count / 1000:g} um)")


def _section_grid(name, section):
    for key in GRID_SIZES.get(name, ()):
        _size_grid(f"{name}.{key}", getattr(section, key))
    for key in RPPD_LENGTHS.get(name, ()):
        _rppd_grid(f"{name}.{key}", getattr(section, key))


def _layout_grid(design):
    # The layout rounds each size up to the grid but the netlist keeps the file's value, so LVS would
    # compare two different circuits. An rppd length is split into bars before each bar is snapped.
    for name, keys in GRID_SIZES.items():
        section = getattr(design, name, None)
        if section is None:
            continue
        for key in keys:
            value = getattr(section, key)
            if value is not None:
                _size_grid(f"{name}.{key}", value)
    for name, keys in RPPD_LENGTHS.items():
        section = getattr(design, name, None)
        if section is None:
            continue
        for key in keys:
            length = getattr(section, key)
            if length is not None:
                _rppd_grid(f"{name}.{key}", length)


def parse(data):
    if data is None:
        raise DesignError("the file holds no sections")
    if not isinstance(data, dict):
        kind = {list: "list", str: "string"}.get(type(data), type(data).__name__)
        raise DesignError(f"the file holds a {kind}, not a YAML mapping of sections")
    if "block" in data:
        block = data["block"]
        if not isinstance(block, str) or block not in BLOCKS:
            raise DesignError(f"block: unknown block {block!r}, expected one of {', '.join(BLOCKS)}")
        data = {key: value for key, value in data.items() if key != "block"}
        if block == "ringvco":
            return _parse_ring(data)
    unknown = sorted(set(data) - set(SECTIONS), key=str)
    if unknown:
        raise DesignError(f"{unknown[0]}: unknown section, expected one of {', '.join(SECTIONS)}")

    spiral = _spiral(data)
    pairs = {name: _pair(data, name) for name in ("pair_n", "pair_p")}
    ring = _guard_ring(data)
    bank = _cap_bank(data)
    varactor = _varactor(data)
    mirror = _tail_mirror(data)
    optional = {name: loader(data) for name, loader in (("load", _load), ("bias", _bias)) if name in data}
    design = Design(spiral=spiral, guard_ring=ring, cap_bank=bank, varactor=varactor, tail_mirror=mirror, **pairs,
                    **optional)
    _layout_grid(design)
    return design


def _parse_ring(data):
    unknown = sorted(set(data) - set(RING_SECTIONS), key=str)
    if unknown:
        raise DesignError(f"{unknown[0]}: unknown section of a ringvco design, expected one of "
                          f"{', '.join(RING_SECTIONS)}")
    ring = _section(data, "ring", Ring, whole=("stages",))
    if ring.stages < RING_MIN_STAGES:
        raise DesignError(f"ring.stages: {ring.stages} stages, a differential ring needs at least {RING_MIN_STAGES}")
    pairs = {name: _pair(data, name) for name in ("pair_n", "pair_p")}
    if pairs["pair_n"].wiring != "differential":
        raise DesignError("pair_n.wiring: a ring stage drives its pair_n from the stage before, so it must be "
                          "differential")
    if pairs["pair_p"].wiring != "cross":
        raise DesignError("pair_p.wiring: a ring stage's pair_p sits across its outputs, so it must be cross")
    mirror = _tail_mirror(data)
    if mirror.reference or len(mirror.slices) != LOAD_SLICES:
        raise DesignError(f"tail_mirror: a ring stage's mirror is the array alone (reference: false) with all "
                          f"{LOAD_SLICES} slices, which the bias cell switches")
    design = RingDesign(ring=ring, guard_ring=_guard_ring(data), varactor=_varactor(data), tail_mirror=mirror,
                        load=_load(data), bias=_bias(data), **pairs)
    _layout_grid(design)
    return design


def _spiral(data):
    spiral = _section(data, "spiral", Spiral, positive=("width", "spacing", "inner_diameter"), whole=("turns",))
    if spiral.stack not in STACKS:
        raise DesignError(f"spiral.stack: unknown stack {spiral.stack!r}, expected one of {', '.join(STACKS)}")
    if spiral.style not in SPIRAL_STYLES:
        raise DesignError(f"spiral.style: unknown style {spiral.style!r}, expected one of {', '.join(SPIRAL_STYLES)}")
    for key in ("width", "spacing", "inner_diameter"):
        value = getattr(spiral, key) * 1000
        if abs(value - round(value)) > 1e-6 or round(value) % SPIRAL_GRID_NM:
            raise DesignError(f"spiral.{key}: {getattr(spiral, key):.10g} um is off the {SPIRAL_GRID_NM} nm grid")
    _at_least("spiral.width", spiral.width, TOPMETAL2_MIN_WIDTH_UM, "the TopMetal2 minimum width (TM2.a)")
    _at_least("spiral.spacing", spiral.spacing, TOPMETAL2_MIN_SPACE_UM, "the TopMetal2 minimum space (TM2.b)")
    if spiral.width > TOPMETAL2_WIDE_LINE_UM and spiral.spacing < TOPMETAL2_WIDE_SPACE_UM:
        raise DesignError(
            f"spiral.spacing: {spiral.spacing} um is under the TopMetal2 wide-line space of "
            f"{TOPMETAL2_WIDE_SPACE_UM} um for a {spiral.width} um line"
        )
    # the jogs and the inner end sit inside the innermost turn
    least = 2 * (spiral.width + spiral.spacing)
    if spiral.inner_diameter < least - 1e-9:
        raise DesignError(f"spiral.inner_diameter: {spiral.inner_diameter:.10g} um leaves no room for the jogs "
                          f"and the inner end, it must be at least 2 (width + spacing) = {least:.10g} um")
    for cell in reach.CELLS:
        filaments = reach.axis_filaments(spiral, cell)
        if filaments > partial.MAX_AXIS_FILAMENTS:
            raise DesignError(f"spiral.turns: {spiral.turns} turns of a {spiral.width:g} um line need up to "
                              f"{filaments} filaments along one axis in the model of {cell}, more than its "
                              f"{partial.MAX_AXIS_FILAMENTS}, so fewer turns or a narrower line must be drawn")
    return spiral


def _pair(data, name):
    pair = _section(data, name, Pair, positive=("finger_width", "length", "fingers"),
                    whole=("fingers", "dummies"), non_negative=("dummies",))
    if pair.type not in MOS_TYPES:
        raise DesignError(f"{name}.type: unknown type {pair.type!r}, expected n or p")
    if pair.type != name[-1]:
        raise DesignError(f"{name}.type: {name} must be of type {name[-1]}, got {pair.type}")
    if not isinstance(pair.wiring, str) or pair.wiring not in PAIR_WIRINGS:
        raise DesignError(f"{name}.wiring: unknown wiring {pair.wiring!r}, expected cross or differential")
    if pair.fingers % 2:
        raise DesignError(f"{name}.fingers: {pair.fingers} is odd, but each unit of two fingers must share "
                          f"its drain")
    if pair.wiring == "differential":
        _at_least(f"{name}.finger_width", pair.finger_width, DIFFERENTIAL_MIN_FINGER_WIDTH_UM,
                  "the least width under three Metal2 bands beside the two gate bands of a differential pair")
    else:
        _finger(f"{name}.finger_width", pair.finger_width, banded=True)
    _gate(f"{name}.length", pair.length)
    return pair


def need_cross_coupled(design, user):
    """Refuse a design whose pairs are not both cross-coupled, for a block (user) that cross-couples them."""
    for name in ("pair_n", "pair_p"):
        wiring = getattr(design, name).wiring
        if wiring != "cross":
            raise DesignError(f"{name}.wiring: {user} cross-couples its pairs, so it needs wiring cross, "
                              f"got {wiring}")


def _guard_ring(data):
    ring = _section(data, "guard_ring", GuardRing, positive=("width", "contact_pitch"))
    _at_least("guard_ring.width", ring.width, RING_MIN_WIDTH_UM, "the least width of an ntap ring (NBL.a)")
    _at_least("guard_ring.contact_pitch", ring.contact_pitch, RING_MIN_CONTACT_PITCH_UM,
              "the least contact pitch (Cnt.a, Cnt.b1)")
    return ring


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
                    whole=("bits", "switch_fingers", "rows"))
    if bank.bits != BANK_BITS:
        raise DesignError(f"cap_bank.bits: the bank has exactly {BANK_BITS} bits (B0 to B3), got {bank.bits}")
    if bank.rows not in BANK_ROWS:
        raise DesignError(f"cap_bank.rows: the bank is drawn in one row or in two, one turned over under the "
                          f"other, got {bank.rows}")
    _mim("unit", bank.unit_width, bank.unit_length)
    _mim("fixed", bank.fixed_width, bank.fixed_length)
    if bank.bias_width < RPPD_MIN_WIDTH_UM:
        raise DesignError(
            f"cap_bank.bias_width: {bank.bias_width} um is under the kit's minimum rppd width of "
            f"{RPPD_MIN_WIDTH_UM} um (Rppd.a)")
    _finger("cap_bank.switch_finger_width", bank.switch_finger_width)
    _gate("cap_bank.switch_length", bank.switch_length)
    return bank


def _varactor(data):
    # zero sizes named before the generic check
    section = data.get("varactor")
    if isinstance(section, dict):
        for key in ("finger_width", "fingers", "length"):
            if section.get(key) == 0 and not isinstance(section.get(key), bool):
                raise DesignError(f"varactor.{key}: is 0, so the varactor has no gate area")
    varactor = _section(data, "varactor", Varactor, positive=("finger_width", "fingers", "length"),
                        whole=("fingers",))
    _finger("varactor.finger_width", varactor.finger_width)
    _gate("varactor.length", varactor.length)
    return varactor


def centroid_offset(pattern, first="T", second="R"):
    """Centroid of one unit kind minus that of the other, in unit places."""
    places = {kind: [index for index, item in enumerate(pattern) if item == kind] for kind in (first, second)}
    return sum(places[first]) / len(places[first]) - sum(places[second]) / len(places[second])


def _reference(section):
    """Whether the mirror has its reference branch, and the keys that it then has no use for."""
    if not isinstance(section, dict) or "reference" not in section:
        return True, ()
    reference = section["reference"]
    if not isinstance(reference, bool):
        raise DesignError(f"tail_mirror.reference: expected true or false, got {reference!r}")
    if reference:
        return True, ()
    for key in REFERENCE_KEYS:
        if key in section:
            raise DesignError(f"tail_mirror.{key}: belongs to the reference branch, which reference: false "
                              f"leaves out, so the key must be removed")
    return False, REFERENCE_KEYS


def _slice_counts(pattern):
    counts = {bit: pattern.count(digit) for bit, digit in enumerate(MIRROR_SLICES)}
    if not any(counts.values()):
        return
    for bit, count in counts.items():
        if count != 2 ** bit:
            raise DesignError(f"tail_mirror.pattern: slice {bit} has {count} units where it needs exactly "
                              f"{2 ** bit}, and a pattern holds either every slice or none")


def _slice_centroids(pattern):
    """Each slice about the centre of the whole array, the worst one named."""
    if not any(digit in pattern for digit in MIRROR_SLICES):
        return
    centre = (len(pattern) - 1) / 2
    offsets = {}
    for bit, digit in enumerate(MIRROR_SLICES):
        places = [index for index, item in enumerate(pattern) if item == digit]
        offsets[bit] = sum(places) / len(places) - centre
    worst = max(offsets, key=lambda bit: abs(offsets[bit]))
    if abs(offsets[worst]) > 0.5 + 1e-9:
        raise DesignError(f"tail_mirror.pattern: the centroid of slice {worst} is {offsets[worst]:+.3g} units "
                          f"from the centre of the array, more than half a unit")


def _tail_mirror(data):
    section = data.get("tail_mirror")
    reference, unused = _reference(section)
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
                      whole=("unit_fingers", "switch_fingers", "dummies"), unused=unused)
    if mirror.unit_fingers % 2:
        raise DesignError(f"tail_mirror.unit_fingers: {mirror.unit_fingers} is odd, but each unit must begin and "
                          f"end on a source so that neighbouring units share it")
    if mirror.length < MIRROR_MIN_LENGTH_UM:
        raise DesignError(f"tail_mirror.length: {mirror.length} um is under {MIRROR_MIN_LENGTH_UM} um")
    _finger("tail_mirror.unit_finger_width", mirror.unit_finger_width, banded=True)
    if reference:
        _finger("tail_mirror.switch_finger_width", mirror.switch_finger_width)

    pattern = mirror.pattern
    if not isinstance(pattern, str) or not pattern or set(pattern) - set(MIRROR_UNITS + MIRROR_SLICES):
        raise DesignError(f"tail_mirror.pattern: expected a string of T (tail), R (reference) and 0 to 3 (slice) "
                          f"units, got {pattern!r}")
    tail, reference_units = mirror.units("T"), mirror.units("R")
    if not tail or not reference_units:
        raise DesignError(f"tail_mirror.pattern: {pattern!r} needs at least one T and one R unit")
    wanted = mirror.ratio * reference_units
    if abs(wanted - round(wanted)) > 1e-9:
        raise DesignError(f"tail_mirror.ratio: {mirror.ratio} times {reference_units} reference units is "
                          f"{wanted:g}, no whole number of tail units")
    if round(wanted) != tail:
        raise DesignError(f"tail_mirror.ratio: {mirror.ratio} times {reference_units} reference units is "
                          f"{round(wanted)} tail units, but the pattern holds {tail}")
    _slice_counts(pattern)
    offset = centroid_offset(pattern)
    if abs(offset) > 1e-9:
        raise DesignError(f"tail_mirror.pattern: the centroids of T and R are {offset:+.3g} units apart, "
                          f"so the pattern is not common-centroid")
    _slice_centroids(pattern)
    if reference and mirror.resistor_width < RPPD_MIN_WIDTH_UM:
        raise DesignError(
            f"tail_mirror.resistor_width: {mirror.resistor_width} um is under the kit's minimum rppd width of "
            f"{RPPD_MIN_WIDTH_UM} um (Rppd.a)")
    return mirror


def _rppd_width(field, width):
    if width < RPPD_MIN_WIDTH_UM:
        raise DesignError(f"{field}: {width} um is under the kit's minimum rppd width of {RPPD_MIN_WIDTH_UM} um "
                          f"(Rppd.a)")


def _rppd_bar(field, length):
    count = rppd_bars(length)
    if length / count < RPPD_BAR_MIN_UM - 1e-9:
        raise DesignError(f"{field}: {length:.10g} um is drawn as {count} bars of {length / count:.6g} um, "
                          f"under the kit's least SalBlock length of {RPPD_BAR_MIN_UM:g} um (Rppd.e)")


def _slice_problem(length):
    """Why a slice of this length cannot be drawn exactly, or None."""
    count = rppd_bars(length)
    if length / count < RPPD_BAR_MIN_UM - 1e-9:
        return f"under the kit's least SalBlock length of {RPPD_BAR_MIN_UM:g} um (Rppd.e)"
    if not _on_grid(length, LAYOUT_GRID_NM * count):
        return f"so each bar would be rounded to the {LAYOUT_GRID_NM} nm layout grid"
    return None


def slices_drawn(slice_length):
    """Whether every slice of a load with this longest slice is drawn exactly."""
    return all(_slice_problem(slice_length / 2 ** bit) is None for bit in range(LOAD_SLICES))


def nearest_slice_lengths(slice_length, reach_um=10):
    """The drawable slice lengths nearest below and above slice_length, in um, None where there is none."""
    start = round(slice_length * 1000 / LAYOUT_GRID_NM)
    steps = round(reach_um * 1000 / LAYOUT_GRID_NM)
    lengths = [step * LAYOUT_GRID_NM / 1000 for step in range(max(start - steps, 1), start + steps)]
    below = [length for length in lengths if length < slice_length and slices_drawn(length)]
    above = [length for length in lengths if length > slice_length and slices_drawn(length)]
    return (below[-1] if below else None), (above[0] if above else None)


def _slices(load):
    for bit in range(LOAD_SLICES):
        length = load.slice(bit)
        problem = _slice_problem(length)
        if problem is None:
            continue
        count = rppd_bars(length)
        share = f"{load.slice_length:.10g} / {2 ** bit} = " if bit else ""
        near = [f"{value:g} um" for value in nearest_slice_lengths(load.slice_length) if value is not None]
        hint = ""
        if near:
            words = "values that draw every slice exactly are" if len(near) > 1 else \
                "value that draws every slice exactly is"
            hint = f". The nearest {words} {' and '.join(near)}"
        raise DesignError(
            f"load.slice_length: slice {bit} (B{bit}) is {share}{length:.10g} um, drawn as {count} bars of "
            f"{length / count:.6g} um, {problem}{hint}")


def _load(data):
    load = _section(data, "load", Load, positive=tuple(field.name for field in fields(Load)))
    _rppd_width("load.resistor_width", load.resistor_width)
    _finger("load.switch_finger_width", load.switch_finger_width)
    _gate("load.switch_length", load.switch_length)
    _rppd_bar("load.fixed_length", load.fixed_length)
    _slices(load)
    _section_grid("load", load)
    return load


def _bias(data):
    bias = _section(data, "bias", Bias, positive=tuple(field.name for field in fields(Bias)),
                    whole=("switch_fingers",))
    _rppd_width("bias.resistor_width", bias.resistor_width)
    _finger("bias.switch_finger_width", bias.switch_finger_width)
    _rppd_bar("bias.resistor_length", bias.resistor_length)
    _section_grid("bias", bias)
    return bias


class _Loader(yaml.SafeLoader):
    pass


def _unique_mapping(loader, node):
    # PyYAML keeps the last of two equal keys without a word, so a second spiral section would win
    lines = {}
    for key_node, _ in node.value:
        if key_node.tag == "tag:yaml.org,2002:merge":
            continue
        key = loader.construct_object(key_node, deep=True)
        try:
            first = lines.setdefault(key, key_node.start_mark.line + 1)
        except TypeError:
            continue
        if first != key_node.start_mark.line + 1:
            raise DesignError(f"{key}: given twice, on lines {first} and {key_node.start_mark.line + 1}")
    return loader.construct_mapping(node, deep=True)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _unique_mapping)


def _yaml_error(error):
    """A YAML error on one line, with its place in the file."""
    if isinstance(error, yaml.MarkedYAMLError):
        mark = error.problem_mark or error.context_mark
        problem = error.problem or error.context
        if mark is not None:
            return f"line {mark.line + 1}, column {mark.column + 1} is not YAML: {problem}"
    return f"is not YAML: {' '.join(str(error).split())}"


def load(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the file: {error.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise DesignError(f"{path}: is not UTF-8 text, byte {error.start} cannot be read") from None
    if not text.strip():
        raise DesignError(f"{path}: the file is empty")
    try:
        data = yaml.load(text, Loader=_Loader)
        return parse(data)
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: {_yaml_error(error)}") from None
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
