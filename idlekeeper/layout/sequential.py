"""Sequential cells in the static rows, drawn with layout/gates.py: the D
latch DLXTP (four NAND2 and an inverter).

Inner nets are wired in three channels that the trunks do not cross: every
NMOS tap has its mcon at N_TAP (li1 up from the diffusion), every PMOS tap at
P_TAP (li1 down), so a trunk runs from N_TAP to P_TAP only; long met1 runs
go above the trunks (TOP, under the VPWR rail) or below them (BOT, over the
NMOS), and come down or up a free column to an mcon in a band.
"""
from .gates import BAND, FEED, N_BOT_BAR, P_TOP_BAR, Gate, Island

N_TAP, P_TAP = 1.50, 3.40     # tap mcons: met1 0.14 from BOT and from an input strip (3.06)
BOT, TOP = 1.00, P_TOP_BAR    # met1 channels below and above the trunks
BOT_OUT, TOP_IN = N_BOT_BAR, 4.54   # the flop's second tracks: under BOT, under TOP


def _net(g, net, n_cols, p_cols, trunk, lo, hi, run):
    """An inner net: NMOS taps at N_TAP and PMOS taps at P_TAP, each row's taps
    joined to the trunk column by a bar, the trunk from lo to hi, and run =
    (y, column, band): met1 along y from the trunk to that column, then to an
    mcon in the band."""
    for row, cols, y in (("n", n_cols, N_TAP), ("p", p_cols, P_TAP)):
        for i in cols:
            g.tap(i, row, ys=[y])
        if cols and cols != [trunk]:
            g.bar(net, y, min(cols + [trunk]), max(cols + [trunk]))
    g.vert(net, trunk, lo, hi)
    y, col, band = run
    g.bar(net, y, min(trunk, col), max(trunk, col))
    g.vert(net, col, y, BAND[band])
    g.via(net, col, band)


def dlxtp(cell, sz):
    """Q = D while GATE is high, held while it is low.  n1 = NAND(D, GATE),
    n2 = NAND(n1, GATE), q1 = NAND(q2, n1), q2 = NAND(q1, n2), Q = INV(q2).
    Islands: [D, GATE, GATE, n1] (n1 | n2 NAND pair sharing VGND/VPWR),
    [q2, n1, n2, q1] (q1 | q2 pair), [q2] (output inverter)."""
    nand, inv = sz
    g = Gate(cell, [Island(("D", "GATE", "GATE", "n1"), ("n1", ".", "VGND", ".", "n2"), ("VPWR", "n1", "VPWR", "n2", "VPWR"),
                           nand.wn, nand.wp),
                    Island(("q2", "n1", "n2", "q1"), ("q1", ".", "VGND", ".", "q2"), ("VPWR", "q1", "VPWR", "q2", "VPWR"),
                           nand.wn, nand.wp),
                    Island(("q2",), ("VGND", "Q"), ("VPWR", "Q"), inv.wn, inv.wp)], "Q")
    U = BAND["U"]
    g.pin("D", 1, "L", g.pad(0, "L"))
    g.pin("GATE", 2, "L", g.pair(1, "U"), pad_band="U")
    # inner nets: n1 over the top to column 4 (gates 3 and 5), n2 under the
    # bottom to column 7 (gate 6), q1 across the middle to column 8 (gate 7),
    # q2 over the top to column 5 (gate 4) and in band L to the inverter
    _net(g, "n1", [0], [1], 0, N_TAP, TOP, (TOP, 4, "U"))
    g.li("U", g.pad(3, "U"), g.pad(5, "U"))
    _net(g, "n2", [4], [3], 3, BOT, P_TAP, (BOT, 7, "L"))
    g.li("L", g.cols[7], g.pad(6, "L"))
    _net(g, "q1", [5], [6], 6, N_TAP, P_TAP, (U, 8, "U"))
    g.li("U", g.cols[8], g.pad(7, "U"))
    _net(g, "q2", [9], [8], 9, N_TAP, TOP, (TOP, 5, "L"))
    g.li("L", g.cols[5], g.pad(4, "L"))
    g.via("q2", 9, "L")
    g.li("L", g.cols[9], g.pad(8, "L"))
    yn, yp = g.tap(11, "n"), g.tap(11, "p")
    g.vert("Q", 11, yn[0], yp[0])
    return g.finish()


def _reset_latch(g, c, h, n):
    """The wiring of one latch of the flop, whose islands are [RESET_B, data,
    gate | gate, n1] and [q2, n1 | n2, q1, RESET_B] from column c and gate
    line h; n names its nets (n1, n2, q1, q2).  Wired as DLXTP, but n1 goes under the trunks (the
    gate bar's column 3 stays free above, for the clock to come down onto its
    pad) and n2 starts from its NMOS column.  Returns the pad x of din's gate
    (band U) and of the two RESET_B gates (band L)."""
    n1, n2, q1, q2 = n
    U = BAND["U"]
    pads = [g.pad(h, "L"), g.pad(h + 1, "U")]
    g.pair(h + 2, "L")
    _net(g, n1, [c], [c, c + 2], c, BOT, P_TAP, (BOT, c + 4, "U"))     # under the trunks, up column 4
    x4 = g.pad(h + 4, "U")
    g.link("U", x4, c + 4)
    g.li("U", x4, g.pad(h + 6, "U"))
    _net(g, n2, [c + 5], [c + 4], c + 5, BOT, P_TAP, (BOT, c + 8, "L"))
    g.link("L", g.pad(h + 7, "L"), c + 8)
    _net(g, q1, [c + 6], [c + 7], c + 7, N_TAP, P_TAP, (U, c + 9, "U"))  # across the middle
    x8 = g.pad(h + 8, "U")
    g.link("U", x8, c + 9)
    _net(g, q2, [c + 11], [c + 9, c + 11], c + 11, N_TAP, TOP_IN, (TOP_IN, c + 6, "L"))
    g.link("L", g.pad(h + 5, "L"), c + 6)
    pads.append(g.pad(h + 9, "L"))
    return pads[1], pads[0], pads[2], x8


def dfrtp(cell, sz):
    """Rising-edge D flip-flop with RESET_B (low: Q = 0).  Islands: the CLK
    inverter [CLK] (columns 0, 1), the master latch (2..13), a feed-through
    column (14), the slave latch (15..26), the output inverter [t2] (27, 28).
    Channels: CLK over everything under the VPWR rail (TOP) down onto the
    slave's gate bar; cb, q2 and t2 on the track below it; n1, n2 (and the
    slave's) over the NMOS at BOT; RESET_B under them (BOT_OUT) with risers on
    column 0, the feed-through and the slave's column 10 (each rise outside
    every BOT span), and li1 in band L from there to its four gates; the
    master's q1 in band U from its gate on to the slave's data gate."""
    nand, inv_clk, inv_q = sz
    I = lambda gates, n, p: Island(gates, n, p, nand.wn, nand.wp)
    master = [I(("RESET_B", "D", "cb", "cb", "n1"), ("n1", ".", ".", "VGND", ".", "n2"), ("n1", "VPWR", "n1", "VPWR", "n2", "VPWR")),
              I(("q2", "n1", "n2", "q1", "RESET_B"), ("q1", ".", "VGND", ".", ".", "q2"), ("VPWR", "q1", "VPWR", "q2", "VPWR", "q2"))]
    slave = [I(("RESET_B", "q1", "CLK", "CLK", "s1"), ("s1", ".", ".", "VGND", ".", "s2"), ("s1", "VPWR", "s1", "VPWR", "s2", "VPWR")),
             I(("t2", "s1", "s2", "t1", "RESET_B"), ("t1", ".", "VGND", ".", ".", "t2"), ("VPWR", "t1", "VPWR", "t2", "VPWR", "t2"))]
    g = Gate(cell, [Island(("CLK",), ("VGND", "cb"), ("VPWR", "cb"), inv_clk.wn, inv_clk.wp), *master, FEED, *slave,
                    Island(("t2",), ("VGND", "Q"), ("VPWR", "Q"), inv_q.wn, inv_q.wp)], "Q")
    g.input_nets = {"CLK", "RESET_B"}
    U, L = BAND["U"], BAND["L"]
    M, F, S, Q = 2, 14, 15, 27       # first columns: master, feed-through, slave, output inverter
    xd, rb0, rb1, xq1 = _reset_latch(g, M, 1, ("n1", "n2", "q1", "q2"))
    _, rb2, rb3, _ = _reset_latch(g, S, 11, ("s1", "s2", "t1", "t2"))
    g.pin("D", M + 2, "U", xd)
    # the master's q1 on to the slave's data gate (band U over the feed-through)
    g.li("U", xq1, g.gx[12])
    # CLK: pin on column 0 (band U, up to TOP), over everything to the slave's bar (column S+3)
    xk = g.pad(0, "U")
    g.link("U", xk, 0)
    g.via("CLK", 0, "U")
    g.vert("CLK", 0, U, TOP)
    g.bar("CLK", TOP, 0, S + 3)
    g.vert("CLK", S + 3, TOP, L)
    g.via("CLK", S + 3, "L")
    g.cell.add_pin("CLK", "li1", xk - 0.165, U - 0.085, xk + 0.165, U + 0.085, "input")
    # cb: the CLK inverter's drain (column 1) over TOP_IN down onto the master's bar (column M+3)
    g.tap(1, "n", ys=[N_TAP])
    g.tap(1, "p", ys=[P_TAP])
    g.vert("cb", 1, N_TAP, TOP_IN)
    g.bar("cb", TOP_IN, 1, M + 3)
    g.vert("cb", M + 3, TOP_IN, L)
    g.via("cb", M + 3, "L")
    # RESET_B: BOT_OUT from column 0 to the slave's column 10, risers to band L
    g.bar("RESET_B", BOT_OUT, 0, S + 10)
    for col, lo, hi in ((0, rb0, rb0), (F, rb1, rb2), (S + 10, rb3, rb3)):
        g.vert("RESET_B", col, BOT_OUT, L)
        g.via("RESET_B", col, "L")
        g.li("L", min(lo, g.cols[col]), max(hi, g.cols[col]))
    g.cell.add_pin("RESET_B", "li1", rb0 - 0.165, L - 0.085, rb0 + 0.165, L + 0.085, "input")
    # t2 to the output inverter's gate; Q
    g.via("t2", S + 11, "U")
    g.link("U", g.pad(21, "U"), S + 11)
    yn, yp = g.tap(Q + 1, "n"), g.tap(Q + 1, "p")
    g.vert("Q", Q + 1, yn[0], yp[0])
    return g.finish()


PLANS = {"DLXTP": dlxtp, "DFRTP": dfrtp}
