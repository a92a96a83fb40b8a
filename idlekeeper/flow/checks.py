"""Checks on the routed block; each returns a dict with "ok" for report.json."""
import os
import random
import re

import klayout.db as db

from ..verify.klayout_drc import klayout_drc
from ..verify.tools import magic, run

# ---------------------------------------------------------------- detailed route


def drt_violations(route_log, drc_rpt):
    """DRT's final count from the 5_2_route log and the violations in its report."""
    count = None
    if os.path.exists(route_log):
        for m in re.finditer(r"Number of violations = (\d+)", open(route_log).read()):
            count = int(m[1])
    in_rpt = 0
    if os.path.exists(drc_rpt):
        in_rpt = sum(1 for l in open(drc_rpt) if l.lstrip().lower().startswith("violation type"))
    return {"violations": count, "violations_in_report": in_rpt, "report": drc_rpt,
            "ok": count == 0 and in_rpt == 0}


# ---------------------------------------------------------------- GDS provenance

VIA_LAYERS = {(67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44),
              (72, 20), (67, 20)}


def _region(ly, cell, li):
    return db.Region(cell.begin_shapes_rec(li))


def gds_provenance(final_gds, cell_gds, top):
    """Every cell of the final GDS is the top, a routing via (metal/via layers only)
    or a library cell whose geometry equals our generated GDS (XOR on every layer)."""
    ly = db.Layout()
    ly.read(final_gds)
    res = {"library_cells": [], "via_cells": [], "foreign": [], "xor_differences": {}}
    for c in ly.each_cell():
        n = c.name
        if n == top:
            continue
        if n in cell_gds:
            ref = db.Layout()
            ref.read(cell_gds[n])
            rc = ref.cell(n)
            keys = {(i.layer, i.datatype) for L in (ly, ref) for i in (L.get_info(x) for x in L.layer_indexes())}
            diff = 0
            for (l, d) in keys:
                ia, ib = ly.find_layer(l, d), ref.find_layer(l, d)
                ra = _region(ly, c, ia) if ia is not None else db.Region()
                rb = _region(ref, rc, ib) if ib is not None else db.Region()
                if ref.dbu != ly.dbu:
                    rb = rb.transformed(db.ICplxTrans(ref.dbu / ly.dbu))
                diff += (ra ^ rb).count()
            res["library_cells"].append(n)
            if diff:
                res["xor_differences"][n] = diff
        elif n.startswith("VIA_") or n.startswith("via"):
            layers = {(ly.get_info(li).layer, ly.get_info(li).datatype)
                      for li in ly.layer_indexes() if not c.shapes(li).is_empty()}
            if layers <= VIA_LAYERS and not list(c.each_inst()):
                res["via_cells"].append(n)
            else:
                res["foreign"].append(n)
        else:
            res["foreign"].append(n)
    res["library_cells"].sort()
    res["ok"] = not res["foreign"] and not res["xor_differences"] and bool(res["library_cells"])
    return res


# ---------------------------------------------------------------- Magic DRC

MAGIC_DRC = """
drc euclidean on
drc off
gds read {{{gds}}}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "IK_DRC [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "IK_DRCWHY [llength $boxes] $why" }}
quit -noprompt
"""


def magic_drc(gds, top, workdir):
    """drc(full) on the flattened block (Magic checks a subcell on its own, without
    the parent's taps, so the block is flattened to see it as built)."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, "drc.tcl")
    with open(script, "w") as f:
        f.write(MAGIC_DRC.format(gds=os.path.abspath(gds), top=top))
    rc, out = magic(script, workdir, os.path.join(workdir, "drc.log"))
    m = re.search(r"^IK_DRC (\d+)$", out, re.M)
    why = [f"{a}x {b}" for a, b in re.findall(r"^IK_DRCWHY (\d+) (.*)$", out, re.M)]
    count = int(m[1]) if m else None
    return {"count": count, "why": why, "style": "drc(full)", "flattened": True,
            "log": os.path.join(workdir, "drc.log"), "ok": count == 0}


def kit_drc(gds, top, workdir):
    os.makedirs(workdir, exist_ok=True)
    rpt = os.path.abspath(os.path.join(workdir, f"{top}.lyrdb"))
    cats = klayout_drc(gds, top, rpt)
    return {"deck": "sky130A_mr.drc", "flags": "feol=1 beol=1 offgrid=1", "count": sum(cats.values()),
            "categories": cats, "report": rpt, "ok": not cats}


# ---------------------------------------------------------------- OpenSTA

STA_TCL = """
puts "IK_BEGIN_LIBERTY"
if {{[catch {{read_liberty {{{lib}}}}} e]}} {{ puts "IK_LIBERTY_ERROR $e" }}
puts "IK_END_LIBERTY"
read_verilog {{{v}}}
link_design {top}
read_sdc {{{sdc}}}
{spef}
puts "IK_BEGIN_MAX"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
puts "IK_END_MAX"
puts "IK_BEGIN_MIN"
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "IK_END_MIN"
puts "IK_WS_MAX [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "IK_WS_MIN [sta::format_time [sta::worst_slack_cmd min] 4]"
report_tns -digits 3
"""


def sta(lib, verilog, sdc, top, spef, workdir):
    os.makedirs(workdir, exist_ok=True)
    script = os.path.abspath(os.path.join(workdir, "sta.tcl"))
    with open(script, "w") as f:
        f.write(STA_TCL.format(lib=lib, v=verilog, sdc=sdc, top=top,
                               spef=f"read_spef {{{spef}}}" if spef and os.path.exists(spef) else ""))
    rc, out = run(["sta", "-no_init", "-no_splash", "-exit", script],
                  log=os.path.join(workdir, "sta.log"))
    lib_part = out.split("IK_BEGIN_LIBERTY", 1)[-1].split("IK_END_LIBERTY", 1)[0]
    warnings = [l.strip() for l in lib_part.splitlines() if "Warning" in l or "Error" in l]
    maxp = out.split("IK_BEGIN_MAX", 1)[-1].split("IK_END_MAX", 1)[0].strip() if "IK_BEGIN_MAX" in out else ""
    minp = out.split("IK_BEGIN_MIN", 1)[-1].split("IK_END_MIN", 1)[0].strip() if "IK_BEGIN_MIN" in out else ""

    def num(tag):
        m = re.search(rf"^{tag} (\S+)$", out, re.M)
        try:
            return float(m[1]) if m else None
        except ValueError:
            return None

    def ends(text):
        s = re.search(r"Startpoint: (.*)", text)
        e = re.search(r"Endpoint: (.*)", text)
        a = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
        return {"startpoint": s[1].strip() if s else None, "endpoint": e[1].strip() if e else None,
                "arrival_ns": float(a[1]) if a else None}

    return {"liberty": lib, "liberty_warnings": warnings, "spef": bool(spef and os.path.exists(spef)),
            "worst_max": dict(ends(maxp), slack_ns=num("IK_WS_MAX")), "worst_min": dict(ends(minp), slack_ns=num("IK_WS_MIN")),
            "max_path_report": maxp, "rc": rc, "log": os.path.join(workdir, "sta.log"),
            "ok": rc == 0 and not warnings and bool(maxp) and "Startpoint" in maxp}


# ---------------------------------------------------------------- cells present


def cells_present(library, placed_masters, netlist_cells, physical_only):
    """Every library cell in the routed database; every cell with signal pins also
    in the final Verilog (OpenROAD leaves physical-only cells out of it)."""
    missing_db = sorted(set(library) - set(placed_masters))
    missing_v = sorted(set(library) - set(physical_only) - set(netlist_cells))
    foreign = sorted(set(placed_masters) - set(library))
    return {"missing_in_database": missing_db, "missing_in_verilog": missing_v, "foreign_masters": foreign,
            "library_cells": len(library), "ok": not missing_db and not missing_v and not foreign}


def verilog_cells(path):
    from .lvs import parse_verilog
    _, _, insts, _ = parse_verilog(open(path).read())
    return sorted({c for c, _, _ in insts})


# ---------------------------------------------------------------- logic simulation

TB = """`timescale 1ns/1ps
module tb;
  reg clk; reg [{hb}:0] t, tn;
  wire {outs};
  integer errors; integer k;
  reg [{hb}:0] tags [0:{nv}];
  {dut} dut (.clk(clk), .t(t), .tn(tn), {conns});
  initial begin
    errors = 0;
    $readmemh("{vec}", tags);
    clk = 0; t = 0; tn = 0;
    for (k = 0; k <= {nv}; k = k + 1) begin
      clk = 0; t = 0; tn = 0;
      #2;
      if ({anyhigh}) begin errors = errors + 1; $display("FAIL precharge vec %0d", k); end
      clk = 1; #0.2;
      t = tags[k]; tn = ~tags[k];
      #1.6;
      if (tie_hi !== 1'b1) begin errors = errors + 1; $display("FAIL vec %0d tie_hi=%b", k, tie_hi); end
{checks}
      t = 0; tn = 0; #0.2;
    end
    $display("IK_SIM_DONE vectors=%0d errors=%0d", {nv} + 1, errors);
    $finish;
  end
endmodule
"""


def simulate(netlist, models, keys, bits, top, workdir, vectors=64, seed=1):
    """iverilog on the routed netlist with our cell models: each vector is one
    precharge/evaluate cycle with dual-rail tag rails; miss_w must equal (tag != K_w)
    at the end of evaluate and 0 in precharge."""
    os.makedirs(workdir, exist_ok=True)
    rnd = random.Random(seed)
    tags = list(keys) + [k ^ (1 << rnd.randrange(bits)) for k in keys]
    tags += [rnd.randrange(1 << bits) for _ in range(vectors - len(tags))]
    vec = os.path.abspath(os.path.join(workdir, "tags.hex"))
    with open(vec, "w") as f:
        f.write("\n".join(f"{v:0{(bits + 3) // 4}x}" for v in tags) + "\n")
    outs = [f"miss{w}" for w in range(len(keys))]
    checks = "\n".join(
        f"      if (miss{w} !== (tags[k] != {bits}'h{k_:x})) begin errors = errors + 1; "
        f"$display(\"FAIL vec %0d tag %h miss{w}=%b\", k, tags[k], miss{w}); end"
        for w, k_ in enumerate(keys))
    tb = TB.format(hb=bits - 1, outs=", ".join(outs + ["tie_hi"]), nv=len(tags) - 1, dut=top,
                   conns=", ".join(f".{o}({o})" for o in outs + ["tie_hi"]), vec=vec,
                   anyhigh=" | ".join(f"miss{w} !== 1'b0" for w in range(len(keys))) or "0", checks=checks)
    tbp = os.path.abspath(os.path.join(workdir, "tb.v"))
    with open(tbp, "w") as f:
        f.write(tb)
    exe = os.path.abspath(os.path.join(workdir, "tb.vvp"))
    rc, out = run(["iverilog", "-o", exe, models, netlist, tbp], log=os.path.join(workdir, "iverilog.log"))
    if rc != 0:
        return {"ok": False, "error": out[-2000:]}
    rc, out = run(["vvp", "-n", exe], log=os.path.join(workdir, "vvp.log"))
    m = re.search(r"IK_SIM_DONE vectors=(\d+) errors=(\d+)", out)
    fails = [l for l in out.splitlines() if l.startswith("FAIL")][:10]
    return {"vectors": int(m[1]) if m else 0, "errors": int(m[2]) if m else None, "first_failures": fails,
            "ok": bool(m) and int(m[2]) == 0}


# ---------------------------------------------------------------- CLKD after CLK

CLKD_TCL = """
read_liberty {{{lib}}}
read_verilog {{{v}}}
link_design {top}
read_sdc {{{sdc}}}
{spef}
set_propagated_clock [all_clocks]
foreach {{inst}} {{{insts}}} {{
  foreach pin {{CLK CLKD}} {{
    puts "IK_PATH $inst $pin"
    report_checks -unconstrained -rise_to [get_pins $inst/$pin] -format full -digits 4
  }}
}}
"""
DATA_OFFSET = 0.1    # ns: the earliest data arrival after CLK the benches use


def clkd_order(lib, verilog, sdc, top, spef, period, workdir):
    """Every cell with a CLKD pin: CLKD must rise after its X can have risen
    (CLK + DATA_OFFSET + the Liberty cell_rise of its first input at slew index 1, load
    index 2) and while CLK is still high (before CLK + period / 2).  Arrivals
    from OpenSTA with propagated clocks and the routed parasitics."""
    from ..characterize.libparse import parse
    from ..verify.arc_check import arcs
    from .lvs import parse_verilog
    _, _, insts, _ = parse_verilog(open(verilog).read())
    hs = sorted((name, cell) for cell, name, pins in insts if "CLKD" in pins)
    libp = parse(open(lib).read())
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, "clkd.tcl")
    with open(script, "w") as f:
        f.write(CLKD_TCL.format(lib=lib, v=verilog, sdc=sdc, top=top, insts=" ".join(n for n, _ in hs),
                                spef=f"read_spef {{{spef}}}" if spef and os.path.exists(spef) else ""))
    rc, out = run(["sta", "-no_init", "-no_splash", "-exit", script], log=os.path.join(workdir, "clkd.log"))
    arrival = {}
    for m in re.finditer(r"^IK_PATH (\S+) (\S+)\n(.*?)(?=^IK_PATH|\Z)", out, re.M | re.S):
        a = re.search(r"^\s*(\S+)\s+data arrival time", m[3], re.M)
        arrival[(m[1], m[2])] = float(a[1]) if a else None
    rows, bad = [], []
    for name, cell in hs:
        rise = next(a for a in arcs(libp, cell) if a[1] == "combinational" and a[2] == "rise")
        need = DATA_OFFSET + rise[5][1][2]
        clk, clkd = arrival.get((name, "CLK")), arrival.get((name, "CLKD"))
        lead = None if clk is None or clkd is None else round(clkd - clk, 4)
        ok = lead is not None and need <= lead < period / 2
        rows.append({"inst": name, "cell": cell, "clk_ns": clk, "clkd_ns": clkd, "lead_ns": lead,
                     "need_ns": round(need, 4), "ok": ok})
        if not ok:
            bad.append(name)
    return {"instances": rows, "bad": bad, "period_ns": period, "log": os.path.join(workdir, "clkd.log"),
            "ok": rc == 0 and bool(rows) and not bad}
