"""Domino OR layout (D1, CD, HS) in the 16-track template.

Left to right: the pull-down block (NMOS only; columns s d s d ... s with the
inputs between them; an AND-OR stack has contact-less columns inside it), one empty column, then one slot per control device
group, each two or more columns with an empty column between slots:

  S1  CLK   precharge PMOS (dyn | VPWR); D1 also the foot NMOS (f | VGND)
  S2  dyn   output inverter, nf fingers (VPWR/VGND | X | ...)
  S3  X/kg  keeper PMOS (dyn | VPWR)
  S4  CLKD  HS only: N1 (X | kg) and P1 (VPWR | kg)

Wiring: met1 buses over the NMOS rows (dyn at y 0.87, D1's f at 0.50, HS's X
at 0.87 right of S2), a met1 dyn bus over the PMOS rows (y 4.945), met1
verticals up the dyn (S1), X (S2 drains) and kg (S4) columns, and li1 in the
channel: gate contacts on tracks 2.21 / 2.89, routes on 2.55 (dyn) and 2.89.
"""
from ..template import row as T
from . import mos
from .frame import draw_frame
from .mos import H, M1_HX, col_x, gate_x

Y_F, Y_DYN, Y_XN = 0.50, 0.87, 0.87          # mcon centres of the NMOS-side buses
Y_PDYN = 4.945                                 # mcon centre of the PMOS-side dyn bus
Y_XP_MAX = 4.545                               # X's PMOS mcon stays below the dyn bus
ROW_LO, ROW_MID, ROW_HI = T.CHANNEL_TRACKS     # 2.21, 2.55, 2.89
PAD_LI = 0.25                                  # half width of a gate's li1 landing (li.6)
BUS_H = H + 0.03                               # met1 bus half height around an mcon (m1.4)
LVTN_ENC = 0.18                                # lvtn.3a
LVT_Y0 = 0.38   # lvt diffusion starts 0.02 higher than the row's NMOS, so its lvtn
                # (0.18 around the gates) keeps 0.2 from the row edge and 0.4 (lvtn.2)
                # from the lvtn of a flipped row below


def _pad(cell, x, row, pin=None):
    """Gate contact at (x, row); the li1 landing widened to a pin when named."""
    mos.gate_contact(cell, x, row)
    if pin:
        cell.add_pin(pin, "li1", x - PAD_LI, row - H, x + PAD_LI, row + H, "input", "clock" if pin.startswith("CLK") else "signal")


def _gate(cell, x, row, ny=None, py=None):
    """Poly from the NMOS diffusion (if any) through the pad row to the PMOS
    diffusion (if any)."""
    y0 = ny[0] - mos.ENDCAP if ny else row - mos.PAD_HY
    y1 = py[1] + mos.ENDCAP if py else row + mos.PAD_HY
    mos.gate_poly(cell, x, y0, y1)


def _bus(cell, x0, x1, y, pin=None):
    """Horizontal met1 with mcons possible at both ends (m1.5: 0.06 past them)."""
    e = H + mos.M1_MCON_END
    return mos.m1_rect(cell, x0 - e, y - BUS_H, x1 + e, y + BUS_H, pin)


def _vert(cell, x, y0, y1, pin=None):
    return mos.m1_rect(cell, x - M1_HX, y0 - H - mos.M1_MCON_END, x + M1_HX, y1 + H + mos.M1_MCON_END, pin)


def pulldown_plan(stacks):
    """(role of each column, input of each gate), left to right.  Columns are
    'low' (VGND or D1's f), 'dyn' or 'mid' (inside a stack: no contact).  From a
    low column, stack 0 runs up to dyn bottom device first, stack 1 runs back
    down, and so on, so neighbouring stacks share their end columns.  An OR
    (one device per stack) gives low dyn low dyn ..."""
    roles, gates = ["low"], []
    for k, st in enumerate(stacks):
        order = list(reversed(st)) if k % 2 == 0 else list(st)
        end = "dyn" if k % 2 == 0 else "low"
        for j, pin in enumerate(order):
            gates.append(pin)
            roles.append(end if j == len(order) - 1 else "mid")
    return roles, gates


def draw(cell, family, sz):
    n, hs, d1 = sz.fanin, family == "HS", family == "D1"
    # --- columns
    pd_cols = list(range(n + 1))
    s1 = n + 2
    s2 = s1 + 3
    s2_end = s2 + sz.inv.nf
    s3 = s2_end + 2
    s4 = s3 + 3 if hs else None
    last = (s4 + 1) if hs else (s3 + 1)
    W = draw_frame(cell, last + 2)
    cell.add("npc", 0, ROW_LO - H - 0.1, W, ROW_HI + H + 0.1)

    # --- pull-down block: NMOS only; column roles from the stacks
    roles, gates = pulldown_plan(sz.stacks)
    ny = (LVT_Y0, round(LVT_Y0 + sz.w_pulldown, 3))
    mos.diff_island(cell, 0, n, *ny)
    for i, pin in enumerate(gates):
        row = ROW_LO if i % 2 == 0 else ROW_HI
        _gate(cell, gate_x(i), row, ny=ny)
        _pad(cell, gate_x(i), row, pin=pin)
    dyn_cols = [c for c in pd_cols if roles[c] == "dyn"]
    s_cols = [c for c in pd_cols if roles[c] == "low"]   # VGND, or D1's foot node f
    for c in dyn_cols:
        mos.column(cell, c, *ny, mcon_ys=(Y_DYN,))
    for c in s_cols:
        if d1:
            mos.column(cell, c, *ny, mcon_ys=(Y_F,))
        else:
            mos.column(cell, c, *ny, to_rail=0)
    cell.add("lvtn", col_x(0) - T.SITE_W / 2, ny[0] - LVTN_ENC, col_x(n) + T.SITE_W / 2, ny[1] + LVTN_ENC)
    _bus(cell, col_x(dyn_cols[0]), col_x(s1), Y_DYN)
    if d1:
        _bus(cell, col_x(s_cols[0]), col_x(s1), Y_F)

    # --- S1: precharge PMOS (dyn | VPWR), D1 foot (f | VGND)
    py_pre = mos.p_rows(sz.w_precharge)
    mos.diff_island(cell, s1, s1 + 1, *py_pre)
    mos.column(cell, s1, *py_pre, mcon_ys=(Y_PDYN,))
    mos.column(cell, s1 + 1, *py_pre, to_rail=T.HEIGHT)
    ny_foot = None
    if d1:
        ny_foot = (LVT_Y0, round(LVT_Y0 + sz.w_foot, 3))
        mos.diff_island(cell, s1, s1 + 1, *ny_foot)
        mos.column(cell, s1, *ny_foot, mcon_ys=(Y_F,))
        mos.column(cell, s1 + 1, *ny_foot, to_rail=0)
        cell.add("lvtn", col_x(s1) - T.SITE_W / 2, ny_foot[0] - LVTN_ENC, col_x(s1 + 1) + T.SITE_W / 2, ny_foot[1] + LVTN_ENC)
    _gate(cell, gate_x(s1), ROW_LO, ny=ny_foot, py=py_pre)
    _pad(cell, gate_x(s1), ROW_LO, pin="CLK")
    mos.m1_rect(cell, col_x(s1) - M1_HX, Y_DYN - BUS_H, col_x(s1) + M1_HX, Y_PDYN + BUS_H)  # dyn up the S1 drain column

    # --- S2: output inverter, fingers VPWR|X|VPWR...
    inv = sz.inv
    ny_i, py_i = mos.n_rows(inv.wn), mos.p_rows(inv.wp)
    mos.diff_island(cell, s2, s2_end, *ny_i)
    mos.diff_island(cell, s2, s2_end, *py_i)
    gxs = [gate_x(c) for c in range(s2, s2_end)]
    for x in gxs:
        _gate(cell, x, ROW_LO, ny=ny_i, py=py_i)
    if inv.nf > 1:
        cell.add("poly", gxs[0] - mos.GATE_HALF, ROW_LO - mos.PAD_HY, gxs[-1] + mos.GATE_HALF, ROW_LO + mos.PAD_HY)
    mos.gate_contact(cell, gxs[0], ROW_LO)
    # dyn from the inverter gate: li1 up to 2.55 and left to the dyn column of S1
    cell.add("li1", gxs[0] - H, ROW_LO - H, gxs[0] + H, ROW_MID + H)
    cell.add("li1", col_x(s1) - H, ROW_MID - H, gxs[0] + H, ROW_MID + H)
    mos.mcon(cell, col_x(s1), ROW_MID)
    x_cols = []
    y_xp = min(Y_XP_MAX, py_i[0] + mos.LICON_DIFF_END + H)
    for c in range(s2, s2_end + 1):
        if (c - s2) % 2:
            mos.column(cell, c, *ny_i, mcon_ys=(Y_XN,))
            mos.column(cell, c, *py_i, mcon_ys=(y_xp,))
            x_cols.append(c)
        else:
            mos.column(cell, c, *ny_i, to_rail=0)
            mos.column(cell, c, *py_i, to_rail=T.HEIGHT)
    for c in x_cols:
        _vert(cell, col_x(c), Y_XN, y_xp, pin="X")
    if len(x_cols) > 1:
        _bus(cell, col_x(x_cols[0]), col_x(x_cols[-1]), ROW_MID, pin="X")
    x_last = col_x(x_cols[-1])

    # --- S3: keeper PMOS (dyn | VPWR), gate X (D1, CD) or kg (HS), contact on 2.89
    if sz.keeper:
        wk, lk = sz.keeper
        if abs(lk - mos.GATE_HALF * 2) > 1e-9:
            raise ValueError(f"keeper: layout draws L = 0.15 only, got {lk}")
        py_k = mos.p_rows(wk)
        mos.diff_island(cell, s3, s3 + 1, *py_k)
        mos.column(cell, s3, *py_k, mcon_ys=(Y_PDYN,))
        mos.column(cell, s3 + 1, *py_k, to_rail=T.HEIGHT)
        _gate(cell, gate_x(s3), ROW_HI, py=py_k)
        mos.gate_contact(cell, gate_x(s3), ROW_HI)
        _bus(cell, col_x(s1), col_x(s3), Y_PDYN)   # dyn over the PMOS rows
    else:
        _bus(cell, col_x(s1), col_x(s1), Y_PDYN)   # (keeper-less test copies) m1.5 around the mcon
    if not hs and sz.keeper:
        # X to the keeper gate along 2.89
        mos.mcon(cell, x_last, ROW_HI)
        cell.add("li1", x_last - H, ROW_HI - H, gate_x(s3) + H, ROW_HI + H)

    # --- S4 (HS): N1 (X | kg), P1 (VPWR | kg) on CLKD; kg to the keeper gate on 2.89
    if hs:
        w1, _ = sz.n1p1
        ny1, py1 = mos.n_rows(w1), mos.p_rows(w1)
        mos.diff_island(cell, s4, s4 + 1, *ny1)
        mos.diff_island(cell, s4, s4 + 1, *py1)
        mos.column(cell, s4, *ny1, mcon_ys=(Y_XN,))
        mos.column(cell, s4, *py1, to_rail=T.HEIGHT)
        mos.column(cell, s4 + 1, *ny1, mcon_ys=(Y_XN,))
        y_kp = py1[0] - H                       # just below the one-contact diffusion
        mos.column(cell, s4 + 1, *py1, mcon_ys=(y_kp,))
        _gate(cell, gate_x(s4), ROW_LO, ny=ny1, py=py1)
        _pad(cell, gate_x(s4), ROW_LO, pin="CLKD")
        _vert(cell, col_x(s4 + 1), Y_XN, y_kp)
        _bus(cell, x_last, col_x(s4), Y_XN, pin="X")   # X to N1
        mos.mcon(cell, col_x(s4 + 1), ROW_HI)
        if sz.keeper:
            cell.add("li1", gate_x(s3) - H, ROW_HI - H, col_x(s4 + 1) + H, ROW_HI + H)
        cell.labels.append(("kg", "li1", gate_x(s3), ROW_HI))
    cell.labels.append(("dyn", "li1", col_x(s1), ROW_MID))
    if d1:
        cell.labels.append(("f", "li1", col_x(s1), Y_F))
    return cell
