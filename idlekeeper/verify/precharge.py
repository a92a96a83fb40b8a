"""Precharge time of a domino cell on its extracted netlist: the sizing rule
(cells/domino.py) must charge the domino node within the precharge phase.

Bench: an evaluate with every data input high (the node fully discharged,
X high), the inputs fall, then CLK falls (CLKD 0.25 ns later); measured:
CLK 50% falling to the node at 90% of VDD.  The logic check runs domino
cells with a 2 ns cycle, 1 ns of it precharge (verify/simulate.py)."""
import os

from . import simulate
from .simulate import CORNERS, SPICE_LIB

PHASE = 1.0   # ns of precharge in the stated cycle (simulate.PERIOD / 2)


def deck(b, pex, corner):
    model, temp, vdd = CORNERS[corner]
    n = b.layout.name
    src = {"CLK": f"PWL(0 0 0.2n 0 0.23n {vdd} 2n {vdd} 2.03n 0)"}
    if "CLKD" in b.clocks:
        src["CLKD"] = f"PWL(0 0 0.45n 0 0.48n {vdd} 2.25n {vdd} 2.28n 0)"
    for a in b.data_inputs:
        src[a] = f"PWL(0 0 0.3n 0 0.33n {vdd} 1.8n {vdd} 1.83n 0)"
    nodes = {p: f"in_{p}" for p in src}
    nodes["X"] = "x"
    lines = [f"* precharge time {n} {corner}", f".lib {SPICE_LIB} {model}", f".temp {temp}",
             f"VDD vdd 0 {vdd}", f'.include "{pex}"', simulate._instance(b, pex, "dut", nodes),
             f"CX x 0 {simulate.LOAD}"]
    lines += [f"V{p} in_{p} 0 {w}" for p, w in src.items()]
    lines += [".control", "tran 2p 4n",
              f"meas tran ik_{n}__pre__0 TRIG v(in_CLK) VAL={vdd / 2} FALL=1 TARG v(xdut.dyn) VAL={0.9 * vdd:.4f} RISE=1",
              f"meas tran ik_{n}__low__0 MIN v(xdut.dyn) FROM=1n TO=1.8n",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(b, pex, corner, workdir):
    """(ns from CLK falling to the node at 90% VDD, the node's low before it in V)."""
    os.makedirs(workdir, exist_ok=True)
    got = simulate.ngspice(deck(b, pex, corner), os.path.join(workdir, f"pre_{b.layout.name}_{corner}.sp"), workdir)
    m = got.get((b.layout.name, 0), {})
    t = m.get("PRE")
    return (round(t * 1e9, 4) if t is not None else None), m.get("LOW")
