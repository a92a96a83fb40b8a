"""Checks on the routed database (.odb): supply rails under every instance, row
orientation, which library cells were placed.

OpenROAD dumps rows, met1 rail wires of VDD/VSS and each instance's VGND/VPWR
iterm box (design coordinates, um); the checks are plain Python on that dump, so
a damaged database (`damage_flip`) goes through exactly the same code."""
import os
import tempfile

from ..procs import run

DUMP_TCL = r"""
read_db {%(odb)s}
set block [ord::get_db_block]
set dbu [expr {double([$block getDefUnits])}]
set f [open {%(out)s} w]
proc box {b dbu} {
  return "[expr {[$b xMin]/$dbu}] [expr {[$b yMin]/$dbu}] [expr {[$b xMax]/$dbu}] [expr {[$b yMax]/$dbu}]"
}
foreach row [$block getRows] {
  puts $f "ROW [$row getName] [$row getOrient] [[$row getSite] getName] [box [$row getBBox] $dbu]"
}
foreach netname {VDD VSS} {
  set net [$block findNet $netname]
  if {$net == "NULL"} { continue }
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if {[$w isVia]} { continue }
      puts $f "RAIL $netname [[$w getTechLayer] getName] [$w getWireShapeType] [box $w $dbu]"
    }
  }
}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  puts $f "INST [$inst getName] [$m getName] [$inst getOrient] [$inst getPlacementStatus] [box [$inst getBBox] $dbu]"
  foreach it [$inst getITerms] {
    set p [[$it getMTerm] getName]
    if {$p ne "VGND" && $p ne "VPWR"} { continue }
    set n [$it getNet]
    set nn [expr {$n eq "NULL" ? "-" : [$n getName]}]
    puts $f "PIN [$inst getName] $p $nn [box [$it getBBox] $dbu]"
  }
}
close $f
"""

DAMAGE_TCL = r"""
read_db {%(odb)s}
set block [ord::get_db_block]
set inst [$block findInst {%(inst)s}]
$inst setDoNotTouch 0
set bb [$inst getBBox]
set x [$bb xMin]
set y [$bb yMin]
set o [$inst getOrient]
set new [expr {$o eq "R0" ? "MX" : ($o eq "MX" ? "R0" : ($o eq "MY" ? "R180" : "MY"))}]
$inst setOrient $new
$inst setLocation $x $y
puts "DAMAGED [$inst getName] $o -> [$inst getOrient]"
write_db {%(dst)s}
"""


def _openroad(script, log):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False, dir="/tmp") as f:
        f.write(script)
    try:
        rc, out = run(["openroad", "-no_init", "-no_splash", "-exit", f.name], timeout=600)
    finally:
        os.unlink(f.name)
    if log:
        with open(log, "w") as fh:
            fh.write(out)
    if rc != 0:
        raise RuntimeError(f"openroad failed (rc={rc}): {out[-2000:]}")
    return out


def dump(odb, out):
    _openroad(DUMP_TCL % {"odb": os.path.abspath(odb), "out": os.path.abspath(out)}, out + ".log")
    return parse(open(out).read())


def parse(text):
    d = {"rows": [], "rails": [], "insts": {}, "pins": []}
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "ROW":
            d["rows"].append({"name": t[1], "orient": t[2], "site": t[3], "box": tuple(map(float, t[4:8]))})
        elif t[0] == "RAIL":
            d["rails"].append({"net": t[1], "layer": t[2], "shape": t[3], "box": tuple(map(float, t[4:8]))})
        elif t[0] == "INST":
            d["insts"][t[1]] = {"master": t[2], "orient": t[3], "status": t[4], "box": tuple(map(float, t[5:9]))}
        elif t[0] == "PIN":
            d["pins"].append({"inst": t[1], "pin": t[2], "net": t[3], "box": tuple(map(float, t[4:8]))})
    return d


def damage_flip(odb, dst, inst):
    """Copy of the database with `inst` flipped in place (R0 <-> MX): its VGND
    lands on the VDD rail.  For the damaged-case tests."""
    out = _openroad(DAMAGE_TCL % {"odb": os.path.abspath(odb), "dst": os.path.abspath(dst), "inst": inst}, None)
    return [l for l in out.splitlines() if l.startswith("DAMAGED")]


def _on(pin_box, rail_box, eps=1e-6):
    px0, py0, px1, py1 = pin_box
    rx0, ry0, rx1, ry1 = rail_box
    yc = (py0 + py1) / 2
    return ry0 - eps <= yc <= ry1 + eps and px0 < rx1 and rx0 < px1


def check_rails(d, rail_layer="met1"):
    """Every VGND pin on a VSS rail (and on no VDD rail), every VPWR pin on a VDD
    rail (and no VSS rail), and each pin's net is the rail's net."""
    rails = {"VDD": [r["box"] for r in d["rails"] if r["net"] == "VDD" and r["layer"] == rail_layer],
             "VSS": [r["box"] for r in d["rails"] if r["net"] == "VSS" and r["layer"] == rail_layer]}
    want = {"VGND": ("VSS", "VDD"), "VPWR": ("VDD", "VSS")}
    bad, checked = [], 0
    for p in d["pins"]:
        good_net, wrong_net = want[p["pin"]]
        on_good = any(_on(p["box"], r) for r in rails[good_net])
        on_wrong = any(_on(p["box"], r) for r in rails[wrong_net])
        checked += 1
        if not on_good or on_wrong or p["net"] != good_net:
            bad.append({"inst": p["inst"], "master": d["insts"][p["inst"]]["master"], "pin": p["pin"],
                        "net": p["net"], "on_" + good_net: on_good, "on_" + wrong_net: on_wrong,
                        "box": p["box"]})
    insts_with_pins = {p["inst"] for p in d["pins"]}
    no_pins = [n for n in d["insts"] if n not in insts_with_pins]
    return {"pins_checked": checked, "instances_checked": len(insts_with_pins),
            "instances_without_supply_pins": no_pins, "bad": bad,
            "rails": {k: len(v) for k, v in rails.items()},
            "ok": checked > 0 and not bad and not no_pins and all(rails.values())}


ROW_OF = {"R0": "R0", "MY": "R0", "MX": "MX", "R180": "MX"}


def check_rows(d, site):
    """Rows of our site, alternating R0/MX from the bottom; each instance oriented
    as its row (R0/MY in R0 rows, MX/R180 in MX rows)."""
    rows = sorted(d["rows"], key=lambda r: r["box"][1])
    errs = []
    for k, r in enumerate(rows):
        if r["site"] != site:
            errs.append(f"row {r['name']} site {r['site']}")
        if r["orient"] != ("R0" if k % 2 == 0 else "MX"):
            errs.append(f"row {r['name']} (#{k} from bottom) is {r['orient']}")
    for name, i in d["insts"].items():
        y0 = i["box"][1]
        row = [r for r in rows if abs(r["box"][1] - y0) < 1e-6]
        if not row:
            errs.append(f"instance {name} at y={y0} is on no row")
        elif ROW_OF.get(i["orient"]) != row[0]["orient"]:
            errs.append(f"instance {name} {i['orient']} in {row[0]['orient']} row {row[0]['name']}")
    return {"rows": len(rows), "errors": errs, "ok": bool(rows) and not errs}


def placed_masters(d):
    return sorted({i["master"] for i in d["insts"].values()})
