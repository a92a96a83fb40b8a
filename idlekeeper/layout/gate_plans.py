"""Where every device and wire of a static gate goes (drawn by layout/gates.py).

Each plan states the islands (gate order, column nets), the gate contacts
(band U or L; 'pair': two gate lines of one input joined by a poly bar), the
input pins (a column whose middle is free) and the met1 of each drain net.
x2 is x1 mirrored about its last column, so every device has two fingers.
The device order of each series stack is the one cells/topology.py states.
"""
from .gates import BAND, N_BOT_BAR, P_TOP_BAR, PIN_Y, Gate, Island

CLEAR = PIN_Y[1] + 0.14          # lowest met1 edge above an input pin strip (m1.2)


def _pins_abc(g, names):
    """Three gate lines of three inputs (x1 AOI21/OAI21): contacts U, L, U;
    pins on the columns left of them."""
    for k, (net, band) in enumerate(zip(names, "ULU")):
        g.pin(net, k, band, g.pad(k, band))


def _pins_abbacc(g, names):
    """x2 AOI21/OAI21 gate lines a b b a c c: a's two contacts joined in
    band U, b and c as poly pairs in band L; pins a on column 0, b on 1, c on 4."""
    a, b, c = names
    xa = g.pad(0, "U")
    g.li("U", xa, g.pad(3, "U"))
    g.pin(a, 0, "U", xa)
    g.pin(b, 1, "L", g.pair(1, "L"))
    g.pin(c, 4, "L", g.pair(4, "L"))


def _pins_abba(g, a, b):
    """x2 NAND2/NOR2 gate lines a b b a: a in band U (pin on column 0), b a
    poly pair in band L (pin on column 1)."""
    xa = g.pad(0, "U")
    g.li("U", xa, g.pad(3, "U"))
    g.pin(a, 0, "U", xa)
    g.pin(b, 1, "L", g.pair(1, "L"))


def _mirror(nets):
    """x2: the x1 columns and their mirror image about the last column."""
    return tuple(nets) + tuple(nets[-2::-1])


def _two_input(cell, sz, n, p):
    """NAND2 / NOR2 from the x1 column nets: Y has one column in one row (a
    met1 trunk through the middle) and one or two in the other (a bar)."""
    # the trunk row: Y on the last (mirror) column; A's pin strip takes the other
    trunk, other = ("n", "p") if n[-1] == "Y" else ("p", "n")
    if sz.nf == 1:
        g = Gate(cell, [Island(("B", "A"), n, p, sz.wn, sz.wp)], "Y")
        g.pin("B", 0, "U", g.pad(0, "U"))
        g.pin("A", 1, "L", g.pad(1, "L"))
    else:
        n, p = _mirror(n), _mirror(p)
        g = Gate(cell, [Island(("B", "A", "A", "B"), n, p, sz.wn, sz.wp)], "Y")
        _pins_abba(g, "B", "A")
    nets = {"n": n, "p": p}
    col = nets[trunk].index("Y")
    bar = [i for i, net in enumerate(nets[other]) if net == "Y"]
    ys = g.tap(bar[0], other)
    for i in bar[1:]:
        g.tap(i, other, ys=ys)
    yt = g.tap(col, trunk)
    g.vert("Y", col, yt[0], ys[0])
    g.bar("Y", ys[0], min(bar), max(bar + [col]))
    return g.finish()


def nand2(cell, sz):
    """N stack Y-A-n-B-VGND (A next to Y); P: A and B from Y to VPWR."""
    return _two_input(cell, sz, ("VGND", ".", "Y"), ("VPWR", "Y", "VPWR"))


def nor2(cell, sz):
    """P stack Y-A-p-B-VPWR (A next to Y); N: A and B from Y to VGND."""
    return _two_input(cell, sz, ("VGND", "Y", "VGND"), ("VPWR", ".", "Y"))


X2_ORDER = ("A2", "A1", "A1", "A2", "B1", "B1")


def _three_input(cell, sz, x1, x2, k_row):
    """AOI21 / OAI21 from their column nets at x1 and x2 ((n, p) each).  The
    inner node k of the parallel pair is strapped by a met1 bar along the rail
    edge of k_row; Y has one column in that row (a trunk through the middle,
    its mcons clear of the k bar) and a bar over the other row's Y columns."""
    names = ("A2", "A1", "B1")
    n, p = x1 if sz.nf == 1 else x2
    g = Gate(cell, [Island(names if sz.nf == 1 else X2_ORDER, n, p, sz.wn, sz.wp)], "Y")
    (_pins_abc if sz.nf == 1 else _pins_abbacc)(g, names)
    nets = {"n": n, "p": p}
    other = "p" if k_row == "n" else "n"
    kys = [N_BOT_BAR if k_row == "n" else P_TOP_BAR]
    ks = [i for i, net in enumerate(nets[k_row]) if net == "k"]
    for i in ks:
        g.tap(i, k_row, ys=kys)
    g.bar("k", kys[0], ks[0], ks[-1])
    clear = {"n": dict(lo=N_BOT_BAR + 0.115 + 0.14), "p": dict(hi=P_TOP_BAR - 0.115 - 0.14)}[k_row]
    col = nets[k_row].index("Y")
    yt = g.tap(col, k_row, **clear)
    bar = [i for i, net in enumerate(nets[other]) if net == "Y"]
    ys = g.tap(bar[0], other, **({"lo": CLEAR} if other == "p" else {"hi": PIN_Y[0] - 0.14}))
    for i in bar[1:]:
        g.tap(i, other, ys=ys)
    yn, yp = (yt, ys) if k_row == "n" else (ys, yt)
    g.vert("Y", col, yn[0], yp[0])
    g.bar("Y", ys[0], bar[0], col)
    return g.finish()


def aoi21(cell, sz):
    """N: stack Y-A1-n-A2-VGND beside B1 (Y to VGND); P: A1 and A2 from VPWR
    to k, B1 from k to Y."""
    return _three_input(cell, sz, (("VGND", ".", "Y", "VGND"), ("k", "VPWR", "k", "Y")),
                        (("VGND", ".", "Y", ".", "VGND", "Y", "VGND"), ("k", "VPWR", "k", "VPWR", "k", "Y", "k")), "p")


def oai21(cell, sz):
    """N: A1 and A2 from VGND to k, B1 from k to Y; P: stack Y-A1-m-A2-VPWR
    beside B1 (Y to VPWR)."""
    return _three_input(cell, sz, (("k", "VGND", "k", "Y"), ("VPWR", ".", "Y", "VPWR")),
                        (("k", "VGND", "k", "VGND", "k", "Y", "k"), ("VPWR", ".", "Y", ".", "VPWR", "Y", "VPWR")), "n")


# XOR2 / XNOR2 cores: a NOR2 (NAND2) island [B, A] making n1, then an AOI21
# (OAI21) island [A, B, n1] making o; columns 0..2 and 3..6.
CORES = {
    "XOR2": ((("VGND", "n1", "VGND"), ("VPWR", ".", "n1")), (("o", ".", "VGND", "o"), ("k", "VPWR", "k", "o")), "p"),
    "XNOR2": ((("VGND", ".", "n1"), ("VPWR", "n1", "VPWR")), (("k", "VGND", "k", "o"), ("o", ".", "VPWR", "o")), "n"),
}


def _rename(nets, old, new):
    return tuple(new if n == old else n for n in nets)


def xor_family(cell, core, sz, out):
    """The two-stage core of `core` (its output o is `out`) and, with a third
    size, an INV island after it (o internal, the inverter drives `out`).
    B's contacts are joined in band U (pin on column 0), A's in band L (pin on
    column 1); n1 reaches the second stage's last gate through a met1 bar at
    band L height from its column-2 trunk to column 5."""
    (n1n, n1p), (n2, p2), k_row = CORES[core]
    o = out if len(sz) == 2 else "o"
    islands = [Island(("B", "A"), n1n, n1p, sz[0].wn, sz[0].wp),
               Island(("A", "B", "n1"), _rename(n2, "o", o), _rename(p2, "o", o), sz[1].wn, sz[1].wp)]
    if len(sz) == 3:
        islands.append(Island(("o",), ("VGND", out), ("VPWR", out), sz[2].wn, sz[2].wp))
    g = Gate(cell, islands, out)
    xb = g.pad(0, "U")
    g.li("U", xb, g.pad(3, "U"))
    g.pin("B", 0, "U", xb)
    xa = g.pad(1, "L")
    g.li("L", xa, g.pad(2, "L"))
    g.pin("A", 1, "L", xa)
    # n1: a bar in the row where it sits on column 1, a trunk on column 2
    bar_row, trunk_row = ("n", "p") if n1n[1] == "n1" else ("p", "n")
    yb = g.tap(1, bar_row)
    yt = g.tap(2, trunk_row)
    g.bar("n1", yb[0], 1, 2)
    g.vert("n1", 2, yb[0], yt[0])
    g.bar("n1", BAND["L"], 2, 5)
    g.via("n1", 5, "L")
    g.li("L", g.cols[5], g.pad(4, "L"))
    # k: strapped along the rail edge of its row
    kys = [N_BOT_BAR if k_row == "n" else P_TOP_BAR]
    for i in (3, 5):
        g.tap(i, k_row, ys=kys)
    g.bar("k", kys[0], 3, 5)
    # o: trunk on column 6, a bar to column 3 in the row where it is on both
    row3 = "n" if n2[0] == "o" else "p"
    y3 = g.tap(3, row3)
    g.tap(6, row3, ys=y3)
    y6 = g.tap(6, "p" if row3 == "n" else "n")
    g.bar(o, y3[0], 3, 6)
    g.vert(o, 6, y3[0], y6[0])
    if len(sz) == 3:   # o to the inverter's gate in band U; the inverter's drain is the output trunk
        g.via(o, 6, "U")
        g.li("U", g.cols[6], g.pad(5, "U"))
        yn, yp = g.tap(8, "n"), g.tap(8, "p")
        g.vert(out, 8, yn[0], yp[0])
    return g.finish()


def xor2(cell, sz):
    return xor_family(cell, "XOR2" if len(sz) == 2 else "XNOR2", sz, "X")


def xnor2(cell, sz):
    return xor_family(cell, "XNOR2" if len(sz) == 2 else "XOR2", sz, "Y")


def mux2(cell, sz):
    """Islands [A0, Sb] (AOI22 half: stack m-A0-x-Sb-VGND; A0 || Sb from VPWR
    to k), the S inverter [S] (drain Sb on its left), [A1, S] (the other half:
    stack m-A1-y-S-VGND; A1 || S from k to m) and the output inverter [m].
    S's contacts are joined in band U across the S inverter's VGND/VPWR column
    (its pin); Sb runs from its trunk to its gate in band L; m goes up a trunk
    on column 6, along the PMOS to column 8 and down to the output
    inverter's contact; k is strapped under the VPWR rail."""
    inv_s, mid, inv_x = sz
    g = Gate(cell, [Island(("A0", "Sb"), ("m", ".", "VGND"), ("k", "VPWR", "k"), mid.wn, mid.wp),
                    Island(("S",), ("Sb", "VGND"), ("Sb", "VPWR"), inv_s.wn, inv_s.wp),
                    Island(("A1", "S"), ("m", ".", "VGND"), ("k", "m", "k"), mid.wn, mid.wp),
                    Island(("m",), ("VGND", "X"), ("VPWR", "X"), inv_x.wn, inv_x.wp)], "X")
    g.pin("A0", 0, "U", g.pad(0, "U"))
    xs = g.pad(2, "U")
    g.li("U", xs, g.pad(4, "U"))
    g.pin("S", 4, "U", xs)
    g.pin("A1", 5, "L", g.pad(3, "L"))
    under_k = P_TOP_BAR - 0.115 - 0.14
    # k
    for i in (0, 2, 5, 7):
        g.tap(i, "p", ys=[P_TOP_BAR])
    g.bar("k", P_TOP_BAR, 0, 7)
    # Sb: trunk on column 3, its NMOS mcon above the m bar
    sb_n = g.tap(3, "n", ys=[N_BOT_BAR + 2 * 0.115 + 0.14 + 0.03])
    sb_p = g.tap(3, "p", hi=under_k)
    g.vert("Sb", 3, sb_n[0], sb_p[0])
    g.via("Sb", 3, "L")
    g.li("L", g.cols[3], g.pad(1, "L"))
    # m
    for i in (0, 5):
        g.tap(i, "n", ys=[N_BOT_BAR])
    g.bar("m", N_BOT_BAR, 0, 6)
    ym = g.tap(6, "p", hi=under_k)
    g.vert("m", 6, N_BOT_BAR, ym[0])
    g.bar("m", ym[0], 6, 8)
    g.vert("m", 8, ym[0], BAND["U"])
    g.via("m", 8, "U")
    g.li("U", g.cols[8], g.pad(5, "U"))
    # X
    yn, yp = g.tap(9, "n"), g.tap(9, "p")
    g.vert("X", 9, yn[0], yp[0])
    return g.finish()


PLANS = {"NAND2": nand2, "NOR2": nor2, "AOI21": aoi21, "OAI21": oai21}
COMPOSITES = {"XOR2": xor2, "XNOR2": xnor2, "MUX2": mux2}
