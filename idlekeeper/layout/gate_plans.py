"""Where every device and wire of a static gate goes (drawn by layout/gates.py).

Each plan states the islands (gate order, column nets), the gate contacts
(band U or L; 'pair': two gate lines of one input joined by a poly bar), the
input pins (a column whose middle is free) and the met1 of each drain net.
x2 is x1 mirrored about its last column, so every device has two fingers.
The device order of each series stack is the one cells/topology.py states.
"""
from .gates import N_BOT_BAR, P_TOP_BAR, PIN_Y, Gate, Island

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


PLANS = {"NAND2": nand2, "NOR2": nor2, "AOI21": aoi21, "OAI21": oai21}
