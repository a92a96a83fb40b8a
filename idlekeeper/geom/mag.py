"""Write a flat cell as a Magic .mag (magscale 1 2: 1 unit = 5 nm) from the same shapes.

Magic paints device types, so the drawn layers are combined the way Magic's
GDS reader would: gate + implant -> nmos/pmos(hvt/lvt), diff + implant ->
ndiff/pdiff, licon over diff/tap/poly -> its contact type, and so on.
"""
import hashlib
import os

import klayout.db as db

from ..tech.layers import PIN_PURPOSE
from .region import derived, regions

UNIT = 5  # nm per Magic unit


def magic_types(R):
    d = derived(R)
    g, C = d["gate"], R["licon1"]
    n, p = R["nsdm"], R["psdm"]
    li_cuts = C | R["mcon"]
    return [
        ("nwell", R["nwell"]),
        ("pwell", R["pwell"]),
        ("nmos", (g & n) - R["lvtn"]),
        ("nmoslvt", g & n & R["lvtn"]),
        ("pmos", (g & p) - R["hvtp"]),
        ("pmoshvt", g & p & R["hvtp"]),
        ("ndiff", (R["diff"] & n) - R["poly"] - C),
        ("pdiff", (R["diff"] & p) - R["poly"] - C),
        ("ndiffc", C & R["diff"] & n),
        ("pdiffc", C & R["diff"] & p),
        ("psubdiff", (R["tap"] & p) - C),
        ("nsubdiff", (R["tap"] & n) - C),
        ("psubdiffcont", C & R["tap"] & p),
        ("nsubdiffcont", C & R["tap"] & n),
        ("poly", R["poly"] - R["diff"] - C),
        ("polycont", d["licon_poly"]),
        ("locali", R["li1"] - li_cuts),
        ("viali", R["mcon"]),
        ("metal1", R["met1"] - R["mcon"]),
    ]


def _rects(region):
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.area() != b.area():
            raise ValueError("non-rectangular piece in Magic output")
        out.append((b.left // UNIT, b.bottom // UNIT, b.right // UNIT, b.top // UNIT))
    return sorted(out, key=lambda r: (r[1], r[0]))


def write_mag(cell, path):
    if cell.insts:
        raise ValueError(f"write_mag: {cell.name} has instances; only flat cells are written as .mag")
    R = regions(cell)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp @"]
    for mtype, reg in magic_types(R):
        rs = _rects(reg)
        if rs:
            lines.append(f"<< {mtype} >>")
            lines += [f"rect {a} {b} {c} {d}" for a, b, c, d in rs]
    lines.append("<< labels >>")
    index = {name: i + 1 for i, name in enumerate(cell.pin_names)}
    for p in cell.pins:
        r = p.rect
        mtype = PIN_PURPOSE[p.layer][2]
        cls = {"power": "power", "ground": "ground"}.get(p.use, "signal")
        dirn = {"inout": "bidirectional"}.get(p.direction, p.direction)
        lines.append(f"flabel {mtype} s {r.x0 // UNIT} {r.y0 // UNIT} {r.x1 // UNIT} {r.y1 // UNIT} 0 FreeSans 100 0 0 0 {p.name}")
        lines.append(f"port {index[p.name]} nsew {cls} {dirn}")
    for text, lay, x, y in cell.labels:
        u = round(x * 1000) // UNIT, round(y * 1000) // UNIT
        lines.append(f"rlabel {PIN_PURPOSE[lay][2]} {u[0]} {u[1]} {u[0]} {u[1]} 0 {text}")
    lines += ["<< properties >>",
              f"string FIXED_BBOX 0 0 {cell.width // UNIT} {cell.height // UNIT}",
              "<< end >>"]
    # Magic compares a child's timestamp with the one its parents recorded; a
    # value from the content (not the clock) keeps the file byte-identical
    text = "\n".join(lines) + "\n"
    stamp = int(hashlib.sha256(text.encode()).hexdigest()[:7], 16) + 1
    tmp = f"{path}.{os.getpid()}.part"
    with open(tmp, "w") as f:
        f.write(text.replace("timestamp @", f"timestamp {stamp}", 1))
    os.replace(tmp, path)
