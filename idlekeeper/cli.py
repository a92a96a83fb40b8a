"""Command line: build one cell or the whole library, run the sign-off."""
import argparse
import sys
import time

from .cells import catalog


def main(argv=None):
    ap = argparse.ArgumentParser(prog="idlekeeper")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="generate cells and all their views")
    b.add_argument("--cell", help="family: " + ", ".join(catalog.FAMILIES))
    b.add_argument("--drive", type=int, action="append", help="drive (repeatable); FILL: sites")
    b.add_argument("--fanin", type=int, help="domino families: number of inputs")
    b.add_argument("--all", action="store_true", help="the standard library set")
    b.add_argument("--out", default="build")
    v = sub.add_parser("signoff", help="DRC, LVS, extraction, simulation, XOR checks on a build")
    v.add_argument("--out", default="build")
    v.add_argument("--jobs", type=int, default=0)
    v.add_argument("--corners", default="tt,ss")
    c = sub.add_parser("characterize", help="Liberty at every corner from the extracted netlists of a build")
    c.add_argument("--out", default="build")
    c.add_argument("--jobs", type=int, default=0)
    t = sub.add_parser("template-picture", help="PNG of two abutted rows (docs/template.png)")
    t.add_argument("png")
    t.add_argument("--out", default="build")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        if a.cmd == "build":
            from .build import build
            if a.all:
                specs = catalog.standard_set()
            elif a.cell:
                specs = [(a.cell, d, a.fanin) for d in (a.drive or [1])]
            else:
                ap.error("build: give --cell (with --drive) or --all")
            builts = build(specs, a.out, library=a.all)
            print(f"built {len(builts)} cells into {a.out} in {time.time() - t0:.1f} s")
        elif a.cmd == "characterize":
            from .characterize.run import characterize
            characterize(a.out, jobs=a.jobs or None)
        elif a.cmd == "template-picture":
            import os
            from .build import template_picture
            os.makedirs(a.out, exist_ok=True)
            template_picture(a.png, os.path.join(a.out, "template_rows.gds"))
        else:
            from .verify.signoff import signoff
            ok = signoff(a.out, jobs=a.jobs or None, corners=a.corners.split(","))
            print(f"signoff {'PASS' if ok else 'FAIL'} in {time.time() - t0:.1f} s")
            return 0 if ok else 1
    except ValueError as e:
        print(f"idlekeeper: error: {e}", file=sys.stderr)
        return 2
    return 0
