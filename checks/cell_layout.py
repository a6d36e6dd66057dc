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


def layer_indices(layout, layers, needed, reason):
    """The layer index of each named layer. A layer in needed that the GDS
    lacks is refused with the reason, and any other missing layer is made
    empty, so that derivations from it still run."""
    indices = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            if name in needed:
                raise Undecided(f"the GDS has no {name} ({number}/{datatype}), which {reason}")
            index = layout.layer(number, datatype)
        indices[name] = index
    return indices
