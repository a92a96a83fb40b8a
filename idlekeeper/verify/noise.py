"""Noise margin of domino cells on the extracted netlist (Allam et al. define
it as the input voltage that drops the domino node by 10% of VDD).

Evaluate phase held in DC: CLK (and CLKD) at VDD, the domino node started high
(.nodeset), the inputs swept from 0 V up.  Two cases per cell:
  all:    every data input at the swept voltage (the figure the sizing meets)
  single: A0 (of an AND-OR: the inputs of its first stack) at the swept
          voltage, the others at 0 V."""
import re

from . import simulate
from .simulate import CORNERS

DROP = 0.10          # the domino node may drop by 10% of VDD
TARGET = 0.10        # noise margin required, as a fraction of VDD


def deck(builts, pex_paths, corner):
    model, temp, vdd = CORNERS[corner]
    lines = [f"* idle-keeper noise margin, corner {corner}", f".lib {simulate.SPICE_LIB} {model}",
             f".temp {temp}", f"VDD vdd 0 {vdd}", "VIN vin 0 0"]
    nodeset, meas = [], []
    for b in builts:
        n = b.layout.name
        lines.append(f'.include "{pex_paths[n]}"')
        for case in ("all", "single"):
            inst = f"{n}_{case}"
            nodes = {c: "vdd" for c in b.clocks}
            for a in b.data_inputs:
                nodes[a] = "vin" if case == "all" or a in b.stacks[0] else "0"
            nodes["X"] = f"{inst}_X"
            lines.append(simulate._instance(b, pex_paths[n], inst, nodes))
            nodeset += [f"v(x{inst}.dyn)={vdd}", f"v({inst}_X)=0"]
            meas.append(f"meas dc ik_{n}__{case}__0 WHEN v(x{inst}.dyn)={vdd * (1 - DROP):.4f} FALL=1")
    lines.append(".nodeset " + " ".join(nodeset))
    lines += [".control", f"dc VIN 0 {vdd:.3f} 0.005", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(builts, pex_paths, corner, workdir):
    """{cell: {'all': V, 'single': V}} (None where the node never dropped 10%)."""
    import os
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"nm_{corner}.sp")
    try:
        got = simulate.ngspice(deck(builts, pex_paths, corner), path, workdir)
    except RuntimeError:
        got = {}
    return {b.layout.name: {c: got.get((b.layout.name, 0), {}).get(c.upper()) for c in ("all", "single")}
            for b in builts}


def passes(nm, corner):
    """NM >= 10% of VDD.  The sweep runs to VDD, where every node falls, so a
    missing value means the node was already down at 0 V (or nothing ran): fail."""
    vdd = CORNERS[corner][2]
    return nm is not None and nm >= TARGET * vdd
