"""Magic in batches: one process runs DRC (full style), LVS extraction and
parasitic extraction for a list of cells, and prints one parsable line per result.

Per cell, from its GDS: plain extraction gives the C-only netlist
(<cell>.pexc.spice, kept for the C-vs-RC comparison, docs/rc_vs_c.md) and the
LVS netlist (<cell>.lvs.spice); then extraction with resistance and
`extresist` gives <cell>.pexr.spice, which counts every coupling capacitor
twice (Magic issue #550); rc.correct writes from it the R+C netlist
<cell>.pex.spice that every simulation uses (logic, noise margin,
characterization), with each net's capacitance to substrate that of the plain
extraction.  extresist splits a net into
<net>.t<k> (device terminals) and <net>.n<k> (inner points); the node that
keeps the bare name is the one at the net's label, so x<cell>.dyn and x<cell>.kg
are still the domino node and the keeper gate (verify/rc.py checks this)."""
import os
import re

from . import rc
from .tools import magic

CELL_TCL = """
# ---- {cell}
cd {{{d}}}
gds read {{{gds}}}
load {cell}
select top cell
extract no resistance
ext2spice extresist off
extract do local
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {{{cell}.pexc.spice}}
ext2spice lvs
ext2spice -o {{{cell}.lvs.spice}}
gds write {{{cell}.magrt.gds}}
{rc}puts "IK_EXTRACTED {cell}"
"""

# R+C: only for cells with devices (Magic 8.3.629 exits inside `extresist all`
# on a TAP, which has none)
RC_TCL = """extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice default
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {{{cell}.pexr.spice}}
extract no resistance
ext2spice extresist off
"""

DRC_TCL = """
# ---- DRC {top}
{read}
select top cell
drc style drc(full)
drc check
drc catchup
puts "IK_DRC {top} [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "IK_DRCWHY {top} [llength $boxes] $why" }}
"""


WRITE_TCL = """
load {cell}
gds write {{{gds}}}
"""


def _read(top, path):
    """Tcl that makes `top` the edit cell: from its .mag (cells it uses are
    found relative to its folder) or from GDS."""
    if path.endswith(".mag"):
        return f"cd {{{os.path.dirname(path)}}}\nload {top}"
    return f"gds read {{{path}}}\nload {top}"


def batch_script(cells=(), drc=(), write=()):
    """cells: [(cell, dir, gds[, rc])] to extract (rc: also the R+C netlist,
    default True; False for cells without devices); drc: [(top, .gds or .mag)] to DRC;
    write: [(cell, gds)] cells already loaded (by a DRC top) to write as GDS.
    A process either reads GDS or .mag files: a cell read one way would be
    used by every later `load` of its name."""
    parts = ["drc euclidean on", "drc off"]
    parts += [CELL_TCL.format(cell=c[0], d=c[1], gds=c[2], rc=RC_TCL.format(cell=c[0]) if c[3:4] != (False,) else "")
              for c in cells]
    parts += [DRC_TCL.format(top=t, read=_read(t, p)) for t, p in drc]
    parts += [WRITE_TCL.format(cell=c, gds=g) for c, g in write]
    parts.append("quit -noprompt")
    return "\n".join(parts)


def run_batch(name, workdir, cells=(), drc=(), write=()):
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, f"{name}.tcl")
    with open(script, "w") as f:
        f.write(batch_script(cells, drc, write))
    code, out = magic(script, workdir, os.path.join(workdir, f"{name}.log"))
    res = parse(out)
    for c in cells:
        if c[3:4] != (False,) and c[0] in res["extracted"]:
            base = os.path.join(c[1], c[0])
            rc.correct(base + ".pexr.spice", base + ".pexc.spice", base + ".pex.spice")
    return res


def parse(out):
    res = {"drc": {}, "drc_why": {}, "extracted": set(), "shorted": {}}
    for line in out.splitlines():
        if m := re.match(r"IK_DRC (\S+) (\d+)$", line):
            res["drc"][m[1]] = int(m[2])
        elif m := re.match(r"IK_DRCWHY (\S+) (\d+) (.*)$", line):
            res["drc_why"].setdefault(m[1], []).append(f"{m[2]}x {m[3]}")
        elif m := re.match(r"IK_EXTRACTED (\S+)", line):
            res["extracted"].add(m[1])
            res["shorted"][m[1]] = res["shorted"].pop("_pending", [])
        elif m := re.search(r'Ports "(\S+)" and "(\S+)" are electrically shorted', line):
            res["shorted"].setdefault("_pending", []).append((m[1], m[2]))  # the cell being extracted
    return res
