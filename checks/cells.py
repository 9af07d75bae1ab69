"""The built cells, in the order they are built: the one list the sign-off's
abutment arrays come from. The Makefile's CELLS must be the same list in
the same order (tests/test_array.py reads both).

Each cell's sign-off builds the 2 x 2 array of the cell with itself and the
pair array (klayout/array.py: A B / flipped B A) with every cell before it
here, A the earlier cell: so every pair of built cells is checked once, by
the sign-off of its later cell.
"""
CELLS = ["cml_latch", "cml_dff", "gilbert_gain"]
# The cells with timing arcs, characterised into the Liberty files (the
# Makefile's LIBERTY_CELLS, the same list). The Gilbert gain cell is a linear
# stage: no bench measures an IN->OUT delay yet, so it has no Liberty view
# (a row of the unmet list).
LIBERTY = ["cml_latch", "cml_dff"]


def arrays(cell):
    """The arrays `cell`'s sign-off builds, as (A, B) cell pairs: (cell,
    cell) first, then (earlier, cell) for every cell before it in CELLS. A
    cell not in CELLS comes after all of them."""
    before = CELLS[:CELLS.index(cell)] if cell in CELLS else list(CELLS)
    return [(cell, cell)] + [(a, cell) for a in before]
