"""Multi-input static gates in the static rows (docs/template.md, "Static gates").

A gate is drawn as diffusion islands of columns and gate lines on the 0.43
pitch of the static stages: every gate line is one poly from the NMOS to the
PMOS, series devices share diffusion (an uncontacted column, '.'), supply
columns run li1 to their rail.  The wiring is stated per cell
(layout/gate_plans.py) in three layers that never meet by accident:

- li1 in the two gate-contact bands (y 2.10 and 2.58) carries gate nets
  sideways, under any met1;
- met1 joins the drain columns of a net: bars over the NMOS (y below 1.9) or the
  PMOS (y above 3.2), and verticals through the middle;
- an input pin is a met1 strip over a column whose middle is free (y 1.955 or
  2.04 .. 3.06), on an mcon over the input's li1 in its band, as in the
  inverter chains; its li1 over the gate contact is a pin shape too.
"""
import math
from dataclasses import dataclass

from ..template import row as T
from . import mos
from .frame import draw_frame
from .mos import H
from .static import GATE_HALF, LI_END, M1_LO, M1_HI, NPC_ENC, _cut_range, _snap, cut_centres

PITCH = T.STATIC_GATE_PITCH
ISLAND_GAP = 0.27               # difftap.3
BAND = {"U": T.STATIC_GATE_Y[0], "L": T.STATIC_GATE_Y[1]}
M1_HW = mos.M1_HX               # 0.115: met1 half width over an mcon (m1.4)
M1_CAP = H + 0.06               # 0.145: met1 past an mcon centre on two opposite sides (m1.5)
PAD_HX, PAD_HY = H + 0.05, H + 0.08   # gate pad turned on its side: 0.27 x 0.33 (licon.8, licon.8a)
BAR_HY = H + 0.05               # poly bar joining two gate lines of one net in a band
PIN_Y = T.STATIC_PIN_M1_Y       # input pin strip (2.04, 3.06)
N_LI_TOP = BAND["L"] - H - 0.17          # li.3 to the lower band's li1
P_LI_BOTTOM = BAND["U"] + H + 0.17
P_TOP_BAR = _snap(M1_HI - M1_CAP)       # 4.915: met1 over an mcon under the VPWR rail (m1.2)
N_BOT_BAR = 0.61                        # met1 bar over the lowest NMOS licon row
MCON_PITCH = 0.36                       # ct.1 + ct.2


FEED = None                             # a feed-through column in an island list


@dataclass(frozen=True)
class Island:
    """One diffusion island: gate line k lies between columns k and k+1.
    n / p: net of each column in the NMOS / PMOS row ('.': no contact)."""
    gates: tuple
    n: tuple
    p: tuple
    wn: float
    wp: float


class Gate:
    """Columns, gate lines and their wiring for one cell."""

    def __init__(self, cell, islands, output):
        """islands: Island, or FEED for a column without devices (a feed-through:
        met1 may run down it from the top channel to the bottom one)."""
        self.cell, self.output = cell, output
        self.cols, self.gx, self.col_of, self.wn, self.wp = [], [], [], [], []
        x, feed = 0.0, False
        for k, isl in enumerate(islands):
            if isl is FEED:
                self.cols.append(self.cols[-1] + PITCH)
                self.col_of.append((".", "."))
                self.wn.append(0)
                self.wp.append(0)
                feed = True
                continue
            assert len(isl.n) == len(isl.p) == len(isl.gates) + 1
            if k:
                x = self.cols[-1] + (PITCH if feed else 2 * T.STATIC_END + ISLAND_GAP)
            feed = False
            first = len(self.cols)
            for i in range(len(isl.n)):
                self.cols.append(x + i * PITCH)
                self.col_of.append((isl.n[i], isl.p[i]))
                self.wn.append(isl.wn)
                self.wp.append(isl.wp)
            self.gx += [self.cols[first + i] + PITCH / 2 for i in range(len(isl.gates))]
        span = self.cols[-1] - self.cols[0] + 2 * T.STATIC_END
        self.sites = math.ceil((span + 2 * T.STATIC_EDGE) / T.SITE_W - 1e-9)
        W = draw_frame(cell, self.sites)
        off = _snap(T.STATIC_EDGE + T.STATIC_END + (W - 2 * T.STATIC_EDGE - span) / 2)
        self.cols = [_snap(c + off) for c in self.cols]
        self.gx = [_snap(g + off) for g in self.gx]
        self.gate_net = [g for isl in islands if isl is not FEED for g in isl.gates]
        self.input_nets = set()     # nets whose every met1 shape is an input pin shape
        self.pads = []
        self.taps = {}
        self._draw_devices(islands)

    # ---- devices -------------------------------------------------------
    def _draw_devices(self, islands):
        c = 0
        for isl in islands:
            if isl is FEED:
                c += 1
                continue
            x0, x1 = self.cols[c] - T.STATIC_END, self.cols[c + len(isl.n) - 1] + T.STATIC_END
            self.cell.add("diff", _snap(x0), T.STATIC_N_Y0, _snap(x1), round(T.STATIC_N_Y0 + isl.wn, 3))
            self.cell.add("diff", _snap(x0), round(T.STATIC_P_Y1 - isl.wp, 3), _snap(x1), T.STATIC_P_Y1)
            c += len(isl.n)
        for g in self.gx:
            self.cell.add("poly", g - GATE_HALF, T.STATIC_N_Y0 - mos.ENDCAP, g + GATE_HALF, T.STATIC_P_Y1 + mos.ENDCAP)
        for i, (n, p) in enumerate(self.col_of):
            for net, nmos in ((n, True), (p, False)):
                if net in ("VGND", "VPWR"):
                    self._supply(i, nmos)

    def _licons(self, i, nmos):
        ys = cut_centres(*_cut_range(self.wn[i] if nmos else self.wp[i], nmos))
        for y in ys:
            self.cell.add("licon1", self.cols[i] - H, y - H, self.cols[i] + H, y + H)
        return ys

    def _supply(self, i, nmos):
        ys = self._licons(i, nmos)
        x = self.cols[i]
        if nmos:
            self.cell.add("li1", x - H, 0, x + H, _snap(max(ys) + H + LI_END))
        else:
            self.cell.add("li1", x - H, _snap(min(ys) - H - LI_END), x + H, T.HEIGHT)

    def tap(self, i, row, ys=None, lo=M1_LO, hi=M1_HI):
        """Contacts of a signal column in row 'n' or 'p': licons, li1 over them,
        mcons at ys (default: between every other pair of licons, within
        lo..hi) and met1 over the mcons.  Returns the mcon centres."""
        nmos = row == "n"
        net = self.col_of[i][0 if nmos else 1]
        assert net not in (".", "VGND", "VPWR"), (i, row, net)
        cuts = self._licons(i, nmos)
        if ys is None:
            ys = self._mcon_ys(cuts, lo + M1_CAP, hi - M1_CAP)
        x = self.cols[i]
        for y in ys:
            mos.mcon(self.cell, x, y)
        li0 = _snap(min(min(cuts) - H - LI_END, min(ys) - H))
        li1 = _snap(max(max(cuts) + H + LI_END, max(ys) + H))
        assert (li1 <= N_LI_TOP + 1e-9) if nmos else (li0 >= P_LI_BOTTOM - 1e-9), (self.cell.name, i, row, li0, li1)
        self.cell.add("li1", x - H, li0, x + H, li1)
        self.m1(net, x - M1_HW, min(ys) - M1_CAP, x + M1_HW, max(ys) + M1_CAP)
        self.taps[(i, row)] = ys
        return ys

    @staticmethod
    def _mcon_ys(cuts, lo, hi):
        """mcons over licons or between two, within lo..hi, at least 0.36
        apart (ct.2), from the bottom up."""
        cand = sorted(set(cuts) | {_snap((a + b) / 2) for a, b in zip(cuts, cuts[1:])})
        ys = []
        for y in cand:
            if lo - 1e-9 <= y <= hi + 1e-9 and (not ys or y - ys[-1] >= MCON_PITCH - 1e-9):
                ys.append(y)
        assert ys, (cuts, lo, hi)
        return ys

    # ---- wiring --------------------------------------------------------
    def m1(self, net, x0, y0, x1, y1):
        x0, y0, x1, y1 = (_snap(v) for v in (x0, y0, x1, y1))
        assert y0 >= M1_LO - 1e-9 and y1 <= M1_HI + 1e-9, (self.cell.name, net, y0, y1)
        if net == self.output:
            self.cell.add_pin(net, "met1", x0, y0, x1, y1, "output")
        elif net in self.input_nets:
            self.cell.add_pin(net, "met1", x0, y0, x1, y1, "input")
        else:
            self.cell.add("met1", x0, y0, x1, y1)

    def vert(self, net, i, y0, y1):
        """met1 down column i from y0 to y1 (mcon centres or bar centres)."""
        x = self.cols[i]
        self.m1(net, x - M1_HW, min(y0, y1) - M1_HW, x + M1_HW, max(y0, y1) + M1_HW)

    def bar(self, net, y, i0, i1):
        """met1 along y from column i0 to column i1 (over their mcons)."""
        self.m1(net, self.cols[i0] - M1_CAP, y - M1_HW, self.cols[i1] + M1_CAP, y + M1_HW)

    def pad(self, g, band, at=None):
        """Gate contact of gate line g in band 'U' or 'L' (at: its x on a
        poly pair, whose bar is its pad); the pad stands on its side (0.27
        wide) so it keeps poly.2 from gate lines 0.43 away on both sides."""
        y = BAND[band]
        x = self.gx[g] if at is None else at
        if at is None:
            self.cell.add("poly", x - PAD_HX, y - PAD_HY, x + PAD_HX, y + PAD_HY)
        self.cell.add("licon1", x - H, y - H, x + H, y + H)
        self.cell.add("li1", x - H - LI_END, y - H, x + H + LI_END, y + H)
        self.pads.append((x, y, self.gate_net[g]))
        return x

    def pair(self, g, band):
        """Gate lines g and g+1 (one net) joined by a poly bar in the band, one
        contact on the column between them."""
        assert self.gate_net[g] == self.gate_net[g + 1]
        y = BAND[band]
        self.cell.add("poly", self.gx[g] - GATE_HALF, y - BAR_HY, self.gx[g + 1] + GATE_HALF, y + BAR_HY)
        return self.pad(g, band, at=_snap((self.gx[g] + self.gx[g + 1]) / 2))

    def li(self, band, x0, x1):
        """li1 in a band from x0 to x1 (pad or column centres)."""
        y = BAND[band]
        self.cell.add("li1", _snap(min(x0, x1) - H - LI_END), y - H, _snap(max(x0, x1) + H + LI_END), y + H)

    def link(self, band, pad_x, i):
        """li1 in a band from a pad to an mcon on column i, ending at the mcon
        (li.5 asks the 0.08 only past the pad's licon): it keeps 0.18 from a
        poly pair's pad on the next column."""
        y, x, sign = BAND[band], self.cols[i], (1 if self.cols[i] > pad_x else -1)
        a, b = pad_x - sign * (H + LI_END), x + sign * H
        self.cell.add("li1", _snap(min(a, b)), y - H, _snap(max(a, b)), y + H)

    def via(self, net, i, band):
        """An mcon on the band's li1 over column i, with its met1."""
        y, x = BAND[band], self.cols[i]
        mos.mcon(self.cell, x, y)
        self.m1(net, x - M1_HW, y - M1_CAP, x + M1_HW, y + M1_CAP)

    def pin(self, net, i, band, pad_x, pad_band=None):
        """Input pin: li1 in the band from the pad to column i, an mcon there
        and a met1 strip over the column; the pad's li1 is a pin shape too.
        pad_band: the pad's band when it is not the mcon's (li1 then runs up
        or down column i from one band to the other)."""
        y, x = BAND[band], self.cols[i]
        yp = BAND[pad_band or band]
        self.li(pad_band or band, pad_x, x)
        if yp != y:
            self.cell.add("li1", x - H, min(y, yp) - H, x + H, max(y, yp) + H)
        mos.mcon(self.cell, x, y)
        self.cell.add_pin(net, "li1", _snap(pad_x - H - LI_END), yp - H, _snap(pad_x + H + LI_END), yp + H, "input")
        self.cell.add_pin(net, "met1", x - M1_HW, min(PIN_Y[0], y - M1_CAP), x + M1_HW, max(PIN_Y[1], y + M1_CAP), "input")

    def finish(self):
        """npc over every gate contact (licon.15), kept inside the cell."""
        xs = [x for x, _, _ in self.pads]
        ys = [y for _, y, _ in self.pads]
        self.cell.add("npc", _snap(min(xs) - H - NPC_ENC), _snap(min(ys) - H - NPC_ENC),
                      _snap(max(xs) + H + NPC_ENC), _snap(max(ys) + H + NPC_ENC))
        return self.cell
