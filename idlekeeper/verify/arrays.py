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
