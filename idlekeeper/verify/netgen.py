"""netgen LVS; netgen always exits 0, so the verdict is read from its report."""
import os

from .tools import NETGEN_SETUP, run

MATCH = "Final result: Circuits match uniquely."


def lvs(layout_spice, schematic_spice, cell, report):
    run(["netgen", "-batch", "lvs", f"{{{layout_spice}}} {cell}", f"{{{schematic_spice}}} {cell}",
         NETGEN_SETUP, report], log=report + ".log")
    text = open(report).read() if os.path.exists(report) else ""
    final = [l for l in text.splitlines() if l.startswith("Final result")]
    return (MATCH in text), (final[-1] if final else "no result")
