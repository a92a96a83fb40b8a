"""`python -m idlekeeper.flow run`: ORFS through route and final GDS, then the
checks of the routed block, written to <out>/flow/report.json."""
import json
import os
import re
import time

from . import checks, lvs, odbcheck, orfs, picture
from ..cells import catalog
from ..template import row


def stage_times(orfs_log):
    """{stage: seconds} from the elapsed table ORFS prints at the end."""
    out = {}
    if not os.path.exists(orfs_log):
        return out
    text = open(orfs_log).read()
    tables = text.split("Log                        Elapsed/s")
    if len(tables) < 2:
        return out
    for line in tables[-1].splitlines()[1:]:
        t = line.split()
        if len(t) >= 2 and re.match(r"^\d+$", t[1]):
            out[t[0]] = int(t[1])
        elif t and t[0] == "make:":
            break
    return out


def block_stats(dump, b, lef_path):
    from ..verify.lefcheck import lef_macros
    macros = lef_macros(open(lef_path).read())
    kind = {catalog.cell_name(catalog.family(f), d, fi): catalog.family(f).kind
            for f, d, fi in catalog.standard_set()}

    def area(i):
        x0, y0, x1, y1 = i["box"]
        return (x1 - x0) * (y1 - y0)

    rows = dump["rows"]
    core = sum((r["box"][2] - r["box"][0]) * (r["box"][3] - r["box"][1]) for r in rows)
    by = {"netlist": 0, "tap": 0, "fill": 0, "flow_inserted": 0}
    areas = {"netlist": 0.0, "tap": 0.0, "fill": 0.0, "flow_inserted": 0.0}
    names = {i.name for i in b.insts}
    for n, i in dump["insts"].items():
        k = ("netlist" if n in names else "tap" if kind.get(i["master"]) == "tap"
             else "fill" if kind.get(i["master"]) == "fill" else "flow_inserted")
        by[k] += 1
        areas[k] += area(i)
    placed = areas["netlist"] + areas["tap"] + areas["flow_inserted"]
    die = max(r["box"][2] for r in rows), max(r["box"][3] for r in rows)
    return {"instances_total": len(dump["insts"]), "instances": by,
            "area_um2": {k: round(v, 2) for k, v in areas.items()},
            "core_area_um2": round(core, 2), "rows": len(rows),
            "cell_area_um2": round(placed, 2),
            "utilisation": round(placed / core, 4) if core else None,
            "utilisation_note": "netlist + taps + flow-inserted (CTS) cells over core rows; fillers excluded"}


def check(prep, timings=None):
    p = prep["paths"]
    R, L, RP = p["results"], p["logs"], p["reports"]
    top = orfs.TOP
    lib_cells = orfs.library_cells()
    fam = {catalog.cell_name(catalog.family(f), d, fi): catalog.family(f) for f, d, fi in catalog.standard_set()}
    physical = [c for c in lib_cells if fam[c].kind in ("tap", "fill")]
    final = {k: os.path.join(R, f"6_final.{k}") for k in ("gds", "odb", "v", "sdc", "spef", "def")}
    rep = {"design": top, "platform": p["platform"], "flow_home": orfs.FLOW_HOME,
           "liberty": {"path": prep["liberty"]},
           "files": dict(final, results=R, logs=L, reports=RP, netlist_in=prep["netlist"],
                         cdl=p["cdl"], lef=p["lef"], models=p["verilog"]),
           "floorplan": prep["floorplan"], "keys": [f"0x{k:04X}" for k in prep["block"].keys]}
    rep.update(timings or {})
    missing = [k for k, f in final.items() if k != "spef" and not os.path.exists(f)]
    if missing:
        rep["ok"] = False
        rep["error"] = f"flow results missing: {missing}"
        return rep
    t0 = time.time()
    dump = odbcheck.dump(final["odb"], os.path.join(p["flow"], "final_odb.txt"))
    rep["block"] = block_stats(dump, prep["block"], p["lef"])
    rep["drt"] = checks.drt_violations(os.path.join(L, "5_2_route.log"), os.path.join(RP, "5_route_drc.rpt"))
    rails = odbcheck.check_rails(dump)
    rails["bad_count"] = len(rails["bad"])
    rails["bad"] = rails["bad"][:20]
    rep["rails"] = rails
    rep["rows"] = odbcheck.check_rows(dump, row.SITE)
    rep["cells"] = checks.cells_present(lib_cells, odbcheck.placed_masters(dump),
                                        checks.verilog_cells(final["v"]), physical)
    gds = {c: os.path.join(p["cells"], c, c + ".gds") for c in lib_cells}
    rep["gds"] = checks.gds_provenance(final["gds"], gds, top)
    rep["magic_drc"] = checks.magic_drc(final["gds"], top, os.path.join(p["flow"], "magic_drc"))
    rep["kit_drc"] = checks.kit_drc(final["gds"], top, os.path.join(p["flow"], "kit_drc"))
    rep["lvs"] = lvs.run(final["gds"], final["v"], p["cdl"], os.path.join(p["flow"], "lvs"))
    rep["lvs"]["ok"] = rep["lvs"]["match"]
    rep["sta"] = checks.sta(prep["liberty"], final["v"], final["sdc"], top, final["spef"],
                            os.path.join(p["flow"], "sta"))
    period = float(re.search(r"-period\s+(\S+)", open(final["sdc"]).read())[1])
    rep["clkd_order"] = checks.clkd_order(prep["liberty"], final["v"], final["sdc"], top, final["spef"],
                                          period, os.path.join(p["flow"], "clkd"))
    b = prep["block"]
    rep["simulation"] = checks.simulate(final["v"], p["verilog"], b.keys, b.bits, top,
                                        os.path.join(p["flow"], "sim"))
    png_block = os.path.join(p["flow"], "block.png")
    picture.render(final["gds"], png_block)
    box, rname, rorient = picture.tapped_row_box(dump, "ik_tap_1")
    png_row = os.path.join(p["flow"], "tapped_row.png")
    w = 1600
    picture.render(final["gds"], png_row, box=box, style=picture.ROW_STYLE, width=w,
                   height=max(200, int(w * (box[3] - box[1]) / (box[2] - box[0]))))
    rep["pictures"] = {"block": png_block, "tapped_row": png_row, "row": rname, "row_orient": rorient}
    rep["check_wall_s"] = round(time.time() - t0, 1)
    gating = ("drt", "rails", "rows", "cells", "gds", "magic_drc", "kit_drc", "lvs", "sta", "clkd_order", "simulation")
    rep["failed"] = [k for k in gating if not rep[k].get("ok")]
    rep["ok"] = not rep["failed"]
    return rep


def main(out="build", lib=None):
    """The flow stage: starts only on a characterized library of the standard
    set (stages.py), writes report.json and the flow verdict."""
    from .. import stages
    from ..verify.tools import check_pdk
    check_pdk()
    stages.check_out(out, must_exist=True)
    out = orfs.spaceless(out)
    with stages.lock(out):
        prev = stages.begin(out, "flow")
        have = sorted(map(tuple, prev["checked"]["specs"]))
        if have != sorted(catalog.standard_set()):
            raise stages.StageError("flow: the block uses every cell of the standard set; this build has "
                                    f"{len(have)} specs (build and sign off with --all)")
        report_path = orfs.paths(out)["report"]
        if os.path.exists(report_path):
            os.remove(report_path)
        rep = _run(out, lib)
        stages.finish(out, "flow", rep["ok"], prev, [report_path, *[rep["files"][k] for k in ("gds", "v", "def")
                                                                     if os.path.exists(rep["files"][k])]],
                      {"failed": rep.get("failed", []), "liberty": rep["liberty"]["path"]})
    return rep


def _run(out, lib):
    t0 = time.time()
    prep = orfs.prepare(out, lib)
    rc, wall, cmd, log = orfs.run(prep)
    timings = {"flow": {"rc": rc, "wall_s": round(wall, 1), "command": " ".join(cmd), "log": log,
                        "stages_s": stage_times(log), "cores": orfs.cores()}}
    rep = check(prep, timings)
    if rep["flow"]["rc"] != 0:
        rep["ok"] = False
        rep.setdefault("failed", []).insert(0, "flow")
    rep["total_wall_s"] = round(time.time() - t0, 1)
    tmp = f"{prep['paths']['report']}.{os.getpid()}.part"
    with open(tmp, "w") as f:
        json.dump(rep, f, indent=1, default=str)
    os.replace(tmp, prep["paths"]["report"])
    return rep
