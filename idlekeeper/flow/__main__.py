"""python -m idlekeeper.flow run --out build [--lib path]"""
import argparse
import json
import sys

from .. import procs
from .run import main


def cli(argv=None):
    ap = argparse.ArgumentParser(prog="python -m idlekeeper.flow")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="ORFS through final GDS, then the checks -> <out>/flow/report.json")
    r.add_argument("--out", default="build")
    r.add_argument("--lib", help="Liberty (default: <out>/lib/idlekeeper__tt_025C_1v80.lib of the characterize stage)")
    a = ap.parse_args(argv)
    procs.install_handlers("idlekeeper.flow")
    try:
        rep = main(a.out, a.lib)
    except ValueError as e:
        print(f"idlekeeper.flow: error: {e}", file=sys.stderr)
        return 2
    summary = {k: rep.get(k) for k in ("ok", "failed", "total_wall_s")}
    if "flow" in rep:
        summary["flow_wall_s"] = rep["flow"]["wall_s"]
    print(json.dumps(summary))
    return 0 if rep.get("ok") else 1


sys.exit(cli())
