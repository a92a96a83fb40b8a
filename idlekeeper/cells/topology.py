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
# two mirrored stacks).  Series order: the input named first sits next to the output.

def nand2(name, sz, a="A", b="B", out="Y"):
    c = Circuit(name, [a, b, out, *SUPPLIES])
    for f in range(sz.nf):
        c.nmos(out, a, f"n{f}", sz.wn)
        c.nmos(f"n{f}", b, "VGND", sz.wn)
        c.pmos(out, a, "VPWR", sz.wp)
        c.pmos(out, b, "VPWR", sz.wp)
    return c


def nor2(name, sz, a="A", b="B", out="Y"):
    c = Circuit(name, [a, b, out, *SUPPLIES])
    for f in range(sz.nf):
        c.nmos(out, a, "VGND", sz.wn)
        c.nmos(out, b, "VGND", sz.wn)
        c.pmos(out, a, f"p{f}", sz.wp)
        c.pmos(f"p{f}", b, "VPWR", sz.wp)
    return c


def aoi21(name, sz):
    """Y = !((A1 & A2) | B1): NMOS A1-A2 stack beside B1; PMOS A1 || A2 to k, then B1."""
    c = Circuit(name, ["A1", "A2", "B1", "Y", *SUPPLIES])
    for f in range(sz.nf):
        c.nmos("Y", "A1", f"n{f}", sz.wn)
        c.nmos(f"n{f}", "A2", "VGND", sz.wn)
        c.nmos("Y", "B1", "VGND", sz.wn)
        c.pmos("k", "A1", "VPWR", sz.wp)
        c.pmos("k", "A2", "VPWR", sz.wp)
        c.pmos("Y", "B1", "k", sz.wp)
    return c


def oai21(name, sz):
    """Y = !((A1 | A2) & B1): NMOS A1 || A2 to k, then B1; PMOS A1-A2 stack beside B1."""
    c = Circuit(name, ["A1", "A2", "B1", "Y", *SUPPLIES])
    for f in range(sz.nf):
        c.nmos("k", "A1", "VGND", sz.wn)
        c.nmos("k", "A2", "VGND", sz.wn)
        c.nmos("Y", "B1", "k", sz.wn)
        c.pmos("Y", "A1", f"m{f}", sz.wp)
        c.pmos(f"m{f}", "A2", "VPWR", sz.wp)
        c.pmos("Y", "B1", "VPWR", sz.wp)
    return c


GATES = {"NAND2": nand2, "NOR2": nor2, "AOI21": aoi21, "OAI21": oai21}
