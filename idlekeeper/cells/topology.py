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
