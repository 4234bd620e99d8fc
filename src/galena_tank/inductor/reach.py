"""Filament count of a spiral from the design file's fields, before anything is drawn."""
from . import partial, stack

TURN_METALS = {"single": ("TopMetal2",), "strapped": ("TopMetal2", "TopMetal1")}
UNDERPASS_METALS = {"single": ("TopMetal1",), "strapped": ("Metal5", "Metal4")}


CELLS = ("spiral", "spiral_strapped")


def bars(spiral, cell="spiral"):
    """Width in um and metals of each bar along x and along y, as the GDS reader finds them.

    Each width is at or above the drawn one, so the count is a bound. The tests hold it
    against drawn spirals of both stacks and both styles.
    """
    turns, width = spiral.turns, spiral.width
    pitch = spiral.width + spiral.spacing
    if cell == "spiral_strapped":
        return _strapped_cell_bars(spiral)
    turn = TURN_METALS[spiral.stack]
    under = UNDERPASS_METALS[spiral.stack]
    along_x = [(width, turn)] * (3 * turns) + [((turns + 1) * pitch, under)]
    along_y = [(width, turn)] * (3 * turns) + [(width, under)]
    if spiral.stack == "single" and spiral.style == "bridged":
        # each inner turn's left side is cut and bridged, and its start jogs in by a pitch
        along_y += [(width, turn)] * (turns - 1) + [(width, under)] * (turns - 1)
        along_x += [((k + 2) * pitch, turn) for k in range(1, turns) for _ in range(2)]
    return along_x, along_y


def _strapped_cell_bars(spiral):
    """The strapped cell, whose turns run on TopMetal2 alone over its TopMetal1 underpass."""
    turns, width = spiral.turns, spiral.width
    both = TURN_METALS["strapped"]
    along_x = [(width, both)] * (4 * turns - 1) + [(width, ("TopMetal2",))] * (turns - 1)
    along_y = [(width, both)] * (3 * turns + 1) + [(width, ("TopMetal2",)), (width, ("TopMetal1",))]
    if spiral.style == "bridged":
        along_y += [(width, both)] * (turns - 1) + [(width, ("TopMetal1",))] * (turns - 1)
    return along_x, along_y


def axis_filaments(spiral, cell="spiral"):
    """Most filaments along one axis that the model's split gives, at or above the drawn cell's."""
    most = 0
    for along in bars(spiral, cell):
        count = 0
        for width, names in along:
            across, through = partial.split(width, [stack.metal(name) for name in names])
            count += across * sum(through)
        most = max(most, count)
    return most
