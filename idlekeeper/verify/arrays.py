"""Test layouts for sign-off: each cell between two TAPs, and an abutment array
in which every cell stands next to every other, in normal and flipped rows."""
from ..geom.shapes import Cell
from ..template import row as T


def tapped(cell, tap):
    w = Cell(f"tapped_{cell.name}")
    w.place(tap, 0, 0)
    w.place(cell, T.SITE_W, 0)
    w.place(tap, T.SITE_W + cell.width / 1000, 0)
    return w


def pair_sequence(n):
    """A sequence over range(n) in which every ordered pair (a, b) is adjacent
    at least once (an Eulerian circuit of the complete digraph with loops)."""
    edges = {a: list(range(n)) for a in range(n)}
    stack, circuit = [0], []
    while stack:
        v = stack[-1]
        if edges[v]:
            stack.append(edges[v].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def abutment_array(cells, tap, row_width=40.0):
    """Rows alternate R0 / MX (shared rails); a second block repeats the rows
    with every cell mirrored in Y.  A TAP starts each row and follows every
    TAP_DISTANCE/2 of cells, so latch-up rules hold everywhere."""
    top = Cell("ik_abutment")
    seq = [cells[i] for i in pair_sequence(len(cells))]
    rows, cur, wsum = [], [], 0.0
    for c in seq:
        w = c.width / 1000
        if cur and wsum + w > row_width:
            rows.append(cur)
            cur, wsum = [cur[-1]], cur[-1].width / 1000   # repeat: the pair across the break survives
        cur.append(c)
        wsum += w
    rows.append(cur)
    y0 = 0.0
    for mirror in (False, True):
        for r, row in enumerate(rows):
            flip = r % 2 == 1
            y = y0 + (r + 1) * T.HEIGHT if flip else y0 + r * T.HEIGHT
            x, since_tap = 0.0, 0.0
            items = [tap]
            for c in row:
                if since_tap + c.width / 1000 > T.TAP_DISTANCE / 2:
                    items.append(tap)
                    since_tap = 0.0
                items.append(c)
                since_tap += c.width / 1000
            items.append(tap)
            for c in items:
                w = c.width / 1000
                if mirror:
                    top.place(c, round(x + w, 3), round(y, 3), "R180" if flip else "MY")
                else:
                    top.place(c, round(x, 3), round(y, 3), "MX" if flip else "R0")
                x += w
        y0 += len(rows) * T.HEIGHT + (T.HEIGHT if len(rows) % 2 else 0) + 2 * T.HEIGHT
    return top


def tapped_collection(tapped_cells):
    """All tapped cells in one layout, one per row, rows apart (one DRC run)."""
    top = Cell("ik_tapped_all")
    for i, t in enumerate(tapped_cells):
        top.place(t, 0, i * 3 * T.HEIGHT)
    return top


# ---------------------------------------------------------------- from the files a user takes
# The sign-off checks the GDS and .mag files in the build folder: the test
# layouts above are written as references only (the placements), their leaf
# cells are read from disk, never rebuilt from the generator.

_MAG_T = {"R0": (1, 0, 0, 1), "MX": (1, 0, 0, -1), "MY": (-1, 0, 0, 1), "R180": (-1, 0, 0, -1)}


def _nonleaf(top):
    """Cells with instances, children before parents."""
    order, seen = [], set()

    def visit(c):
        if c.name in seen or not c.insts:
            return
        seen.add(c.name)
        for pl in c.insts:
            visit(pl.cell)
        order.append(c)
    visit(top)
    return order


def mag_timestamp(mag_path):
    for line in open(mag_path):
        if line.startswith("timestamp "):
            return int(line.split()[1])
    return 0


def write_mag_arrays(top, leaf_mag, folder):
    """Write top and its sub-arrays as .mag files of `use` lines in `folder`;
    leaf cell X is used from leaf_mag[X] (a path relative to folder, so paths
    with spaces never appear in the file)."""
    import os
    os.makedirs(folder, exist_ok=True)
    for c in _nonleaf(top):
        lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for k, pl in enumerate(c.insts):
            child = pl.cell
            if child.insts:
                where, ts = ".", 0
            else:
                rel = os.path.relpath(os.path.dirname(os.path.abspath(leaf_mag[child.name])), folder)
                if " " in rel:
                    raise ValueError(f"out: the cell folder {rel!r} has a space relative to {folder}")
                where, ts = rel, mag_timestamp(leaf_mag[child.name])
            a, b, d, e = _MAG_T[pl.orient]
            lines += [f"use {child.name} {child.name}_{k} {where}", f"timestamp {ts}",
                      f"transform {a} {b} {pl.x // 5} {d} {e} {pl.y // 5}",
                      f"box 0 0 {child.width // 5} {child.height // 5}"]
        lines.append("<< end >>")
        tmp = os.path.join(folder, c.name + ".mag.part")
        with open(tmp, "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(tmp, os.path.join(folder, c.name + ".mag"))


def write_gds_array(top, leaf_gds, path):
    """Write top as GDS whose leaf cells are read from leaf_gds[X] on disk."""
    import os

    import klayout.db as db

    from ..geom.region import _ORIENT
    ly = db.Layout()
    ly.dbu = 0.001
    index = {}
    leaves = {pl.cell.name for c in _nonleaf(top) for pl in c.insts if not pl.cell.insts}
    for name in sorted(leaves):
        src = db.Layout()
        src.read(leaf_gds[name])
        if src.cell(name) is None:
            raise ValueError(f"{leaf_gds[name]} has no cell {name}")
        kc = ly.create_cell(name)
        kc.copy_tree(src.cell(name))
        index[name] = kc.cell_index()
    for c in _nonleaf(top):
        kc = ly.create_cell(c.name)
        index[c.name] = kc.cell_index()
        for pl in c.insts:
            kc.insert(db.CellInstArray(index[pl.cell.name], db.Trans(_ORIENT[pl.orient], db.Vector(pl.x, pl.y))))
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    tmp = path + ".part.gds"
    ly.write(tmp, opt)
    os.replace(tmp, path)
