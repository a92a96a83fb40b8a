"""Run OpenROAD-flow-scripts on a block with our platform.

The platform, the merged GDS and the Liberty come from the library folder
(<out>/lib, library.py); the design config is flow/design/config.mk, told
the netlist, top, SDC and floorplan on the make command line.  A run lives
in its own folder: the inputs copied to <run>/design, ORFS's work in <run>/orfs."""
import os
import shutil
import time

from .. import procs
from . import block, library

REPO = library.REPO
FLOW_SRC = os.path.join(REPO, "flow")      # make-safe: see spaceless()
FLOW_HOME = library.FLOW_HOME
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef",
                        "sky130_fd_sc_hd__nom.tlef")
PLATFORM = "idlekeeper"
DESIGN = "tagcmp"          # the test block's run (the flow stage)
TOP = block.MODULE
TAP = "ik_tap_1"


def cores():
    """CPUs this process may use (what `nproc` prints; respects taskset/cgroups affinity)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_paths(rundir, nickname, out):
    """Files of a run in `rundir` on the library of the build `out`."""
    f = os.path.abspath(rundir)
    work = os.path.join(f, "orfs")
    lib = library.files(out)
    return {
        "flow": f, "design": os.path.join(f, "design"), "work": work,
        "results": os.path.join(work, "results", PLATFORM, nickname, "base"),
        "logs": os.path.join(work, "logs", PLATFORM, nickname, "base"),
        "reports": os.path.join(work, "reports", PLATFORM, nickname, "base"),
        "lef": lib["lef"], "cdl": lib["cdl"], "verilog": lib["verilog"], "gds": lib["gds"],
        "cells": lib["cells"], "platform": lib["platform"], "tech_lef": TECH_LEF,
        "report": os.path.join(f, "report.json"),
    }


def paths(out):
    """The test block's run: <out>/flow."""
    return run_paths(os.path.join(out, "flow"), DESIGN, out)


def library_cells():
    from ..cells import catalog
    return [catalog.cell_name(catalog.family(f), d, fi) for f, d, fi in catalog.standard_set()]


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


def prepare(p, nickname, top, verilog, sdc, fp, liberty):
    """Copy the inputs into the run's design folder; returns the make variables."""
    if os.path.exists(p["design"]):
        shutil.rmtree(p["design"])
    os.makedirs(p["design"])
    netlist = os.path.join(p["design"], f"{top}.v")
    constraints = os.path.join(p["design"], f"{top}.sdc")
    shutil.copy(verilog, netlist)
    shutil.copy(sdc, constraints)
    fmt = lambda t: " ".join(f"{v:g}" for v in t)
    return {
        "DESIGN_CONFIG": os.path.join(spaceless(FLOW_SRC), "design", "config.mk"),
        "PLATFORM_DIR": p["platform"],
        "WORK_HOME": p["work"],
        "NUM_CORES": str(cores()),
        "TMPDIR": "/tmp",
        "IK_LEF": p["lef"], "IK_LIB": liberty, "IK_GDS": p["gds"],
        "IK_TOP": top, "IK_NICKNAME": nickname, "IK_NETLIST": netlist, "IK_SDC": constraints,
        "IK_DIE_AREA": fmt(fp["die"]), "IK_CORE_AREA": fmt(fp["core"]),
    }


def run(p, mk, target="finish", log=None):
    if os.path.exists(p["work"]):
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
