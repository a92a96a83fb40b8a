"""The library folder a user points at: <out>/lib after `make lib`.

The build stage writes the LEF, CDL and Verilog there; `package` adds the
merged GDS of every built cell, the Liberty per corner and a ready ORFS
platform folder (our flow/platform plus run-time copies of the four sky130hd
files it uses), and a README saying where the Liberty came from.  It starts
only on a passing build verdict (the files on disk are the ones it checked),
takes the characterized Liberty when the characterize stage passed on the
files now in <out>/lib, else the committed lib/*.lib, and rewrites a file
only when its content changes (atomically), so flows may call it at start."""
import glob
import os
import shutil

from .. import stages

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COMMITTED = os.path.join(REPO, "lib")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
HD_PLATFORM = os.path.join(FLOW_HOME, "platforms", "sky130hd")
# sky130hd files copied (never committed) into the platform folder: name there -> name here
HD_COPIES = {"setRC.tcl": "sky130hd_setRC.tcl", "sky130hd.lyt": "idlekeeper.lyt",
             "fill.json": "fill.json", "rcx_patterns.rules": "rcx_patterns.rules"}
NAME = "idlekeeper"
TT = "tt_025C_1v80"


def folder(out):
    return os.path.abspath(os.path.join(out, "lib"))


def files(out):
    d = folder(out)
    return {"lef": os.path.join(d, f"{NAME}.lef"), "cdl": os.path.join(d, f"{NAME}.cdl"),
            "verilog": os.path.join(d, f"{NAME}.v"), "gds": os.path.join(d, f"{NAME}.gds"),
            "platform": os.path.join(d, "platform"), "readme": os.path.join(d, "README.md"),
            "cells": os.path.abspath(os.path.join(out, "cells"))}


def corner(lib_path):
    """'tt_025C_1v80' of .../idlekeeper__tt_025C_1v80.lib."""
    return os.path.basename(lib_path)[len(NAME) + 2:-len(".lib")]


def liberty_files(d):
    """{corner: path} of every Liberty in folder d."""
    return {corner(p): p for p in sorted(glob.glob(os.path.join(d, f"{NAME}__*.lib")))}


def build_verdict(out):
    """The build verdict, which must have passed on the files now on disk and
    have written the library views."""
    v = stages.require(out, "build")
    if not v["checked"].get("library"):
        raise stages.StageError(f"build: {out} holds single cells without the library views; "
                                f"run `make lib` (idlekeeper build --all --out {out})")
    return v


def characterized(out):
    """{corner: path} of the Liberty the characterize stage wrote, when it passed
    on the files now on disk; else {}."""
    v = stages.read(out, "characterize")
    if not (v and v.get("pass")) or stages.changed(out, v):
        return {}
    libs = liberty_files(folder(out))
    return {c: p for c, p in libs.items() if os.path.relpath(p, os.path.abspath(out)) in v["outputs"]}


def _same(path, data):
    if not os.path.isfile(path):
        return False
    with open(path, "rb") as f:
        return f.read() == data


def _put(path, data):
    """Write bytes atomically, only when they change."""
    if _same(path, data):
        return
    tmp = f"{path}.{os.getpid()}.part"
    with open(tmp, "wb") as f:
        f.write(data)
    os.replace(tmp, path)


def _read(p):
    with open(p, "rb") as f:
        return f.read()


def merged_gds(cells, cell_dir):
    """Bytes of one GDS holding every cell (read from the built per-cell GDS)."""
    import tempfile

    import klayout.db as db
    ly = db.Layout()
    for c in cells:
        ly.read(os.path.join(cell_dir, c, c + ".gds"))
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    with tempfile.TemporaryDirectory() as t:
        p = os.path.join(t, "merged.gds")
        ly.write(p, opt)
        return _read(p)


def platform_files():
    """{name: bytes} of the platform folder: our sources and the sky130hd copies."""
    src = os.path.join(REPO, "flow", "platform")
    out = {n: _read(os.path.join(src, n)) for n in sorted(os.listdir(src))}
    for kit, here in HD_COPIES.items():
        p = os.path.join(HD_PLATFORM, kit)
        if not os.path.isfile(p):
            raise ValueError(f"FLOW_HOME: {FLOW_HOME} has no platforms/sky130hd/{kit}")
        out[here] = _read(p)
    return out


def package(out):
    """Complete <out>/lib; returns {"files": files(out), "liberty": {corner: path},
    "liberty_source": "characterized" | "committed"}."""
    v = build_verdict(out)
    f = files(out)
    d = folder(out)
    _put(f["gds"], merged_gds(v["checked"]["cells"], f["cells"]))
    char = characterized(out)
    if char:
        libs, source = char, "characterized"
    else:
        source = "committed"
        libs = {}
        for c, p in liberty_files(COMMITTED).items():
            libs[c] = os.path.join(d, os.path.basename(p))
            _put(libs[c], _read(p))
    for c, p in liberty_files(d).items():       # a stale corner would be read as one of ours
        if c not in libs:
            os.remove(p)
    os.makedirs(f["platform"], exist_ok=True)
    plat = platform_files()
    for n, data in plat.items():
        _put(os.path.join(f["platform"], n), data)
    for n in os.listdir(f["platform"]):
        if n not in plat:
            os.remove(os.path.join(f["platform"], n))
    _put(f["readme"], readme(out, v, libs, source).encode())
    return {"files": f, "liberty": libs, "liberty_source": source}


def readme(out, v, libs, source):
    d = folder(out)
    where = ("characterized on this build (`idlekeeper characterize`, verdicts/characterize.json "
             "lists their digests)" if source == "characterized" else
             "copies of the committed lib/*.lib: this build was not characterized (after "
             "`idlekeeper signoff` and `idlekeeper characterize` they are replaced by its own)")
    rows = [("idlekeeper.lef", "cell LEF (SITE ik16site 0.46 x 5.44 um); the technology LEF is the kit's "
             "sky130_fd_sc_hd__nom.tlef"),
            ("idlekeeper.gds", f"merged GDS of the {len(v['checked']['cells'])} built cells"),
            ("idlekeeper.cdl", "merged CDL (LVS reference)"),
            ("idlekeeper.v", "Verilog models (with specify)"),
            *[(os.path.basename(p), f"Liberty, corner {c}") for c, p in sorted(libs.items())],
            ("platform/", "ORFS platform `idlekeeper` (PLATFORM_DIR): our flow/platform and run-time copies of "
             "sky130hd's setRC.tcl, sky130hd.lyt, fill.json, rcx_patterns.rules; its config.mk reads "
             "the LEF, the tt Liberty and the GDS of this folder")]
    lines = ["# idle-keeper library", "",
             "Written by `make lib` (idlekeeper/flow/library.py) from the build in this folder's parent; "
             "regenerated, never edited.", "",
             "| file | what |", "|---|---|", *[f"| `{a}` | {b} |" for a, b in rows], "",
             f"Liberty: {where}.", "",
             "Route a block of your own on it:", "",
             "```",
             f".venv/bin/python -m idlekeeper flow --out {os.path.dirname(d)} --verilog my.v --top my_top --sdc my.sdc",
             "```", "",
             "or point ORFS at the platform yourself:",
             f"`make -C $FLOW_HOME DESIGN_CONFIG=... PLATFORM=idlekeeper PLATFORM_DIR={os.path.join(d, 'platform')}`.",
             ""]
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    try:
        r = package(sys.argv[1] if len(sys.argv) > 1 else "build")
    except ValueError as e:
        print(f"idlekeeper.flow.library: error: {e}", file=sys.stderr)
        sys.exit(2)
    print(f"library in {r['files']['platform'][:-len('/platform')]}: Liberty {r['liberty_source']} "
          f"({', '.join(sorted(r['liberty']))})")
