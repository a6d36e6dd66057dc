import os

import klayout.db as db


class Undecided(Exception):
    """A cell that a check cannot judge."""


def read_layout(path, cell):
    """The layout of a GDS file and its cell of the given name."""
    if not os.path.isfile(path):
        raise Undecided(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Undecided(f"cannot read the GDS {path}: {str(error).splitlines()[0]}")
    top = layout.cell(cell)
    if top is None:
        raise Undecided(f"{path} has no cell {cell}")
    return layout, top
