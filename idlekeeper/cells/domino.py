"""Domino OR gates: D1 (footed), CD (footless, D2) and HS (CD with the keeper
gate driven through minimum N1/P1 on the delayed clock), after Allam et al.,
ISLPED 2000 (../shared/references/allam2000_hs_domino_mtcmos.txt).

Hand-written topology (the LVS reference) and the sizing that both the
topology and the layout take their widths from.
"""
import math
from dataclasses import asdict, dataclass

from ..tech.rules import W_MIN
from ..template.row import N_W_MAX
from .sizing import L, NMOS, NMOS_LVT, PMOS, Stage, check_drive
from .topology import SUPPLIES, Circuit

P_W_MAX_DOMINO = 1.85   # PMOS finger limit under the 2.89 contact track (licon.14)
W_PULLDOWN = 0.84       # each evaluate NMOS (lvt) of a one-device branch
W_STACK_MAX = 1.48      # widest lvt finger (diffusion from y 0.38 to 1.86)
W_PRECHARGE = 0.84      # precharge PMOS (hvt)
W_FOOT = 1.50           # D1 foot NMOS (lvt), one finger
INV_WN, INV_WP = 0.50, 1.00   # output inverter per drive unit (high-skew: X rises on evaluate)
MIN_DEVICE = (W_MIN, L)       # N1 and P1 of HS: exactly the smallest models' bin

# Keeper (W, L) per family and fan-in: the smallest keeper whose noise margin on
# the extracted cell is >= 10% VDD at the leakage-worst corner (ff, 100 C, 1.95 V).
# Chosen by `python -m idlekeeper size-keepers`, re-measured by the tests.
KEEPER = {}
DEFAULT_KEEPER = (W_MIN, L)


@dataclass(frozen=True)
class DominoSizes:
    family: str
    fanin: int
    drive: int
    w_pulldown: float
    w_precharge: float
    w_foot: float | None
    keeper: tuple | None      # (W, L); None only for damaged test copies
    inv: Stage
    n1p1: tuple | None        # HS: (W, L) of N1 and P1
    stacks: tuple = ()        # pull-down branches, top (next to dyn) first: OR = one device each

    def as_dict(self):
        d = asdict(self)
        d["inv"] = {"nf": self.inv.nf, "wn": self.inv.wn, "wp": self.inv.wp}
        return d


def output_stage(drive):
    wn, wp = INV_WN * drive, INV_WP * drive
    nf = max(math.ceil(wn / N_W_MAX - 1e-9), math.ceil(wp / P_W_MAX_DOMINO - 1e-9))
    per = lambda w: max(W_MIN, math.ceil(w / nf * 100 - 1e-9) / 100)
    return Stage(nf, per(wn), per(wp))


def or_stacks(fanin):
    return tuple((f"A{i}",) for i in range(fanin))


def sizes(family, fanin, drive, keeper=None, stacks=None):
    """stacks: the AND-OR pull-down (default: an OR of `fanin` inputs).  Every
    pull-down device gets the same width (they share one diffusion): W_PULLDOWN
    times the tallest stack, at most W_STACK_MAX."""
    check_drive(drive)
    stacks = stacks or or_stacks(fanin)
    k = keeper if keeper is not None else KEEPER.get((family, fanin), DEFAULT_KEEPER)
    if keeper == "none":
        k = None
    w_pd = min(W_STACK_MAX, round(W_PULLDOWN * max(len(s) for s in stacks), 2))
    return DominoSizes(family, sum(len(s) for s in stacks), drive, w_pd, W_PRECHARGE,
                       W_FOOT if family == "D1" else None, k, output_stage(drive),
                       MIN_DEVICE if family == "HS" else None, tuple(stacks))


def topology(family, name, sz):
    """dyn: the domino node; f: D1 foot node; kg: HS keeper gate; m<k>_<j>:
    the nodes inside pull-down stack k."""
    inputs = [p for st in sz.stacks for p in st]
    clocks = ["CLK", "CLKD"] if family == "HS" else ["CLK"]
    c = Circuit(name, inputs + clocks + ["X", *SUPPLIES])
    low = "f" if family == "D1" else "VGND"
    for k, st in enumerate(sz.stacks):   # dyn - st[0] - m<k>_1 - st[1] - ... - low
        nets = ["dyn"] + [f"m{k}_{j}" for j in range(1, len(st))] + [low]
        for j, a in enumerate(st):
            c.nmos(nets[j], a, nets[j + 1], sz.w_pulldown, NMOS_LVT)
    if family == "D1":
        c.nmos("f", "CLK", "VGND", sz.w_foot, NMOS_LVT)
    c.pmos("dyn", "CLK", "VPWR", sz.w_precharge)
    if sz.keeper:
        c.pmos("dyn", "kg" if family == "HS" else "X", "VPWR", sz.keeper[0], l=sz.keeper[1])
    for _ in range(sz.inv.nf):
        c.nmos("X", "dyn", "VGND", sz.inv.wn)
        c.pmos("X", "dyn", "VPWR", sz.inv.wp)
    if family == "HS":
        c.nmos("X", "CLKD", "kg", sz.n1p1[0], NMOS, sz.n1p1[1])
        c.pmos("kg", "CLKD", "VPWR", sz.n1p1[0], l=sz.n1p1[1])
    return c
