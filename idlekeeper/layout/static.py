"""Static CMOS layouts: inverter chains (INV, BUF), tie cells, TAP and FILL."""
from ..template import row as T
from . import mos
from .frame import draw_frame
from .mos import H, col_x, gate_x

NPC_Y = (T.GATE_CONTACT_TRACKS[0] - H - 0.1, T.GATE_CONTACT_TRACKS[-1] + H + 0.1)  # licon.15
OUT_BAR_Y = T.CHANNEL_TRACKS[2]


def _plan(stages):
    """Column ranges per stage.  A stage shares its first column with the
    previous stage when that one ended on a source column and both have the
    same finger widths (a width step beside a gate breaks poly.4 or poly.7);
    otherwise it starts two columns on (difftap.3)."""
    spans, col = [], 0
    for k, st in enumerate(stages):
        if k:
            prev0, prev1 = spans[-1]
            same = (stages[k - 1].wn, stages[k - 1].wp) == (st.wn, st.wp)
            col = prev1 if (prev1 - prev0) % 2 == 0 and same else prev1 + 2
        spans.append((col, col + st.nf))
    return spans


def inverter_chain(cell, stages, inp, out):
    spans = _plan(stages)
    sites = spans[-1][1] + 2
    W = draw_frame(cell, sites)
    cell.add("npc", 0, NPC_Y[0], W, NPC_Y[1])
    drains = []  # per stage: list of (x, n mcons, p mcons)
    for k, (st, (c0, c1)) in enumerate(zip(stages, spans)):
        ny, py = mos.n_rows(st.wn), mos.p_rows(st.wp)
        mos.diff_island(cell, c0, c1, *ny)
        mos.diff_island(cell, c0, c1, *py)
        for c in range(c0, c1):
            mos.gate(cell, c, ny[0], py[1])
        track = T.GATE_CONTACT_TRACKS[k % 2]
        gx = [gate_x(c) for c in range(c0, c1)]
        if st.nf > 1:
            cell.add("poly", gx[0] - mos.GATE_HALF, track - mos.PAD_HY, gx[-1] + mos.GATE_HALF, track + mos.PAD_HY)
        pad_x = gx[0] if k == 0 else gx[-1]
        mos.gate_contact(cell, pad_x, track)
        if k == 0:
            cell.add_pin(inp, "li1", gx[0] - T.SITE_W / 2, track - H, gx[-1] + T.SITE_W / 2, track + H, "input")
        else:
            xd = drains[k - 1][-1][0]
            mos.mcon(cell, xd, track)
            cell.add("li1", xd - H, track - H, pad_x, track + H)
        ds = []
        for c in range(c0, c1 + 1):
            x = col_x(c)
            is_drain = (c - c0) % 2 == 1
            (nlo, nhi), nm = mos.column_contacts(cell, c, *ny, +1, is_drain)
            (plo, phi), pm = mos.column_contacts(cell, c, *py, -1, is_drain)
            if is_drain:
                cell.add("li1", x - H, nlo, x + H, nhi)
                cell.add("li1", x - H, plo, x + H, phi)
                ds.append((x, nm, pm))
            else:
                cell.add("li1", x - H, 0, x + H, nhi)
                cell.add("li1", x - H, plo, x + H, T.HEIGHT)
        drains.append(ds)
    # drains: met1 N->P per column, joined by a met1 bar when there are several
    for k, ds in enumerate(drains):
        net = out if k == len(drains) - 1 else None
        for x, nm, pm in ds:
            y0, y1 = min(nm) - H - mos.M1_MCON_END, max(pm) + H + mos.M1_MCON_END
            _m1(cell, net, x - mos.M1_HX, y0, x + mos.M1_HX, y1)
        if len(ds) > 1:
            _m1(cell, net, ds[0][0] - mos.M1_HX, OUT_BAR_Y - 0.1, ds[-1][0] + mos.M1_HX, OUT_BAR_Y + 0.1)
    return cell


def _m1(cell, pin, x0, y0, x1, y1):
    if pin:
        cell.add_pin(pin, "met1", x0, y0, x1, y1, "output")
    else:
        cell.add("met1", x0, y0, x1, y1)


def tie(cell, st, high):
    """TIEHI (high=True): diode NMOS holds the PMOS gate low; TIELO mirrors it."""
    W = draw_frame(cell, 3)
    cell.add("npc", 0, NPC_Y[0], W, NPC_Y[1])
    ny, py = mos.n_rows(st.wn), mos.p_rows(st.wp)
    mos.diff_island(cell, 0, 1, *ny)
    mos.diff_island(cell, 0, 1, *py)
    mos.gate(cell, 0, ny[0], py[1])
    gx, xd = gate_x(0), col_x(1)
    track = T.GATE_CONTACT_TRACKS[0 if high else 1]
    mos.gate_contact(cell, gx, track)
    (nlo, nhi), _ = mos.column_contacts(cell, 0, *ny, +1, False)
    cell.add("li1", col_x(0) - H, 0, col_x(0) + H, nhi)
    (plo, phi), _ = mos.column_contacts(cell, 0, *py, -1, False)
    cell.add("li1", col_x(0) - H, plo, col_x(0) + H, T.HEIGHT)
    (nlo, nhi), _ = mos.column_contacts(cell, 1, *ny, +1, False)
    (plo, phi), _ = mos.column_contacts(cell, 1, *py, -1, False)
    if high:   # N drain up to the gate pad (diode); P drain is the pin
        cell.add("li1", xd - H, nlo, xd + H, track + H)
        cell.add("li1", gx, track - H, xd + H, track + H)
        cell.add_pin("HI", "li1", xd - H, plo, xd + H, phi, "output")
    else:      # P drain down to the gate pad (diode); N drain is the pin
        cell.add("li1", xd - H, track - H, xd + H, phi)
        cell.add("li1", gx, track - H, xd + H, track + H)
        cell.add_pin("LO", "li1", xd - H, nlo, xd + H, nhi, "output")
    return cell


def tap(cell):
    """One site: p-tap over VGND, n-tap under VPWR.  Each sits in an implant
    island of the opposite kind that keeps 0.38 (nsd.1/psd.1) from the row
    edge, so no two taps in neighbouring rows can meet corner to corner."""
    W = draw_frame(cell, 1, implants=False)
    x = W / 2
    edge, island = 0.38, 1.12                # implant strip at the rail, island height
    enc = 0.125                              # nsd.5b / psd.5b
    ptap = (edge + enc, edge + island - enc)
    ntap = (T.HEIGHT - edge - island + enc, T.HEIGHT - edge - enc)
    cell.add("nsdm", 0, 0, W, edge)
    cell.add("psdm", 0, edge, W, edge + island)
    cell.add("nsdm", 0, edge + island, W, T.MID)
    cell.add("psdm", 0, T.MID, W, T.HEIGHT - edge - island)
    cell.add("nsdm", 0, T.HEIGHT - edge - island, W, T.HEIGHT - edge)
    cell.add("psdm", 0, T.HEIGHT - edge, W, T.HEIGHT)
    cell.add("hvtp", 0, T.MID, W, T.HEIGHT)
    for y0, y1 in (ptap, ntap):
        cell.add("tap", x - H, y0, x + H, y1)
        ys = mos.contact_centres(y0 + 0.06, y1 - 0.06)   # licon.7: 0.12 at the tap ends
        for y in ys:
            cell.add("licon1", x - H, y - H, x + H, y + H)
    cell.add("li1", x - H, 0, x + H, ptap[1] + 0.02)
    cell.add("li1", x - H, ntap[0] - 0.02, x + H, T.HEIGHT)
    return cell


def fill(cell, sites):
    draw_frame(cell, sites)
    return cell
