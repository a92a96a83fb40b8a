"""Where the kit and the tools are, and a quiet subprocess runner."""
import os

from .. import procs

from .models import reduced_lib

PDK_ROOT = os.environ.get("PDK_ROOT", "")
PDK = os.environ.get("PDK", "")
TECH = os.path.join(PDK_ROOT, PDK, "libs.tech")
MAGICRC = os.path.join(TECH, "magic", f"{PDK}.magicrc")
NETGEN_SETUP = os.path.join(TECH, "netgen", f"{PDK}_setup.tcl")
KLAYOUT_DECK = os.path.join(TECH, "klayout", "drc", f"{PDK}_mr.drc")
KIT_SPICE_LIB = os.path.join(TECH, "combined", "sky130.lib.spice")
# what every deck loads (verify/models.py); None until the kit is found (check_pdk says why)
SPICE_LIB = reduced_lib(KIT_SPICE_LIB) if os.path.isfile(KIT_SPICE_LIB) else None
SPINIT = os.path.join(TECH, "combined", "spinit")
HD = os.path.join(PDK_ROOT, PDK, "libs.ref", "sky130_fd_sc_hd")
HD_GDS = os.path.join(HD, "gds", "sky130_fd_sc_hd.gds")


def check_pdk():
    """Raise ValueError naming PDK_ROOT or PDK when the kit is not where they say."""
    if not PDK_ROOT:
        raise ValueError("PDK_ROOT: not set; export PDK_ROOT=<folder holding sky130A>")
    if not PDK:
        raise ValueError("PDK: not set; export PDK=sky130A")
    if not os.path.isdir(os.path.join(PDK_ROOT, PDK)):
        raise ValueError(f"PDK_ROOT/PDK: {os.path.join(PDK_ROOT, PDK)} is not a folder")
    for what, path in (("magicrc", MAGICRC), ("netgen setup", NETGEN_SETUP), ("KLayout deck", KLAYOUT_DECK),
                       ("ngspice models", KIT_SPICE_LIB), ("sky130_fd_sc_hd GDS", HD_GDS)):
        if not os.path.isfile(path):
            raise ValueError(f"PDK: {PDK} under {PDK_ROOT} has no {what} ({path})")


# ngspice evaluates devices with OpenMP threads, one per core by default; with one
# ngspice process per core that oversubscribes the machine many times over (we
# measured 5 minutes for a run that takes 6 s single-threaded), so each gets one.
# ngspice still starts a second OpenMP thread, and libgomp's default busy-wait of
# idle threads made 8 parallel runs take 168 s each instead of 11 s: waiters sleep.
SINGLE_THREAD = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")


def run(cmd, cwd=None, log=None, timeout=1800):
    """Run a command; return (rc, output).  Output also goes to `log` if given."""
    env = SINGLE_THREAD if os.path.basename(cmd[0]) == "ngspice" else None
    rc, out = procs.run(cmd, cwd=cwd, env=env, timeout=timeout)
    if log:
        with open(log, "w") as f:
            f.write(out)
    return rc, out


def magic(script_path, cwd, log):
    return run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script_path], cwd=cwd, log=log)
