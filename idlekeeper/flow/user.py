"""`idlekeeper flow`: a user's structural Verilog block through ORFS to a
signed-off GDS on the library of a build (after `make lib`)."""
import json
import os

from .design import Design


def add_arguments(p):
    p.add_argument("--verilog", required=True, help="structural Verilog of our cells (flat)")
    p.add_argument("--top", required=True, help="the top module")
    p.add_argument("--sdc", required=True, help="constraints, with a create_clock on a port")
    p.add_argument("--utilisation", type=float, default=0.40,
                   help="core utilisation by the netlist's cells, 0.05 .. 0.80 (default 0.40)")
    p.add_argument("--aspect", type=float, default=1.0, help="core height / width, 0.2 .. 5 (default 1)")
    p.add_argument("--clock-port", help="the domino clock port (default: the SDC's clock)")
    p.add_argument("--testbench", help="Verilog testbench of the top; prints IK_SIM_DONE vectors=<n> errors=<m>")
    p.add_argument("--out", default="build", help="the build whose library is used (default build)")
    p.add_argument("--dir", help="run folder (default <out>/blocks/<top>)")


def main(a):
    """Returns the exit code: 0 every check passed, 1 a check failed (ValueError: bad input)."""
    from .run import flow
    if not a.dir and not (a.top or "").strip():
        raise ValueError("top: empty")
    d = Design(a.verilog, a.top, a.sdc, a.utilisation, a.aspect, a.clock_port, a.testbench)
    rundir = a.dir or os.path.join(a.out, "blocks", a.top)
    rep = flow(d, a.out, rundir)
    print(json.dumps({"ok": rep["ok"], "failed": rep.get("failed"), "not_run": rep.get("not_run"),
                      "report": os.path.join(rundir, "report.json"), "total_wall_s": rep.get("total_wall_s")}))
    return 0 if rep["ok"] else 1


# the issue-11 figure: a user's ~100-instance block, Verilog to signed-off GDS on two cores
REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(REPO, "tests", "cases")
TIMED = os.path.join(CASES, "rf16x8", "ik_rf16x8_read")
TIMED_CORES = 2


def timed_run_dir(out):
    return os.path.join(out, "blocks", os.path.basename(TIMED))


def _same_file(a, b):
    if not (a and b and os.path.isfile(a) and os.path.isfile(b)):
        return False
    with open(a, "rb") as fa, open(b, "rb") as fb:
        return fa.read() == fb.read()


def _current(out, rep):
    """The report was made from the block's files as they are now, on the library
    now in `out` (build verdict and files)."""
    from .. import stages
    files = rep.get("files") or {}
    if not (_same_file(files.get("netlist_in"), TIMED + ".v") and _same_file(files.get("sdc_in"), TIMED + ".sdc")
            and _same_file((rep.get("simulation") or {}).get("testbench"), TIMED + "_tb.v")):
        return False
    lib = rep.get("library") or {}
    if not lib.get("digests") or not os.path.isfile(stages.path(out, "build")):
        return False
    if lib.get("build_verdict") != stages.digest_file(stages.path(out, "build")):
        return False
    for rel, want in lib["digests"].items():
        p = os.path.join(out, rel)
        if not os.path.isfile(p) or stages.digest_file(p) != want:
            return False
    src = os.path.join(REPO, "flow", "design")        # the flow's design config as it is now
    return lib.get("design_config") == {n: stages.digest_file(os.path.join(src, n)) for n in sorted(os.listdir(src))}


def timed_block(out, rerun=False):
    """The report of tests/cases/rf16x8 through `idlekeeper flow` under
    `taskset` on two cores; run again unless the one in <out>/blocks was made
    that way on the library now in `out`."""
    import sys
    from .. import procs
    from . import library
    path = os.path.join(timed_run_dir(out), "report.json")
    library.package(out)                       # the platform copy as the repo has it now
    if not rerun and os.path.isfile(path):
        with open(path) as f:
            rep = json.load(f)
        if rep.get("flow", {}).get("cores") == TIMED_CORES and _current(out, rep):
            return rep
    if os.path.isfile(path):
        os.remove(path)
    cpus = ",".join(map(str, sorted(os.sched_getaffinity(0))[:TIMED_CORES]))
    cmd = ["taskset", "-c", cpus, sys.executable, "-m", "idlekeeper", "flow", "--out", out,
           "--verilog", TIMED + ".v", "--top", os.path.basename(TIMED), "--sdc", TIMED + ".sdc",
           "--testbench", TIMED + "_tb.v", "--dir", timed_run_dir(out)]
    rc, log = procs.run(cmd, cwd=REPO)
    if rc not in (0, 1) or not os.path.isfile(path):
        raise RuntimeError(f"idlekeeper flow failed (rc={rc}): {log[-2000:]}")
    with open(path) as f:
        return json.load(f)


# The figure is a wall time, so it is kept in a short committed record, written by
# `make docs/targets.md` from a run of this build and read back by targets.py while
# the block, the flow sources and the library LEF are the ones it was measured on.
RECORD = os.path.join(REPO, "flow", "user_block_timing.json")


def record_inputs(out):
    """{file: sha256} of what the measured run depends on: the block, the flow's
    platform and design sources (not the test block's SDC), the library LEF of `out`."""
    from .. import stages
    files = [TIMED + ".v", TIMED + ".sdc", TIMED + "_tb.v"]
    for d in ("platform", "design"):
        src = os.path.join(REPO, "flow", d)
        files += [os.path.join(src, n) for n in sorted(os.listdir(src)) if not n.endswith(".sdc")]
    digests = {os.path.relpath(f, REPO): stages.digest_file(f) for f in files}
    digests["<out>/lib/idlekeeper.lef"] = stages.digest_file(os.path.join(out, "lib", "idlekeeper.lef"))
    return digests


def record(rep, out):
    from .run import cpu_seconds
    f = rep["flow"]
    return {"block": os.path.relpath(TIMED, REPO), "ok": rep["ok"], "failed": rep.get("failed"),
            "minutes": round(rep["total_wall_s"] / 60, 2), "cores": f["cores"], "orfs_wall_s": f["wall_s"],
            "detailed_route_s": f["stages_s"].get("5_2_route"), "orfs_cpu_s": f.get("cpu_s") or cpu_seconds(f["log"]),
            "load_average_at_end": f.get("load_average_at_end"), "checks_s": rep.get("check_wall_s"),
            "inputs": record_inputs(out)}


def measure_and_record(out):
    """Run (or reuse) the timed block on `out` and write the committed record."""
    r = record(timed_block(out), out)
    tmp = f"{RECORD}.{os.getpid()}.part"
    with open(tmp, "w") as fh:
        json.dump(r, fh, indent=1, sort_keys=True)
        fh.write("\n")
    os.replace(tmp, RECORD)
    return r


def timed_minutes(out):
    """Minutes of the committed record when it was measured on what is here now
    and the block signed off; else None (not measured)."""
    if not os.path.isfile(RECORD):
        return None
    with open(RECORD) as fh:
        r = json.load(fh)
    return r["minutes"] if r.get("ok") and r.get("inputs") == record_inputs(out) else None
