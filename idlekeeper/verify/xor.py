"""KLayout XOR checks: our GDS against Magic's writing of our .mag, and every
cell against every sky130_fd_sc_hd cell of the same width."""
import klayout.db as db

from ..tech.layers import LAYERS, MAGIC_REGENERATED

KIT_COMPARE = ("diff", "poly", "li1", "met1")


def _load(path):
    ly = db.Layout()
    ly.read(path)
    return ly


def _region(ly, cell, gds):
    idx = ly.find_layer(*gds)
    return db.Region(cell.begin_shapes_rec(idx)).merged() if idx is not None else db.Region()


def xor(ly_a, cell_a, ly_b, cell_b, layer_names):
    """{layer: number of XOR polygons} for layers that differ."""
    diff = {}
    for name in layer_names:
        gds = LAYERS[name].gds
        ra, rb = _region(ly_a, cell_a, gds), _region(ly_b, cell_b, gds)
        if ly_a.dbu != ly_b.dbu:
            rb = rb.transformed(db.ICplxTrans(ly_b.dbu / ly_a.dbu))
        x = (ra ^ rb).merged()
        if not x.is_empty():
            diff[name] = x.count()
    return diff


def mag_fidelity(ours, from_mag, roundtrip, cell):
    """Drawn layers: our GDS vs Magic's GDS of our .mag.  Layers Magic
    regenerates: Magic's GDS of our GDS vs Magic's GDS of our .mag."""
    a, m, r = _load(ours), _load(from_mag), _load(roundtrip)
    drawn = [n for n, L in LAYERS.items() if L.gds and n not in MAGIC_REGENERATED and not n.endswith(".label")]
    out = xor(a, a.cell(cell), m, m.cell(cell), drawn)
    out.update({f"{k} (regenerated)": v for k, v in
                xor(r, r.cell(cell), m, m.cell(cell), [n for n in MAGIC_REGENERATED if LAYERS[n].gds]).items()})
    return out


def _width(ly, cell):
    for gds in ((235, 4), (81, 4)):
        r = _region(ly, cell, gds)
        if not r.is_empty():
            return r.bbox().width() * ly.dbu
    return cell.dbbox().width()


def kit_equal(our_gds_by_cell, kit_gds):
    """Return [(our cell, kit cell)] pairs equal on diff, poly, li1 and met1,
    and the number of comparisons made."""
    kit = _load(kit_gds)
    kit_cells = [(c, round(_width(kit, c), 3)) for c in kit.each_cell() if c.name.startswith("sky130_fd_sc_hd__")]
    equal, compared = [], 0
    for name, path in our_gds_by_cell.items():
        ly = _load(path)
        c = ly.cell(name)
        w = round(_width(ly, c), 3)
        for kc, kw in kit_cells:
            if kw != w:
                continue
            compared += 1
            if not xor(ly, c, kit, kc, KIT_COMPARE):
                equal.append((name, kc.name))
    return equal, compared
