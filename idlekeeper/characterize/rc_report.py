"""docs/rc_vs_c.md: the C-only netlist (<cell>.pexc.spice, Magic's plain
extraction) against the R+C netlist (<cell>.pex.spice, extresist with the
substrate capacitance corrected, verify/rc.py) the sign-off and the Liberty
use, and against extresist's netlist as written (<cell>.pexr.spice), for one
cell per family.

Per cell: a delay arc (first data input -> X) at two table points at tt,
re-simulated on each netlist with the project's own arc bench
(verify/arc_check.py, the points given explicitly), beside the committed tt
Liberty value (lib/); for the domino cells the noise margin at the leakage-worst corner
(verify/noise.py) on each netlist; the size of each netlist and the ngspice
time of one characterization run (characterize/bench.py, tt) on each.

Usage: python -m idlekeeper.characterize.rc_report <out> docs/rc_vs_c.md
(needs the standard set built and run through the sign-off in <out>)."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from ..cells import catalog
from ..characterize.libparse import parse
from ..verify import arc_check, noise, rc
from . import bench

CELLS = [("INV", 1, None), ("BUF", 2, None), ("CLKBUF", 4, None), ("DLYCLK", 1, None),
         ("D1", 1, 8), ("CD", 1, 8), ("HS", 1, 8), ("HSAO21", 1, None)]
POINTS = ((1, 1), (3, 3))          # (input slew index, load index): 0.05 ns / 2 fF x drive, 0.4 ns / 15 fF x drive
CORNER, LIB_CORNER, NM_CORNER = "tt", "tt_025C_1v80", "leak"
KINDS = (("C only", ".pexc.spice"), ("extresist as written", ".pexr.spice"), ("R+C", ".pex.spice"))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIB = os.path.join(ROOT, "lib", f"idlekeeper__{LIB_CORNER}.lib")


def netlist(out, name, ext):
    return os.path.abspath(os.path.join(out, "cells", name, name + ext))


def _arcs(b, lib):
    """Indices of the arcs reported: first data input -> X; rise (domino: the
    only edge), and fall too for static cells."""
    arc_list = arc_check.arcs(lib, b.layout.name)
    first = b.data_inputs[0] if b.kind == "domino" else b.inputs[0]
    return arc_list, [a for a, arc in enumerate(arc_list) if arc[0] == first and arc[1] == "combinational"]


def _size(path):
    text = open(path).read().replace("\n+", " ").splitlines()
    return sum(l[:1] == "R" for l in text), sum(l[:1] == "C" for l in text)


def _timed(fn, *a):
    t = time.time()
    r = fn(*a)
    return r, time.time() - t


def measure(out, jobs=2):
    lib_text = open(LIB).read()           # the committed tables: their points and values
    lib = parse(lib_text)
    work = os.path.abspath(os.path.join(out, "rc_vs_c"))
    rows = []
    with ThreadPoolExecutor(jobs) as pool:
        for spec in CELLS:
            b = catalog.build(*spec)
            n = b.layout.name
            arc_list, picked = _arcs(b, lib)
            points = [(a, i, j) for a in picked for i, j in POINTS]
            futs = {}
            for kind, ext in KINDS:
                p = netlist(out, n, ext)
                d = os.path.join(work, n, ext.split(".")[1])
                futs[kind] = {"arcs": pool.submit(arc_check.check, b, lib_text, p, CORNER, d, 0, points),
                              "bench": pool.submit(_timed, bench.run, b, p, CORNER, d) if ext != ".pexr.spice" else None,
                              "nm": pool.submit(noise.measure, [b], {n: p}, NM_CORNER, d) if b.kind == "domino" else None,
                              "size": _size(p)}
            rows.append((b, arc_list, points, futs))
        res = []
        for b, arc_list, points, futs in rows:
            r = {"cell": b.layout.name, "kind": b.kind, "points": []}
            got = {k: f["arcs"].result() for k, f in futs.items()}
            for k, (a, i, j) in enumerate(points):
                arc = arc_list[a]
                r["points"].append({"arc": f"{arc[0]}->{b.outputs[0]} {arc[2]}", "slew": arc[3][i], "load": arc[4][j],
                                    "lib": arc[5][i][j], "c": got["C only"][k]["delay"][1],
                                    "raw": got["extresist as written"][k]["delay"][1], "rc": got["R+C"][k]["delay"][1]})
            r["nm"] = {k: (f["nm"].result()[b.layout.name] if f["nm"] else None) for k, f in futs.items()}
            r["bench_s"] = {k: f["bench"].result()[1] for k, f in futs.items() if f["bench"]}
            r["size"] = {k: f["size"] for k, f in futs.items()}
            if b.kind == "domino":
                r["dyn"] = rc.summary(netlist(out, b.layout.name, ".pex.spice"))
            res.append(r)
    return res


def _ps(v):
    return f"{v * 1e3:.1f}" if v is not None else "-"


def table(res):
    ratio = lambda a, b: f"{a / b:.3f}" if a and b else "-"
    lines = ["## Delay at tt (25 C, 1.80 V)", "",
             "| cell | arc | input slew (ns) | load (pF) | lib/ table (ps) | C only (ps) | R+C (ps) | **R+C / C** | "
             "extresist as written (ps) | as written / C |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        for p in r["points"]:
            lines.append(f"| {r['cell']} | {p['arc']} | {p['slew']:g} | {p['load']:g} | {_ps(p['lib'])} | "
                         f"{_ps(p['c'])} | {_ps(p['rc'])} | **{ratio(p['rc'], p['c'])}** | {_ps(p['raw'])} | "
                         f"{ratio(p['raw'], p['c'])} |")
    lines += ["", f"## Noise margin at {NM_CORNER} (ff, 100 C, 1.95 V; required >= 0.195 V)", "",
              "| cell | all inputs: C only | R+C | as written | single input: C only | R+C | as written |",
              "|---|---|---|---|---|---|---|"]
    f = lambda v: f"{v:.3f}" if v is not None else "none"
    for r in res:
        if r["kind"] == "domino":
            c, x, w = r["nm"]["C only"], r["nm"]["R+C"], r["nm"]["extresist as written"]
            lines.append(f"| {r['cell']} | {f(c['all'])} | {f(x['all'])} | {f(w['all'])} | "
                         f"{f(c['single'])} | {f(x['single'])} | {f(w['single'])} |")
    lines += ["", "## Netlist size and ngspice time", "",
              "R and C cards of each netlist; the wall time of one characterization run of the cell at tt "
              "(the whole slew x load grid, characterize/bench.py) on each, one ngspice process each, "
              "two at a time; for the domino cells the R cards on the domino node and the largest resistance "
              "from its label (the node the benches probe) to a pull-down drain.", "",
              "| cell | R / C cards, C only | R / C cards, R+C | bench C only (s) | bench R+C (s) | dyn: R cards, label to pull-down (ohm) |",
              "|---|---|---|---|---|---|"]
    for r in res:
        (r0, c0), (r1, c1) = r["size"]["C only"], r["size"]["R+C"]
        dyn = f"{r['dyn']['resistors']}, {r['dyn']['ohms_label_to_pulldown']:g}" if "dyn" in r else "-"
        lines.append(f"| {r['cell']} | {r0} / {c0} | {r1} / {c1} | {r['bench_s']['C only']:.1f} | "
                     f"{r['bench_s']['R+C']:.1f} | {dyn} |")
    return "\n".join(lines) + "\n"


HEAD = """# C-only against R+C extraction

Generated by `make docs/rc_vs_c.md` (`idlekeeper/characterize/rc_report.py`) from the
extracted netlists of a build the sign-off ran on (`make test` or `make signoff`).
Every cell is extracted in the sign-off's Magic batch (`verify/magic.py`) three ways:

- **C only**: plain extraction with parasitic C (`<cell>.pexc.spice`, kept for this
  comparison; the LVS netlist comes from the same extraction);
- **extresist as written**: extraction with resistance, `extresist tolerance 10`
  (`<cell>.pexr.spice`).  It counts every coupling capacitor between labelled nets
  twice (Magic issue #550, open): once as the coupling capacitor and once more to
  substrate, on each of its nets;
- **R+C**: the same netlist with each net's capacitance to substrate scaled so that
  the net's total capacitance is the plain extraction's (`verify/rc.py:correct`;
  the totals are tested on every cell).  This `<cell>.pex.spice` is what the logic
  check, the noise margin, the characterization and the arc re-simulation use.

Delays: the arc bench of the characterize stage (`verify/arc_check.py`, the points
given explicitly), first data input to X, 50%-50%, at two points of the tt table;
the `lib/` column is the committed table at that point.  Static cells: rise and
fall of X; domino: X rises in evaluate (A0 0.1 ns after CLK, HS's CLKD 0.25 ns after
CLK).
"""


def main(out, md, jobs=2):
    text = HEAD + "\n" + table(measure(out, jobs))
    with open(md, "w") as f:
        f.write(text)
    return text


if __name__ == "__main__":
    print(main(sys.argv[1], sys.argv[2], int(os.environ.get("IK_JOBS", "2"))))
