"""Write our cells as GDS (klayout.db is only the byte writer)."""
import os

import klayout.db as db

from .region import to_layout


def write_gds(cell, path):
    layout, _ = to_layout(cell)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False     # byte-identical files from identical shapes
    tmp = f"{path}.{os.getpid()}.part.gds"
    layout.write(tmp, opt)
    os.replace(tmp, path)
