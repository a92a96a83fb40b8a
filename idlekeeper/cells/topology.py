"""Hand-written transistor topologies (the LVS reference).  Sizes come from
cells/sizing.py; nothing here is read back from a layout."""
from dataclasses import dataclass, field

from .sizing import L, NMOS, PMOS

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float = L


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nmos(self, d, g, s, w, model=NMOS, l=L):
        self.devices.append(Device(f"MN{len(self.devices)}", model, d, g, s, "VNB", w, l))

    def pmos(self, d, g, s, w, model=PMOS, l=L):
        self.devices.append(Device(f"MP{len(self.devices)}", model, d, g, s, "VPB", w, l))


def static_chain(name, stages, inp, out, inner="n"):
    """Inverter chain: stage k drives the next; fingers are parallel devices."""
    c = Circuit(name, [inp, out, *SUPPLIES])
    nets = [inp] + [f"{inner}{k}" for k in range(len(stages) - 1)] + [out]
    for k, st in enumerate(stages):
        for _ in range(st.nf):
            c.nmos(nets[k + 1], nets[k], "VGND", st.wn)
            c.pmos(nets[k + 1], nets[k], "VPWR", st.wp)
    return c


def tiehi(name, st):
    """HI from a PMOS whose gate is held low by a diode-connected NMOS."""
    c = Circuit(name, ["HI", *SUPPLIES])
    c.nmos("lo", "lo", "VGND", st.wn)
    c.pmos("HI", "lo", "VPWR", st.wp)
    return c


def tielo(name, st):
    """LO from an NMOS whose gate is held high by a diode-connected PMOS."""
    c = Circuit(name, ["LO", *SUPPLIES])
    c.pmos("hi", "hi", "VPWR", st.wp)
    c.nmos("LO", "hi", "VGND", st.wn)
    return c


def empty(name):
    return Circuit(name, list(SUPPLIES))


# Static gates: sz is a sizing.Stage; every device has sz.nf fingers, and
# each finger of a series stack has its own inner node (the layout draws x2 as
# two mirrored stacks).  Series order: the input named first sits next to the
# output.  The add_* functions put one gate's devices into a circuit (inner
# nodes named with `tag`), so that XOR2, XNOR2 and MUX2 are written from them.

def add_nand2(c, sz, a, b, out, tag="n"):
    for f in range(sz.nf):
        c.nmos(out, a, f"{tag}{f}", sz.wn)
        c.nmos(f"{tag}{f}", b, "VGND", sz.wn)
        c.pmos(out, a, "VPWR", sz.wp)
        c.pmos(out, b, "VPWR", sz.wp)


def add_nor2(c, sz, a, b, out, tag="p"):
    for f in range(sz.nf):
        c.nmos(out, a, "VGND", sz.wn)
        c.nmos(out, b, "VGND", sz.wn)
        c.pmos(out, a, f"{tag}{f}", sz.wp)
        c.pmos(f"{tag}{f}", b, "VPWR", sz.wp)


def add_aoi21(c, sz, a1, a2, b1, out, tag="n", k="k"):
    """out = !((a1 & a2) | b1): NMOS a1-a2 stack beside b1; PMOS a1 || a2 from VPWR to k, then b1."""
    for f in range(sz.nf):
        c.nmos(out, a1, f"{tag}{f}", sz.wn)
        c.nmos(f"{tag}{f}", a2, "VGND", sz.wn)
        c.nmos(out, b1, "VGND", sz.wn)
        c.pmos(k, a1, "VPWR", sz.wp)
        c.pmos(k, a2, "VPWR", sz.wp)
        c.pmos(out, b1, k, sz.wp)


def add_oai21(c, sz, a1, a2, b1, out, tag="m", k="k"):
    """out = !((a1 | a2) & b1): NMOS a1 || a2 from VGND to k, then b1; PMOS a1-a2 stack beside b1."""
    for f in range(sz.nf):
        c.nmos(k, a1, "VGND", sz.wn)
        c.nmos(k, a2, "VGND", sz.wn)
        c.nmos(out, b1, k, sz.wn)
        c.pmos(out, a1, f"{tag}{f}", sz.wp)
        c.pmos(f"{tag}{f}", a2, "VPWR", sz.wp)
        c.pmos(out, b1, "VPWR", sz.wp)


def add_nand3(c, sz, a, b, cc, out, tag="n"):
    """NMOS stack out-a-b-cc-VGND, three PMOS from VPWR to out."""
    for f in range(sz.nf):
        c.nmos(out, a, f"{tag}{f}a", sz.wn)
        c.nmos(f"{tag}{f}a", b, f"{tag}{f}b", sz.wn)
        c.nmos(f"{tag}{f}b", cc, "VGND", sz.wn)
        for g in (a, b, cc):
            c.pmos(out, g, "VPWR", sz.wp)


def add_inv(c, st, a, out):
    for _ in range(st.nf):
        c.nmos(out, a, "VGND", st.wn)
        c.pmos(out, a, "VPWR", st.wp)


def _gate(add, pins):
    def circuit(name, sz):
        c = Circuit(name, [*pins, *SUPPLIES])
        add(c, sz, *pins)
        return c
    return circuit


GATES = {"NAND2": _gate(add_nand2, ("A", "B", "Y")), "NOR2": _gate(add_nor2, ("A", "B", "Y")),
         "AOI21": _gate(add_aoi21, ("A1", "A2", "B1", "Y")), "OAI21": _gate(add_oai21, ("A1", "A2", "B1", "Y"))}


def xor2(name, sz, out="X"):
    """out = A ^ B: n1 = NOR2(A, B), out = AOI21(A1=A, A2=B, B1=n1) (sz: the
    two stages' sizes); with a third size, an inverter after it."""
    return _two_level(name, sz, add_nor2, add_aoi21, out)


def xnor2(name, sz, out="Y"):
    """out = !(A ^ B): n1 = NAND2(A, B), out = OAI21(A1=A, A2=B, B1=n1)."""
    return _two_level(name, sz, add_nand2, add_oai21, out)


def _two_level(name, sz, first, second, out):
    c = Circuit(name, ["A", "B", out, *SUPPLIES])
    core = out if len(sz) == 2 else "o"
    first(c, sz[0], "A", "B", "n1", tag="p")
    second(c, sz[1], "A", "B", "n1", core, tag="n")
    if len(sz) == 3:
        add_inv(c, sz[2], core, out)
    return c


def mux2(name, sz):
    """X = S ? A1 : A0: Sb = !S, m = AOI22(A0 & Sb, A1 & S), X = !m.
    sz: (S inverter, AOI22 devices, output inverter)."""
    inv_s, mid, inv_x = sz
    c = Circuit(name, ["A0", "A1", "S", "X", *SUPPLIES])
    add_inv(c, inv_s, "S", "Sb")
    for a, s, tag in (("A0", "Sb", "x"), ("A1", "S", "y")):
        for f in range(mid.nf):
            c.nmos("m", a, f"{tag}{f}", mid.wn)
            c.nmos(f"{tag}{f}", s, "VGND", mid.wn)
    for f in range(mid.nf):
        c.pmos("k", "A0", "VPWR", mid.wp)
        c.pmos("k", "Sb", "VPWR", mid.wp)
        c.pmos("m", "A1", "k", mid.wp)
        c.pmos("m", "S", "k", mid.wp)
    add_inv(c, inv_x, "m", "X")
    return c


def dlxtp(name, sz):
    """D latch, transparent while GATE is high: n1 = NAND(D, GATE),
    n2 = NAND(n1, GATE), q1 = NAND(q2, n1), q2 = NAND(q1, n2), Q = !q2."""
    nand, inv = sz
    c = Circuit(name, ["D", "GATE", "Q", *SUPPLIES])
    for a, b, out, tag in (("D", "GATE", "n1", "a"), ("n1", "GATE", "n2", "b"), ("q2", "n1", "q1", "c"), ("q1", "n2", "q2", "d")):
        add_nand2(c, nand, a, b, out, tag=tag)
    add_inv(c, inv, "q2", "Q")
    return c


def dfrtp(name, sz):
    """D flip-flop, rising edge, RESET_B low sets Q = 0: a master latch open
    while CLK is low (gate cb = !CLK) and a slave open while CLK is high, each
    the DLXTP latch with RESET_B in its first and last NAND (NAND3), so that
    RESET_B forces both latches to 0 and its release changes no node.
    Master: n1 = NAND3(RESET_B, D, cb), n2 = NAND(n1, cb), q1 = NAND(q2, n1),
    q2 = NAND3(RESET_B, q1, n2); slave likewise from q1 on CLK (s1, s2, t1, t2);
    Q = !t2."""
    nand, inv_clk, inv_q = sz
    c = Circuit(name, ["CLK", "D", "RESET_B", "Q", *SUPPLIES])
    add_inv(c, inv_clk, "CLK", "cb")
    for d, g, n1, n2, q1, q2, t in (("D", "cb", "n1", "n2", "q1", "q2", "m"), ("q1", "CLK", "s1", "s2", "t1", "t2", "s")):
        add_nand3(c, nand, "RESET_B", d, g, n1, tag=f"{t}a")
        add_nand2(c, nand, n1, g, n2, tag=f"{t}b")
        add_nand2(c, nand, q2, n1, q1, tag=f"{t}c")
        add_nand3(c, nand, "RESET_B", q1, n2, q2, tag=f"{t}d")
    add_inv(c, inv_q, "t2", "Q")
    return c


SEQUENTIAL = {"DLXTP": dlxtp, "DFRTP": dfrtp}
