"""Drawing primitives for transistors on the column grid of the template.

Diffusion columns (source/drain contacts) sit at x = (c+1)*0.46; gates between
them at x + 0.23.  NMOS grow up from N_DIFF_Y0, PMOS down from P_DIFF_Y1.
"""
import math

from ..tech.rules import POLY_ENDCAP, CONTACT, LICON_DIFF_END, LI_LICON_END, M1_MCON_END, POLY_LICON_END
from ..template import row as T

H = CONTACT / 2            # 0.085
DIFF_END = H + LICON_DIFF_END   # 0.145: diff past a contact column centre
ENDCAP = POLY_ENDCAP
GATE_HALF = 0.075          # poly.1a / 2
PAD_HX = H + POLY_LICON_END   # poly pad half width (licon.8a on the sides)
PAD_HY = H + 0.05          # licon.8
M1_HX = H + 0.03           # m1.4


def col_x(c):
    return round((c + 1) * T.SITE_W, 3)


def gate_x(c):
    """Gate between column c and c+1."""
    return round(col_x(c) + T.SITE_W / 2, 3)


def n_rows(w):
    return T.N_DIFF_Y0, round(T.N_DIFF_Y0 + w, 3)


def p_rows(w):
    return round(T.P_DIFF_Y1 - w, 3), T.P_DIFF_Y1


def contact_centres(y0, y1):
    """licon centres in a diffusion column y0..y1 (pitch 0.34, group centred)."""
    span = y1 - y0 - 2 * LICON_DIFF_END
    n = max(1, math.floor((span - CONTACT) / (2 * CONTACT) + 1e-9) + 1)
    used = n * CONTACT + (n - 1) * CONTACT
    first = y0 + LICON_DIFF_END + (span - used) / 2 + H
    return [_snap(first + i * 2 * CONTACT) for i in range(n)]


def _snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def diff_island(cell, c0, c1, y0, y1):
    cell.add("diff", col_x(c0) - DIFF_END, y0, col_x(c1) + DIFF_END, y1)


def gate(cell, c, y0, y1):
    x = gate_x(c)
    cell.add("poly", x - GATE_HALF, y0 - ENDCAP, x + GATE_HALF, y1 + ENDCAP)


def gate_contact(cell, x, y):
    """Poly pad with a licon and its li1 landing, at (x, y) in the channel."""
    cell.add("poly", x - PAD_HX, y - PAD_HY, x + PAD_HX, y + PAD_HY)
    cell.add("licon1", x - H, y - H, x + H, y + H)
    cell.add("li1", x - H - LI_LICON_END, y - H, x + H + LI_LICON_END, y + H)


def mcon(cell, x, y):
    cell.add("mcon", x - H, y - H, x + H, y + H)


def column_contacts(cell, c, y0, y1, toward, with_mcon):
    """licons down a diffusion column, li1 over them; optional mcons between them.

    toward: +1 if the column's channel side is up (NMOS), -1 if down (PMOS).
    Returns (li y-range, mcon centres).
    """
    x = col_x(c)
    ys = contact_centres(y0, y1)
    for y in ys:
        cell.add("licon1", x - H, y - H, x + H, y + H)
    ms = []
    if with_mcon:
        ms = [_snap((a + b) / 2) for a, b in list(zip(ys, ys[1:]))[::2]] or [_snap(ys[0] + toward * 2 * H)]
        for y in ms:
            mcon(cell, x, y)
    lo = min(ys + ms) - H - LI_LICON_END
    hi = max(ys + ms) + H + LI_LICON_END
    return (_snap(lo), _snap(hi)), ms


def m1_vertical(cell, x, y0, y1):
    return cell.add("met1", x - M1_HX, y0 - H - M1_MCON_END, x + M1_HX, y1 + H + M1_MCON_END)


def column(cell, c, y0, y1, mcon_ys=(), to_rail=None):
    """Contacts down one diffusion column (diffusion y0..y1): licons on a 0.34
    pitch that step around the given mcon centres, li1 over all of them, and
    optionally li1 on to a rail (to_rail = 0 or HEIGHT).  Returns the li1 y-range."""
    x = col_x(c)
    lo_lim, hi_lim = y0 + LICON_DIFF_END + H, y1 - LICON_DIFF_END - H
    ys, y = [], lo_lim
    while y <= hi_lim + 1e-9:
        clash = [m for m in mcon_ys if abs(m - y) < 2 * H - 1e-9]
        if clash:
            y = max(clash) + 2 * H
            continue
        ys.append(_snap(y))
        y += 2 * CONTACT
    if not ys:
        raise ValueError(f"column {c}: no room for a contact in diffusion {y0}..{y1} beside mcons {mcon_ys}")
    for yc in ys:
        cell.add("licon1", x - H, yc - H, x + H, yc + H)
    for m in mcon_ys:
        mcon(cell, x, m)
    cuts = ys + list(mcon_ys)
    lo = min(min(ys) - H - LI_LICON_END, min(cuts) - H)
    hi = max(max(ys) + H + LI_LICON_END, max(cuts) + H)
    if to_rail is not None:
        lo, hi = min(lo, to_rail), max(hi, to_rail)
    cell.add("li1", x - H, _snap(lo), x + H, _snap(hi))
    return _snap(lo), _snap(hi)


def gate_poly(cell, x, y0, y1, length=0.15):
    cell.add("poly", x - length / 2, y0, x + length / 2, y1)


def m1_rect(cell, x0, y0, x1, y1, pin=None, direction="output"):
    """met1 rectangle, as a pin shape when pin is given."""
    if pin:
        return cell.add_pin(pin, "met1", x0, y0, x1, y1, direction)
    return cell.add("met1", x0, y0, x1, y1)
