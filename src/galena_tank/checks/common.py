"""Reading a cell for the layout checks, and their results."""
import dataclasses
import os

import klayout.db as kdb

from ..tech.gds import region


class CheckError(Exception):
    pass


class Source:
    """A named cell of a GDS file, read flat with its subcells."""

    def __init__(self, layout, name):
        self.layout = layout
        self.name = name
        self.cell = layout.cell(name)
        self.dbu = layout.dbu

    def region(self, layer):
        return region(self.layout, self.cell, layer).merged()

    def to_dbu(self, um):
        return round(um / self.dbu)

    def to_um(self, value):
        return value * self.dbu

    def point(self, point):
        return (point.x * self.dbu, point.y * self.dbu)

    def centre(self, box):
        return self.point(box.center())

    def box(self, box):
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; " \
               f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um"


def load(path, name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).strip()})") from None
    if not layout.has_cell(name):
        cells = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise CheckError(f"{path}: no cell {name} (cells: {cells})")
    return Source(layout, name)


@dataclasses.dataclass
class Violation:
    layer: str
    place: tuple
    text: str
    severity: float


@dataclasses.dataclass
class Result:
    cell: str
    check: str
    violations: list
    summary: str
    checked: bool = True

    def __post_init__(self):
        self.violations = sorted(self.violations, key=lambda violation: -violation.severity)

    @property
    def passed(self):
        return not self.violations

    def lines(self):
        prefix = f"{self.cell}: {self.check}:"
        if not self.checked:
            return [f"{prefix} {self.summary}, nothing to check"]
        if self.passed:
            return [f"{prefix} pass, {self.summary}"]
        return [f"{prefix} FAIL {violation.layer} at ({violation.place[0]:.3f}, {violation.place[1]:.3f}) um: "
                f"{violation.text}" for violation in self.violations]


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"
