"""Magic in batches: one process runs DRC (full style), LVS extraction and
parasitic extraction for a list of cells, and prints one parsable line per result."""
import os
import re

from .tools import magic

CELL_TCL = """
# ---- {cell}
cd {{{d}}}
gds read {{{gds}}}
load {cell}
select top cell
extract do local
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {{{cell}.pex.spice}}
ext2spice lvs
ext2spice -o {{{cell}.lvs.spice}}
gds write {{{cell}.magrt.gds}}
puts "IK_EXTRACTED {cell}"
"""

DRC_TCL = """
# ---- DRC {top}
gds read {{{gds}}}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
puts "IK_DRC {top} [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "IK_DRCWHY {top} [llength $boxes] $why" }}
"""


def batch_script(cells=(), drc=()):
    """cells: [(cell, dir, gds)] to extract; drc: [(top, gds)] to DRC."""
    parts = ["drc euclidean on", "drc off"]
    parts += [CELL_TCL.format(cell=c, d=d, gds=g) for c, d, g in cells]
    parts += [DRC_TCL.format(top=t, gds=g) for t, g in drc]
    parts.append("quit -noprompt")
    return "\n".join(parts)


def run_batch(name, workdir, cells=(), drc=()):
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, f"{name}.tcl")
    with open(script, "w") as f:
        f.write(batch_script(cells, drc))
    rc, out = magic(script, workdir, os.path.join(workdir, f"{name}.log"))
    return parse(out)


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
