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


def texts(ly, cell):
    """{(layer, datatype, string, x nm, y nm)} of a cell's labels."""
    out = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for sh in cell.shapes(li).each():
            if sh.is_text():
                p = sh.text.trans.disp
                out.add((info.layer, info.datatype, sh.text.string,
                         round(p.x * ly.dbu * 1000), round(p.y * ly.dbu * 1000)))
    return out


def mag_fidelity(ours, from_mag, roundtrip, cell, mag=None, lef_text=None):
    """Drawn layers: our GDS vs Magic's GDS of our .mag.  Layers Magic
    regenerates: Magic's GDS of our GDS vs Magic's GDS of our .mag.  Labels:
    every text (layer, name, position) of our GDS in Magic's GDS of the .mag
    and no other.  Ports: the .mag's port labels against the LEF's pins."""
    a, m, r = _load(ours), _load(from_mag), _load(roundtrip)
    drawn = [n for n, L in LAYERS.items() if L.gds and n not in MAGIC_REGENERATED and not n.endswith(".label")]
    out = xor(a, a.cell(cell), m, m.cell(cell), drawn)
    out.update({f"{k} (regenerated)": v for k, v in
                xor(r, r.cell(cell), m, m.cell(cell), [n for n in MAGIC_REGENERATED if LAYERS[n].gds]).items()})
    ta, tm = texts(a, a.cell(cell)), texts(m, m.cell(cell))
    for t in sorted(ta - tm):
        out[f"label {t[2]} at {t[3]},{t[4]} on {t[0]}/{t[1]} (missing from .mag)"] = 1
    for t in sorted(tm - ta):
        out[f"label {t[2]} at {t[3]},{t[4]} on {t[0]}/{t[1]} (only in .mag)"] = 1
    if mag and lef_text is not None:
        out.update({p: 1 for p in port_problems(open(mag).read(), lef_text, cell)})
    return out


MAG_DIR = {"input": "input", "output": "output", "bidirectional": "inout"}


def mag_ports(mag_text):
    """{name: (index, class, direction)} from the .mag's flabel/port pairs."""
    import re
    ports = {}
    for m in re.finditer(r"^flabel \S+ \S+ (?:-?\d+ ){4}\S+ \S+ (?:\S+ ){4}(\S+)\nport (\d+) \S+ (\S+) (\S+)$",
                         mag_text, re.M):
        ports[m[1]] = (int(m[2]), m[3], m[4])
    return ports


def port_problems(mag_text, lef_text, cell):
    """The .mag's ports and the LEF's pins: same names, use and direction; indices 1..n."""
    from .lefcheck import lef_macros
    mp, lp = mag_ports(mag_text), lef_macros(lef_text)[cell]["pins"]
    probs = [f"port {n} in .mag, not in LEF" for n in sorted(set(mp) - set(lp))]
    probs += [f"pin {n} in LEF, not a port in .mag" for n in sorted(set(lp) - set(mp))]
    for n in sorted(set(mp) & set(lp)):
        _, cls, dirn = mp[n]
        ldir, use = lp[n]
        if MAG_DIR.get(dirn) != ldir or (cls != use and not (use == "clock" and cls == "signal")):
            probs.append(f"port {n}: .mag {cls} {dirn}, LEF {use} {ldir}")
    if sorted(i for i, _, _ in mp.values()) != list(range(1, len(mp) + 1)):
        probs.append(f".mag port indices {sorted(i for i, _, _ in mp.values())} are not 1..{len(mp)}")
    return probs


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
