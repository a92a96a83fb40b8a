"""Our shapes as klayout.db Regions (used for checks, derived layers and writers)."""
import klayout.db as db

from ..tech.layers import LAYERS

DBU = 0.001
_ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def to_layout(cell, layout=None, _done=None):
    """Build a klayout Layout (hierarchical) from our Cell; returns (layout, kcell)."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = DBU
        _done = {}
    if cell.name in _done:
        return layout, _done[cell.name]
    kc = layout.create_cell(cell.name)
    _done[cell.name] = kc
    for r in cell.rects:
        if LAYERS[r.layer].gds is None:
            continue
        li = layout.layer(*LAYERS[r.layer].gds)
        kc.shapes(li).insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    for p in cell.pins:
        from ..tech.layers import PIN_PURPOSE
        pin_l, lab_l, _ = PIN_PURPOSE[p.layer]
        r = p.rect
        kc.shapes(layout.layer(*LAYERS[pin_l].gds)).insert(db.Box(r.x0, r.y0, r.x1, r.y1))
        cx, cy = (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2
        kc.shapes(layout.layer(*LAYERS[lab_l].gds)).insert(db.Text(p.name, db.Trans(cx, cy)))
    for text, lay, x, y in cell.labels:
        kc.shapes(layout.layer(*LAYERS[lay + ".label"].gds)).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))
    for pl in cell.insts:
        _, child = to_layout(pl.cell, layout, _done)
        t = db.Trans(_ORIENT[pl.orient], db.Vector(pl.x, pl.y))
        kc.insert(db.CellInstArray(child.cell_index(), t))
    return layout, kc


def regions(cell):
    """Flat Region per drawing layer name."""
    layout, kc = to_layout(cell)
    out = {}
    for name, L in LAYERS.items():
        if L.gds is None:
            out[name] = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in cell.rects if r.layer == name])
            continue
        idx = layout.find_layer(*L.gds)
        out[name] = db.Region(kc.begin_shapes_rec(idx)) if idx is not None else db.Region()
        out[name].merge()
    return out


def derived(R):
    """Derived layers that rules and the Magic writer speak of."""
    d = dict(R)
    d["gate"] = R["diff"] & R["poly"]
    d["ndiff"] = R["diff"] & R["nsdm"]
    d["pdiff"] = R["diff"] & R["psdm"]
    d["ntap"] = R["tap"] & R["nsdm"]
    d["ptap"] = R["tap"] & R["psdm"]
    d["poly_field"] = R["poly"] - R["diff"]
    d["licon_diff"] = R["licon1"] & R["diff"]
    d["licon_tap"] = R["licon1"] & R["tap"]
    d["licon_poly"] = (R["licon1"] & R["poly"]) - R["diff"] - R["tap"]
    d["pgate_hvt"] = d["gate"] & R["psdm"] & R["hvtp"]
    d["ngate_lvt"] = d["gate"] & R["nsdm"] & R["lvtn"]
    return d
