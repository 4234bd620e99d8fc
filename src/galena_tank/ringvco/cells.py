"""Names of ringvco's cells."""
TOP = "ringvco"
# lcvco's generators give their cells the same names, so every ring cell below the top takes the prefix, and one
# library can hold both blocks
PREFIX = "ringvco_"

# the generators' names of the ring's cells that the build writes, in build order
GENERATED = ("ring_sub", "ring_nwell", "pair_n", "pair_p", "varactor", "tail_mirror", "load", "bias", "ring_stage",
             TOP)


def name(cell):
    """The ring's name for a cell that a generator calls cell, subcells included."""
    return cell if cell == TOP else PREFIX + cell


# the ring's cells as the build writes them
CELLS = tuple(name(cell) for cell in GENERATED)


def generated(cell):
    """The generator's name of one of the ring's cells, or None for a name that is not one of them."""
    return dict(zip(CELLS, GENERATED)).get(cell)
