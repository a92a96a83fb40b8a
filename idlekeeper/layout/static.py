"""Static CMOS layouts: inverter chains (INV, BUF, CLKBUF, DLYCLK), tie cells,
TAP and FILL.

Static stages use the whole height of the row (docs/template.md, "Static stages"):
NMOS fingers grow up from STATIC_N_Y0, PMOS fingers down from STATIC_P_Y1, each as
tall as the sizing asks up to STATIC_N_W_MAX / STATIC_P_W_MAX; one poly gate runs
from N to P; the gate contacts sit in two bands between the N and the P diffusion
(STATIC_GATE_Y), stage k in band k % 2, so the link from one stage's drain to the
next stage's gate (li1 in the next stage's band) never meets the contact of the
stage it passes.  Columns are on a 0.43 gate pitch, not on the 0.46 site grid.
"""
import itertools
import math
from dataclasses import dataclass

from ..template import row as T
from . import mos
from .frame import draw_frame
from .mos import H

LI_END = 0.08                    # li.5: li past a licon on two opposite sides
M1_END = 0.06                    # m1.5: met1 past an mcon on two opposite sides
GATE_HALF = 0.075                # poly.1a / 2
ENDCAP = 0.13                    # poly.8
NPC_ENC = 0.10                   # licon.15
PAD_SHIFT = 0.03                 # licon off the gate centre, away from a gate 0.43 away (poly.2)
CUT_PITCH = 0.34                 # licon.1 + licon.2
P_CUT_TOP = T.HEIGHT - T.RAIL_LI_W / 2 - 0.17 - LI_END   # 5.105: li of the top licon 0.17 below the rail li
M1_LO = T.RAIL_M1_W / 2 + 0.14                # met1 of a drain 0.14 above the VGND rail (m1.2)
M1_HI = T.HEIGHT - T.RAIL_M1_W / 2 - 0.14


def _snap(v):
    return round(round(v / 0.005) * 0.005, 3)


@dataclass
class Placed:
    """One stage placed on the column grid (x relative until offset)."""
    nf: int
    wn: float
    wp: float
    kinds: list          # 'S' / 'D' per column
    cols: list           # column centres
    gates: list          # gate centres
    share_left: float = 0.0    # gate pitch to the previous stage across a shared column (0: none)
    share_right: float = 0.0


def _kinds(nf, first):
    other = "D" if first == "S" else "S"
    return [first if i % 2 == 0 else other for i in range(nf + 1)]


def _lay(stages, firsts):
    """Columns and gates of every stage for one choice of first-column kinds.
    A stage shares its first column with the previous stage's last when both
    are sources (on the 0.43 pitch when the finger heights agree, else on
    STATIC_STEP_PITCH); otherwise it starts a new island 0.27 on (difftap.3)."""
    placed = []
    for k, (st, first) in enumerate(zip(stages, firsts)):
        kinds = _kinds(st.nf, first)
        prev = placed[-1] if placed else None
        if prev and prev.kinds[-1] == "S" and first == "S":
            same = (prev.wn, prev.wp) == (st.wn, st.wp)
            pitch = T.STATIC_GATE_PITCH if same else T.STATIC_STEP_PITCH
            prev.share_right = pitch
            cols, g = [prev.cols[-1]], prev.gates[-1] + pitch
        else:
            c0 = 0.0 if not prev else prev.cols[-1] + 2 * T.STATIC_END + 0.27
            cols, g, pitch = [c0], c0 + T.STATIC_GATE_PITCH / 2, 0.0
        gates = []
        for i in range(st.nf):
            gates.append(_snap(g))
            cols.append(_snap(g + T.STATIC_GATE_PITCH / 2))
            g += T.STATIC_GATE_PITCH
        placed.append(Placed(st.nf, st.wn, st.wp, kinds, [_snap(c) for c in cols], gates, share_left=pitch))
    return placed


def plan(stages):
    """The narrowest arrangement: (sites, placed stages).  Ties go to a first
    stage that starts with a source column (its input pin is then reached
    from the left, away from any drain met1)."""
    best = None
    for firsts in itertools.product("SD", repeat=len(stages)):
        placed = _lay(stages, firsts)
        span = placed[-1].cols[-1] - placed[0].cols[0] + 2 * T.STATIC_END
        sites = math.ceil((span + 2 * T.STATIC_EDGE) / T.SITE_W - 1e-9)
        key = (sites, firsts[0] != "S", firsts)
        if best is None or key < best[0]:
            best = (key, sites, placed, span)
    _, sites, placed, span = best
    W = T.width_for_sites(sites)
    off = _snap(T.STATIC_EDGE + T.STATIC_END + (W - 2 * T.STATIC_EDGE - span) / 2)
    for p in placed:
        p.cols = [_snap(c + off) for c in p.cols]
        p.gates = [_snap(g + off) for g in p.gates]
    return sites, placed


def cut_centres(lo, hi):
    """licon centres between lo and hi (cut edges), 0.34 pitch, group centred."""
    n = math.floor((hi - lo - mos.CONTACT + 1e-9) / CUT_PITCH) + 1
    if n < 1:
        raise ValueError(f"no room for a licon in {lo}..{hi}")
    first = lo + H + (hi - lo - mos.CONTACT - (n - 1) * CUT_PITCH) / 2
    first = _snap(first)
    return [round(first + i * CUT_PITCH, 3) for i in range(n)]


def _n_range(wn):
    return T.STATIC_N_Y0, round(T.STATIC_N_Y0 + wn, 3)


def _p_range(wp):
    return round(T.STATIC_P_Y1 - wp, 3), T.STATIC_P_Y1


def _column(cell, x, nmos, kind, cut_lo, cut_hi):
    """licons, li1 and (drains) mcons of one diffusion column; sources run li1
    to their rail (kind 'S'); kind '-': neither.  Returns (mcon centres, li1 y-range)."""
    ys = cut_centres(cut_lo, cut_hi)
    for y in ys:
        cell.add("licon1", x - H, y - H, x + H, y + H)
    ms = []
    if kind == "D":
        toward = 1 if nmos else -1
        ms = [_snap((a + b) / 2) for a, b in list(zip(ys, ys[1:]))[::2]] or [_snap(ys[0] + toward * 2 * H)]
        for m in ms:
            mos.mcon(cell, x, m)
    lo = min(min(ys) - H - LI_END, min(ms, default=9) - H)
    hi = max(max(ys) + H + LI_END, max(ms, default=-9) + H)
    if kind == "S":
        lo, hi = (min(lo, 0), hi) if nmos else (lo, max(hi, T.HEIGHT))
    cell.add("li1", x - H, _snap(lo), x + H, _snap(hi))
    return ms, (_snap(lo), _snap(hi))


def _cut_range(wn_or_wp, nmos):
    if nmos:
        y0, y1 = _n_range(wn_or_wp)
        return y0 + 0.06, y1 - 0.06
    y0, y1 = _p_range(wn_or_wp)
    return y0 + 0.06, min(y1 - 0.06, P_CUT_TOP)


def _m1(cell, pin, x0, y0, x1, y1):
    if pin:
        cell.add_pin(pin, "met1", x0, y0, x1, y1, "output")
    else:
        cell.add("met1", x0, y0, x1, y1)


def _diffusion(cell, placed):
    """Diffusion rectangles: one per stage and device type; at a shared column
    with a height step the shorter stage's rectangle runs on under the taller
    stage's gate and the taller one starts 0.25 before its gate (poly.7), which
    is 0.075 from the shorter stage's gate (poly.4)."""
    for k, p in enumerate(placed):
        for nmos in (True, False):
            y0, y1 = _n_range(p.wn) if nmos else _p_range(p.wp)
            h = p.wn if nmos else p.wp
            x0, x1 = p.cols[0] - T.STATIC_END, p.cols[-1] + T.STATIC_END
            if p.share_left:
                q = placed[k - 1]
                hq = q.wn if nmos else q.wp
                if h > hq:
                    x0 = p.gates[0] - GATE_HALF - 0.25
                elif h < hq:
                    x0 = q.gates[-1]
            if p.share_right:
                q = placed[k + 1]
                hq = q.wn if nmos else q.wp
                if h > hq:
                    x1 = p.gates[-1] + GATE_HALF + 0.25
                elif h < hq:
                    x1 = q.gates[0]
            cell.add("diff", _snap(x0), y0, _snap(x1), y1)


def inverter_chain(cell, stages, inp, out):
    """A chain of inverting stages, stage k driving stage k+1; `inp` drives the
    first, the last drives `out`."""
    sites, placed = plan(stages)
    draw_frame(cell, sites)
    _diffusion(cell, placed)
    pads = []
    for k, p in enumerate(placed):
        band = T.STATIC_GATE_Y[k % 2]
        for g in p.gates:
            cell.add("poly", g - GATE_HALF, T.STATIC_N_Y0 - ENDCAP, g + GATE_HALF, T.STATIC_P_Y1 + ENDCAP)
        # contact on the first gate, shifted away from a gate of another stage 0.43 away
        shift = 0.0
        if p.share_left == T.STATIC_GATE_PITCH:
            shift = PAD_SHIFT
        elif p.nf == 1 and p.share_right == T.STATIC_GATE_PITCH:
            shift = -PAD_SHIFT
        xc = _snap(p.gates[0] + shift)
        mos.gate_contact(cell, xc, band)
        pads.append((xc, band))
        if p.nf > 1:
            cell.add("poly", min(xc - mos.PAD_HX, p.gates[0] - GATE_HALF), band - mos.PAD_HY,
                     p.gates[-1] + GATE_HALF, band + mos.PAD_HY)
    xs = [x for x, _ in pads]
    ys = [y for _, y in pads]
    cell.add("npc", _snap(min(xs) - H - NPC_ENC), _snap(min(ys) - H - NPC_ENC),
             _snap(max(xs) + H + NPC_ENC), _snap(max(ys) + H + NPC_ENC))

    # input pin, drawn before the output (pin order: input, then output): a met1
    # strip over a source column of stage 0 (a column with no met1 of its own,
    # 0.2 from any drain met1), on an mcon over li1 that runs in the band to the
    # contact; the li1 over the contact is a pin shape too.  A D-first stage 0
    # puts the strip between two drain columns: reached from met2 (via1 keeps
    # 0.185 from the drain met1).
    p = placed[0]
    xa = p.cols[0] if p.kinds[0] == "S" else p.cols[1]
    xc, band = pads[0]
    cell.add_pin(inp, "li1", xc - H - LI_END, band - H, xc + H + LI_END, band + H, "input")
    cell.add("li1", _snap(min(xa, xc) - H), band - H, _snap(max(xa, xc) + H), band + H)
    cell.add("li1", xa - H, _snap(min(band, T.STATIC_PIN_Y) - H), xa + H, _snap(max(band, T.STATIC_PIN_Y) + H))
    mos.mcon(cell, xa, T.STATIC_PIN_Y)
    cell.add_pin(inp, "met1", xa - mos.M1_HX, T.STATIC_PIN_M1_Y[0], xa + mos.M1_HX, T.STATIC_PIN_M1_Y[1], "input")

    # columns: a shared column belongs to the stage on its left
    drains = []
    for k, p in enumerate(placed):
        ds = []
        for i, (x, kind) in enumerate(zip(p.cols, p.kinds)):
            if i == 0 and p.share_left:
                continue
            nlo, nhi = _cut_range(p.wn, True)
            plo, phi = _cut_range(p.wp, False)
            if i == len(p.cols) - 1 and p.share_right:
                q = placed[k + 1]
                nlo, nhi = _cut_range(min(p.wn, q.wn), True)
                plo, phi = _cut_range(min(p.wp, q.wp), False)
            nm, _ = _column(cell, x, True, kind, nlo, nhi)
            pm, _ = _column(cell, x, False, kind, plo, phi)
            if kind == "D":
                ds.append((x, nm, pm))
        drains.append(ds)

    # drains: met1 N -> P per column, a met1 bar when a stage has several
    for k, ds in enumerate(drains):
        net = out if k == len(drains) - 1 else None
        for x, nm, pm in ds:
            y0 = min(nm) - H - M1_END
            y1 = max(pm) + H + M1_END
            assert y0 >= M1_LO - 1e-9 and y1 <= M1_HI + 1e-9, (y0, y1)
            _m1(cell, net, x - mos.M1_HX, _snap(y0), x + mos.M1_HX, _snap(y1))
        if len(ds) > 1:
            _m1(cell, net, ds[0][0] - mos.M1_HX, T.STATIC_BAR_Y - 0.1, ds[-1][0] + mos.M1_HX, T.STATIC_BAR_Y + 0.1)

    # links: last drain of stage k-1 -> contact of stage k, li1 in stage k's band
    for k in range(1, len(placed)):
        xd = drains[k - 1][-1][0]
        xc, band = pads[k]
        mos.mcon(cell, xd, band)
        cell.add("li1", xd - H, band - H, xc, band + H)

    return cell


def tie(cell, st, high):
    """TIEHI (high=True): a diode-connected NMOS holds the PMOS gate low, the
    PMOS drain is HI; TIELO mirrors it.  One finger: source column, gate, drain
    column; the diode's drain li1 runs up (down) to the contact in the band
    next to it."""
    sites = 3
    W = draw_frame(cell, sites)
    span = 2 * T.STATIC_END + T.STATIC_GATE_PITCH
    xs = _snap(T.STATIC_EDGE + T.STATIC_END + (W - 2 * T.STATIC_EDGE - span) / 2)
    gx, xd = _snap(xs + T.STATIC_GATE_PITCH / 2), _snap(xs + T.STATIC_GATE_PITCH)
    ny, py = _n_range(st.wn), _p_range(st.wp)
    for y0, y1 in (ny, py):
        cell.add("diff", xs - T.STATIC_END, y0, xd + T.STATIC_END, y1)
    cell.add("poly", gx - GATE_HALF, T.STATIC_N_Y0 - ENDCAP, gx + GATE_HALF, T.STATIC_P_Y1 + ENDCAP)
    band = T.STATIC_GATE_Y[1] if high else T.STATIC_GATE_Y[0]
    mos.gate_contact(cell, gx, band)
    cell.add("npc", gx - H - NPC_ENC, band - H - NPC_ENC, gx + H + NPC_ENC, band + H + NPC_ENC)
    _column(cell, xs, True, "S", *_cut_range(st.wn, True))
    _column(cell, xs, False, "S", *_cut_range(st.wp, False))
    # drain columns: no mcons (the pins are li1)
    _, (nlo, nhi) = _column(cell, xd, True, "-", *_cut_range(st.wn, True))
    _, (plo, phi) = _column(cell, xd, False, "-", *_cut_range(st.wp, False))
    if high:   # N drain up to the contact (diode); P drain is the pin
        cell.add("li1", xd - H, nhi - 0.01, xd + H, band + H)
        cell.add("li1", gx, band - H, xd + H, band + H)
        cell.add_pin("HI", "li1", xd - H, plo, xd + H, phi, "output")
    else:      # P drain down to the contact (diode); N drain is the pin
        cell.add("li1", xd - H, band - H, xd + H, plo + 0.01)
        cell.add("li1", gx, band - H, xd + H, band + H)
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
