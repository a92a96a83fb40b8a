"""Command line: build cells, sign them off, characterize them.

Every error is one line `idlekeeper: error: <parameter>: ...`, exit 2, with
nothing written; SIGINT/SIGTERM stop the run and its tools at once (procs.py).
"""
import argparse
import re
import sys
import time

from . import procs
from .cells import catalog


class Parser(argparse.ArgumentParser):
    def error(self, message):
        message = re.sub(r"^argument --(\S+?)(?:/\S+)?: ", r"\1: ", message)   # name the parameter first
        self.exit(2, f"{self.prog}: error: {message}\n")


def _jobs(text):
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, got {n}")
    return n


def _specs(ap, a, what):
    """[(family, drive, fanin)] from --all or --cell/--drive/--fanin."""
    if a.all and (a.cell or a.drive or a.fanin is not None):
        ap.error("all: --all builds the standard set; give it without --cell, --drive or --fanin")
    if a.all:
        return catalog.standard_set()
    if not a.cell:
        if a.drive or a.fanin is not None:
            ap.error("cell: --drive and --fanin need --cell")
        ap.error(f"{what}: give --cell (with --drive, --fanin) or --all")
    return [(a.cell, d, a.fanin) for d in (a.drive or [1])]


def main(argv=None):
    procs.install_handlers()
    ap = Parser(prog="idlekeeper")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=Parser)
    b = sub.add_parser("build", help="generate cells and all their views")
    v = sub.add_parser("signoff", help="DRC, LVS, extraction, simulation, XOR checks on a build "
                                       "(with --cell/--all: build first)")
    for p in (b, v):
        p.add_argument("--cell", help="family: " + ", ".join(catalog.FAMILIES))
        p.add_argument("--drive", type=int, action="append", help="drive (repeatable); FILL: sites")
        p.add_argument("--fanin", type=int, help="domino families: number of inputs")
        p.add_argument("--all", action="store_true", help="the standard library set")
        p.add_argument("--out", default="build")
    v.add_argument("--jobs", type=_jobs, default=None)
    v.add_argument("--corners", default="tt,ss")
    c = sub.add_parser("characterize", help="Liberty at every corner from the extracted netlists of a signed-off build")
    c.add_argument("--out", default="build")
    c.add_argument("--jobs", type=_jobs, default=None)
    t = sub.add_parser("template-picture", help="PNG of two abutted rows (docs/template.png)")
    t.add_argument("png")
    t.add_argument("--out", default="build")
    cp = sub.add_parser("picture", help="PNG of one cell (e.g. docs/domino_hs_or8_4.png)")
    cp.add_argument("png")
    cp.add_argument("--cell", required=True)
    cp.add_argument("--drive", type=int, default=1)
    cp.add_argument("--fanin", type=int)
    f = sub.add_parser("flow", help="a structural Verilog block of our cells through ORFS to signed-off GDS")
    from .flow import user
    user.add_arguments(f)
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        if a.cmd == "build":
            from .build import build
            builts = build(_specs(ap, a, "build"), a.out, library=a.all)
            print(f"built {len(builts)} cells into {a.out} in {time.time() - t0:.1f} s")
        elif a.cmd == "signoff":
            from .verify.signoff import check_corners, signoff
            corners = a.corners.split(",")
            check_corners(corners)
            if a.all or a.cell or a.drive or a.fanin is not None:
                from .build import build
                from .verify.tools import check_pdk
                check_pdk()
                build(_specs(ap, a, "signoff"), a.out, library=True)
            ok = signoff(a.out, jobs=a.jobs, corners=corners)
            print(f"signoff {'PASS' if ok else 'FAIL'} in {time.time() - t0:.1f} s")
            return 0 if ok else 1
        elif a.cmd == "characterize":
            from .characterize.run import characterize
            characterize(a.out, jobs=a.jobs)
            from . import stages
            ok = stages.read(a.out, "characterize")["pass"]
            print(f"characterize {'PASS' if ok else 'FAIL'} in {time.time() - t0:.1f} s")
            return 0 if ok else 1
        elif a.cmd == "flow":
            from .flow import user
            return user.main(a)
        elif a.cmd == "picture":
            import tempfile
            from .geom.gds import write_gds
            from .views import picture
            b = catalog.build(a.cell, a.drive, a.fanin)
            with tempfile.TemporaryDirectory() as d:
                gds = f"{d}/{b.layout.name}.gds"
                write_gds(b.layout, gds)
                picture.render(gds, a.png, 1000, 800)
        else:
            import os
            from .build import template_picture
            os.makedirs(a.out, exist_ok=True)
            template_picture(a.png, os.path.join(a.out, "template_rows.gds"))
    except ValueError as e:
        print(f"idlekeeper: error: {e}", file=sys.stderr)
        return 2
    except OSError as e:
        print(f"idlekeeper: error: out: {e.strerror}: {e.filename}", file=sys.stderr)
        return 2
    return 0
