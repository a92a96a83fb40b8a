"""Write our cells as GDS (klayout.db is only the byte writer)."""
import os

from .region import to_layout


def write_gds(cell, path):
    layout, _ = to_layout(cell)
    tmp = path + ".part.gds"
    layout.write(tmp)
    os.replace(tmp, path)
