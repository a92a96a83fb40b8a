"""Sequential cells in the static rows, drawn with layout/gates.py: the D
latch DLXTP (four NAND2 and an inverter).

Inner nets are wired in three channels that the trunks do not cross: every
NMOS tap has its mcon at N_TAP (li1 up from the diffusion), every PMOS tap at
P_TAP (li1 down), so a trunk runs from N_TAP to P_TAP only; long met1 runs
go above the trunks (TOP, under the VPWR rail) or below them (BOT, over the
NMOS), and come down or up a free column to an mcon in a band.
"""
from .gates import BAND, P_TOP_BAR, Gate, Island

N_TAP, P_TAP = 1.50, 3.40     # tap mcons: met1 0.14 from BOT and from an input strip (3.06)
BOT, TOP = 1.00, P_TOP_BAR    # met1 channels below and above the trunks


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
    U, L = BAND["U"], BAND["L"]
    g.pin("D", 1, "L", g.pad(0, "L"))
    g.pin("GATE", 2, "L", g.pair(1, "U"), pad_band="U")
    # each inner net: its NMOS and PMOS tap joined by a bar and a trunk
    for net, n_col, p_col, trunk in (("n1", 0, 1, 0), ("n2", 4, 3, 3), ("q1", 5, 6, 6), ("q2", 9, 8, 9)):
        g.tap(n_col, "n", ys=[N_TAP])
        g.tap(p_col, "p", ys=[P_TAP])
        other, y = (p_col, P_TAP) if trunk == n_col else (n_col, N_TAP)
        g.bar(net, y, min(trunk, other), max(trunk, other))
        g.vert(net, trunk, N_TAP, P_TAP)
    # n1 over the top to column 4, down to band U: gates 3 and 5
    g.vert("n1", 0, P_TAP, TOP)
    g.bar("n1", TOP, 0, 4)
    g.vert("n1", 4, TOP, U)
    g.via("n1", 4, "U")
    g.li("U", g.pad(3, "U"), g.pad(5, "U"))
    # n2 under the bottom to column 7, up to band L: gate 6
    g.vert("n2", 3, BOT, N_TAP)
    g.bar("n2", BOT, 3, 7)
    g.vert("n2", 7, BOT, L)
    g.via("n2", 7, "L")
    g.li("L", g.cols[7], g.pad(6, "L"))
    # q1 across the middle in band U height to column 8: gate 7
    g.bar("q1", U, 6, 8)
    g.via("q1", 8, "U")
    g.li("U", g.cols[8], g.pad(7, "U"))
    # q2 over the top to column 5, down to band L: gate 4; and in band L to the inverter
    g.vert("q2", 9, P_TAP, TOP)
    g.bar("q2", TOP, 5, 9)
    g.vert("q2", 5, TOP, L)
    g.via("q2", 5, "L")
    g.li("L", g.cols[5], g.pad(4, "L"))
    g.via("q2", 9, "L")
    g.li("L", g.cols[9], g.pad(8, "L"))
    yn, yp = g.tap(11, "n"), g.tap(11, "p")
    g.vert("Q", 11, yn[0], yp[0])
    return g.finish()


PLANS = {"DLXTP": dlxtp}
