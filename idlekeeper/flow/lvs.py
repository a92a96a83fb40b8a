"""LVS of the routed block: Magic extraction of the final GDS against the flow's
final Verilog netlist converted to SPICE with our CDL (supplies by the flow's
global connections: VPWR/VPB -> VDD, VGND/VNB -> VSS)."""
import os
import re

from ..verify.netgen import lvs as netgen_lvs
from ..verify.tools import magic

SUPPLY_NET = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def _ident(s):
    s = s.strip()
    return s[1:].strip() if s.startswith("\\") else s


def parse_verilog(text, module=None):
    """Structural Verilog (OpenROAD write_verilog) -> (module, ports, instances).
    ports: [(direction, name)] bit-blasted; instances: [(cell, name, {pin: net|None})].
    The first module, or the one named `module`."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = [m for m in re.finditer(r"\bmodule\s+\\?([^\s(;#]+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
             if module is None or m[1] == module]
    if not found:
        raise ValueError(f"no module {module or ''} in netlist")
    m = found[0]
    name, body = m[1], m[3]
    ports, insts, assigns = [], [], []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        d = re.match(r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.*)$", stmt)
        if d:
            if d[1] == "wire":
                continue
            for n in d[5].split(","):
                n = _ident(n)
                if d[2]:
                    hi, lo = int(d[3]), int(d[4])
                    step = -1 if hi >= lo else 1
                    ports += [(d[1], f"{n}[{i}]") for i in range(hi, lo + step, step)]
                else:
                    ports.append((d[1], n))
            continue
        a = re.match(r"assign\s+(.*?)\s*=\s*(.*)$", stmt)
        if a:
            assigns.append((_ident(a[1]), _ident(a[2])))
            continue
        i = re.match(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$", stmt)
        if not i:
            raise ValueError(f"cannot parse statement: {stmt[:200]}")
        pins = {}
        for p in re.finditer(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)", i[3]):
            pins[p[1]] = _ident(p[2]) if p[2].strip() else None
        insts.append((i[1], _ident(i[2]), pins))
    return name, ports, insts, assigns


def cdl_ports(cdl_text):
    ports = {}
    for line in cdl_text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            ports[t[1]] = t[2:]
    return ports


def verilog_to_spice(v_text, cdl_text, supplies=("VDD", "VSS")):
    """SPICE of the top module (instances of our CDL subcircuits), to be read after the CDL."""
    top, ports, insts, assigns = parse_verilog(v_text)
    sub = cdl_ports(cdl_text)
    alias = {}
    for lhs, rhs in assigns:          # output port driven by another net: same node
        alias[rhs] = lhs
    lines = [f".subckt {top} " + " ".join(n for _, n in ports) + " " + " ".join(supplies)]
    missing = sorted({c for c, _, _ in insts if c not in sub})
    if missing:
        raise ValueError(f"cells without CDL: {missing}")
    for cell, name, pins in insts:
        nets = []
        for p in sub[cell]:
            if p in SUPPLY_NET:
                nets.append(SUPPLY_NET[p])
            else:
                n = pins.get(p)
                nets.append(alias.get(n, n) if n else f"nc_{name}_{p}")
        lines.append(f"X{name} " + " ".join(nets) + f" {cell}")
    lines.append(f".ends {top}")
    return top, "\n".join(lines) + "\n", insts


MAGIC_EXTRACT = """
drc off
cd {{{d}}}
gds read {{{gds}}}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice -o {{{out}}}
puts "IK_EXTRACTED {top}"
quit -noprompt
"""


def extract(gds, top, workdir):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    out = os.path.join(workdir, f"{top}.ext.spice")
    if os.path.exists(out):
        os.remove(out)
    script = os.path.join(workdir, "extract.tcl")
    with open(script, "w") as f:
        f.write(MAGIC_EXTRACT.format(d=workdir, gds=os.path.abspath(gds), top=top, out=out))
    rc, log = magic(script, workdir, os.path.join(workdir, "extract.log"))
    if not os.path.exists(out):
        raise RuntimeError(f"magic wrote no extraction (rc={rc}); see {workdir}/extract.log")
    return out


def run(gds, verilog, cdl, workdir, layout_spice=None):
    """Returns a dict with match (bool), netgen's final line, files."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    cdl_text = open(cdl).read()
    top, top_spice, insts = verilog_to_spice(open(verilog).read(), cdl_text)
    ref = os.path.join(workdir, f"{top}.ref.spice")
    with open(ref, "w") as f:
        f.write("* reference: flow final netlist + idlekeeper CDL\n" + cdl_text + "\n" + top_spice)
    lay = layout_spice or extract(gds, top, workdir)
    report = os.path.join(workdir, "lvs.txt")
    ok, final = netgen_lvs(lay, ref, top, report)
    return {"match": ok, "final": final, "report": report, "layout_spice": lay, "reference": ref,
            "instances_in_netlist": len(insts)}
