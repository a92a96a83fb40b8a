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
    """cells: [(cell, dir, gds)] to extract; drc: [(top, .gds or .mag)] to DRC;
    write: [(cell, gds)] cells already loaded (by a DRC top) to write as GDS.
    A process either reads GDS or .mag files: a cell read one way would be
    used by every later `load` of its name."""
    parts = ["drc euclidean on", "drc off"]
    parts += [CELL_TCL.format(cell=c, d=d, gds=g) for c, d, g in cells]
    parts += [DRC_TCL.format(top=t, read=_read(t, p)) for t, p in drc]
    parts += [WRITE_TCL.format(cell=c, gds=g) for c, g in write]
    parts.append("quit -noprompt")
    return "\n".join(parts)


def run_batch(name, workdir, cells=(), drc=(), write=()):
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, f"{name}.tcl")
    with open(script, "w") as f:
        f.write(batch_script(cells, drc, write))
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
