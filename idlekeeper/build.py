"""Build cells and their views into an output folder.

Every request is validated before anything is written, and each file is
written to a temporary name and renamed, so bad input leaves nothing behind.
"""
import os

from . import stages
from .cells import catalog
from .geom.check import assert_clean
from .geom.gds import write_gds
from .geom.mag import write_mag
from .views import cdl, datasheet, lef, picture, verilog


def _write(path, text):
    tmp = f"{path}.{os.getpid()}.part"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def build_all_specs(specs):
    """Validate and build in memory: [(family, drive, fanin)] -> [Built]."""
    builts = [catalog.build(*spec) for spec in specs]
    for b in builts:
        assert_clean(b.layout)
    return builts


CELL_VIEWS = (".gds", ".mag", ".png", ".cdl", ".lef", ".v", ".md")


def write_cell(b, out, delays=None):
    """Write one cell's views; return their paths.  delays: specify_delays()
    (the per-cell .v is the library .v's module for the cell)."""
    d = os.path.join(out, "cells", b.layout.name)
    os.makedirs(d, exist_ok=True)
    base = os.path.join(d, b.layout.name)
    write_gds(b.layout, base + ".gds")
    write_mag(b.layout, base + ".mag")
    picture.render(base + ".gds", base + ".png", 500, 600)
    cdl.write_cdl([b.circuit], base + ".cdl")
    _write(base + ".lef", lef.library_lef([b]))
    _write(base + ".v", verilog.library_verilog([b], delays))
    _write(base + ".md", datasheet.datasheet(b))
    return [base + ext for ext in CELL_VIEWS]


COMMITTED_TT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lib", "idlekeeper__tt_025C_1v80.lib")


def specify_delays(lib_path=COMMITTED_TT):
    """{cell: {(input, output): (rise ns, fall ns)}} from the committed tt Liberty
    (slew 0.05 ns, second load point); empty when there is none yet."""
    if not os.path.exists(lib_path):
        return {}
    from .characterize.libparse import parse, table
    out = {}
    for c in parse(open(lib_path).read()).find("cell"):
        for p in c.find("pin"):
            for t in p.find("timing"):
                r = f = 0.0
                for g in t.groups:
                    if g.kind == "cell_rise":
                        r = table(g)[1][1][1]
                    elif g.kind == "cell_fall":
                        f = table(g)[1][1][1]
                key = (t.attrs["related_pin"], p.args[0])
                old = out.setdefault(c.args[0], {}).get(key, (0.0, 0.0))
                out[c.args[0]][key] = (r or old[0], f or old[1])
    return out


def write_library(builts, out, delays=None):
    d = os.path.join(out, "lib")
    os.makedirs(d, exist_ok=True)
    paths = [os.path.join(d, f"idlekeeper{ext}") for ext in (".lef", ".v", ".cdl")]
    _write(paths[0], lef.library_lef(builts))
    _write(paths[1], verilog.library_verilog(builts, delays))
    cdl.write_cdl([b.circuit for b in builts], paths[2])
    return paths


def build(specs, out, library=True):
    """Validate every request, then write the views and the build verdict
    (stages.py) that the sign-off starts from."""
    builts = build_all_specs(specs)
    stages.check_out(out)
    os.makedirs(out, exist_ok=True)
    with stages.lock(out):
        stages.begin(out, "build")
        files, delays = [], specify_delays()
        for b in builts:
            files += write_cell(b, out, delays)
        if library:
            files += write_library(builts, out, delays)
        stages.finish(out, "build", True, None, files,
                      {"specs": [list(s) for s in specs], "library": library,
                       "cells": [b.layout.name for b in builts], "rule_check": "clean (geom/check.py)"})
    return builts


def template_picture(png, gds):
    """Two abutted rows (R0 and MX) of TAP, INV x2, BUF x1, TIEHI, FILL x2, TAP."""
    from .geom.shapes import Cell
    from .template import row as T
    parts = [catalog.build(f, d).layout for f, d in
             [("TAP", 1), ("INV", 2), ("BUF", 1), ("TIEHI", 1), ("FILL", 2), ("TAP", 1)]]
    top = Cell("ik_template_rows")
    for r, orient in enumerate(("R0", "MX")):
        x = 0.0
        for c in parts:
            top.place(c, x, T.HEIGHT * (2 if orient == "MX" else 0), orient)
            x = round(x + c.width / 1000, 3)
    write_gds(top, gds)
    picture.render(gds, png, 900, 760)
