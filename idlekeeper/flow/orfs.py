"""Run OpenROAD-flow-scripts on the generated block with our platform.

Everything the run needs outside the repo is made here, under <out>/flow:
the platform directory (our sources from flow/platform plus run-time copies of
the few sky130hd files it sources), the block netlist, the merged GDS list."""
import math
import os
import shutil
import time

from ..cells import catalog
from ..template import row
from . import block
from .. import procs
from ..verify.lefcheck import lef_macros

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW_SRC = os.path.join(REPO, "flow")      # make-safe: see spaceless()
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
HD_PLATFORM = os.path.join(FLOW_HOME, "platforms", "sky130hd")
# sky130hd files copied (never committed) into the run-time platform: name there -> name here
HD_COPIES = {"setRC.tcl": "sky130hd_setRC.tcl", "sky130hd.lyt": "idlekeeper.lyt",
             "fill.json": "fill.json", "rcx_patterns.rules": "rcx_patterns.rules"}
TT_LIB = "idlekeeper__tt_025C_1v80.lib"
PLATFORM = "idlekeeper"
DESIGN = "tagcmp"
TOP = block.MODULE

CORE_UTIL = 0.40          # target cell utilisation of the core (before taps and fill)
MARGIN_SITES = 20         # die margin around the core: 20 sites = 9.2 um in x ...
MARGIN_ROWS = 2           # ... and 2 rows = 10.88 um in y


def cores():
    """CPUs this process may use (what `nproc` prints; respects taskset/cgroups affinity)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def paths(out):
    f = os.path.abspath(os.path.join(out, "flow"))
    work = os.path.join(f, "orfs")
    return {
        "flow": f, "platform": os.path.join(f, "platform"), "design": os.path.join(f, "design"),
        "work": work,
        "results": os.path.join(work, "results", PLATFORM, DESIGN, "base"),
        "logs": os.path.join(work, "logs", PLATFORM, DESIGN, "base"),
        "reports": os.path.join(work, "reports", PLATFORM, DESIGN, "base"),
        "lef": os.path.abspath(os.path.join(out, "lib", "idlekeeper.lef")),
        "cdl": os.path.abspath(os.path.join(out, "lib", "idlekeeper.cdl")),
        "verilog": os.path.abspath(os.path.join(out, "lib", "idlekeeper.v")),
        "cells": os.path.abspath(os.path.join(out, "cells")),
        "report": os.path.join(f, "report.json"),
    }


def library_cells():
    return [catalog.cell_name(catalog.family(f), d, fi) for f, d, fi in catalog.standard_set()]


def liberty(out, lib=None):
    """The Liberty STA and the flow use: the user's, else the tt Liberty the
    characterize stage of this build wrote (its verdict is checked first)."""
    return os.path.abspath(lib or os.path.join(out, "lib", TT_LIB))


def spaceless(path):
    """`path`, or a symlink to it in the temp folder when it has a space
    (make, and so ORFS, splits its variables at spaces)."""
    path = os.path.abspath(path)
    if " " not in path:
        return path
    import hashlib
    import tempfile
    link = os.path.join(tempfile.gettempdir(), "idlekeeper-" + hashlib.sha256(path.encode()).hexdigest()[:12])
    if os.path.realpath(link) != os.path.realpath(path):
        tmp = f"{link}.{os.getpid()}"
        os.symlink(path, tmp)
        os.replace(tmp, link)
    return link


def make_platform(out):
    p = paths(out)
    if os.path.exists(p["platform"]):
        shutil.rmtree(p["platform"])
    shutil.copytree(os.path.join(FLOW_SRC, "platform"), p["platform"])
    for src, dst in HD_COPIES.items():
        shutil.copy(os.path.join(HD_PLATFORM, src), os.path.join(p["platform"], dst))
    return p["platform"]


def floorplan(b, lef_path):
    """Die and core (um) for the block: core on the site/row grid."""
    macros = lef_macros(open(lef_path).read())
    area = sum(macros[i.cell]["size"][0] * macros[i.cell]["size"][1] for i in b.insts)
    core = area / CORE_UTIL
    side = math.sqrt(core)
    nx = math.ceil(side / row.SITE_W)
    ny = math.ceil(core / (nx * row.SITE_W) / row.HEIGHT)
    cw, ch = round(nx * row.SITE_W, 3), round(ny * row.HEIGHT, 3)
    mx, my = round(MARGIN_SITES * row.SITE_W, 3), round(MARGIN_ROWS * row.HEIGHT, 3)
    return {"cell_area_um2": round(area, 3), "core": (mx, my, round(mx + cw, 3), round(my + ch, 3)),
            "die": (0, 0, round(2 * mx + cw, 3), round(2 * my + ch, 3)), "rows": ny, "sites": nx}


def prepare(out, lib=None):
    p = paths(out)
    os.makedirs(p["design"], exist_ok=True)
    libpath = liberty(out, lib)
    make_platform(out)
    b = block.generate()
    netlist = os.path.join(p["design"], f"{TOP}.v")
    with open(netlist, "w") as f:
        f.write(block.verilog(b))
    fp = floorplan(b, p["lef"])
    gds = [os.path.join(p["cells"], c, c + ".gds") for c in library_cells()]
    fmt = lambda t: " ".join(f"{v:g}" for v in t)
    mk = {
        "DESIGN_CONFIG": os.path.join(spaceless(FLOW_SRC), "design", "config.mk"),
        "PLATFORM_DIR": p["platform"],
        "WORK_HOME": p["work"],
        "NUM_CORES": str(cores()),
        "TMPDIR": "/tmp",
        "IK_LEF": p["lef"], "IK_LIB": libpath, "IK_GDS": " ".join(gds),
        "IK_NETLIST": netlist, "IK_DIE_AREA": fmt(fp["die"]), "IK_CORE_AREA": fmt(fp["core"]),
    }
    return {"paths": p, "make": mk, "block": b, "floorplan": fp, "netlist": netlist,
            "liberty": libpath}


def run(prep, target="finish", clean=True, log=None):
    p, mk = prep["paths"], prep["make"]
    if clean and os.path.exists(p["work"]):
        shutil.rmtree(p["work"])
    os.makedirs(p["work"], exist_ok=True)
    cmd = ["make", "-C", FLOW_HOME, target] + [f"{k}={v}" for k, v in mk.items()]
    env = dict(os.environ, TMPDIR="/tmp")
    log = log or os.path.join(p["flow"], "orfs.log")
    t0 = time.time()
    with open(log, "w") as fh:
        fh.write(" ".join(f"'{c}'" if " " in c else c for c in cmd) + "\n")
        fh.flush()
        rc, _ = procs.run(cmd, env=env, stdout=fh)
    return rc, time.time() - t0, cmd, log
