"""A user's block: a structural Verilog file of our cells, its top, an SDC and
the floorplan settings.  `validate` checks all of it before anything is
written and raises ValueError("<parameter>: ...") naming what is wrong."""
import math
import os
import re
import tempfile
from dataclasses import dataclass

from ..procs import run
from ..template import row
from ..verify.lefcheck import lef_macros
from .lvs import parse_verilog

UTIL_RANGE = (0.05, 0.80)      # core utilisation by the netlist's cells (taps and CTS come on top)
ASPECT_RANGE = (0.2, 5.0)      # core height / width
MARGIN_SITES = 20              # die margin around the core: 20 sites = 9.2 um in x ...
MARGIN_ROWS = 2                # ... and 2 rows = 10.88 um in y
MIN_CORE_UM = 30.0             # one met4 and one met5 strap of the PDN (pitch 27.1/27.2, offset 13.6) fit


@dataclass
class Design:
    verilog: str
    top: str
    sdc: str
    utilisation: float = 0.40
    aspect: float = 1.0
    clock_port: str | None = None
    testbench: str | None = None


def _file(param, path):
    if not path:
        raise ValueError(f"{param}: no file given")
    if not os.path.isfile(path):
        raise ValueError(f"{param}: {path} is not a file")
    if not os.access(path, os.R_OK):
        raise ValueError(f"{param}: {path} is not readable")
    return os.path.abspath(path)


def modules(text):
    """Names of the modules in a Verilog text."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    return re.findall(r"\bmodule\s+\\?([^\s(;#]+)", text)


def netlist(path, top, macros):
    """(ports [(dir, name)], instances [(cell, name, pins)]) of `top`, every
    instance a library cell with pins it has."""
    text = open(path, errors="replace").read()
    mods = modules(text)
    if not mods:
        raise ValueError(f"verilog: {path} holds no module")
    if top not in mods:
        raise ValueError(f"top: no module {top} in {path} (it has {', '.join(mods[:5])})")
    try:
        _, ports, insts, _ = parse_verilog(text, top)
    except ValueError as e:
        raise ValueError(f"verilog: {e}") from None
    if not insts:
        raise ValueError(f"verilog: module {top} instantiates no cell")
    for cell, name, pins in insts:
        if cell not in macros:
            raise ValueError(f"verilog: instance {name} is a {cell}, which is not a cell of the library "
                             "(structural netlists of our cells only, flat)")
        bad = sorted(set(pins) - set(macros[cell]["pins"]))
        if bad:
            raise ValueError(f"verilog: instance {name} ({cell}) has no pin {bad[0]}")
    return ports, insts


STA_CHECK = """
read_liberty {{{lib}}}
read_verilog {{{v}}}
if {{[catch {{link_design {top}}} e]}} {{ puts "IK_ERROR $e" ; exit }}
if {{[catch {{read_sdc {{{sdc}}}}} e]}} {{ puts "IK_ERROR $e" ; exit }}
foreach c [all_clocks] {{
  set src {{}}
  foreach p [get_property $c sources] {{ lappend src [get_full_name $p] }}
  puts "IK_CLOCK [get_name $c] [get_property $c period] $src"
}}
"""


def clocks(lib, verilog, top, sdc):
    """[(name, period ns, [source ports])] of the SDC, read by OpenSTA on the netlist."""
    with tempfile.TemporaryDirectory() as d:
        script = os.path.join(d, "check.tcl")
        with open(script, "w") as f:
            f.write(STA_CHECK.format(lib=lib, v=verilog, top=top, sdc=sdc))
        rc, out = run(["sta", "-no_init", "-no_splash", "-exit", script], timeout=120)
    err = re.search(r"^IK_ERROR (.*)$", out, re.M)
    if err:
        raise ValueError(f"sdc: {err[1].strip()}")
    if rc != 0:
        raise ValueError(f"sdc: OpenSTA could not read it: {out.strip().splitlines()[-1] if out.strip() else rc}")
    return [(m[1], float(m[2]), m[3].split()) for m in re.finditer(r"^IK_CLOCK (\S+) (\S+) ?(.*)$", out, re.M)]


def validate(d, lef, lib):
    """Check every input; returns {"verilog", "sdc", "testbench", "ports",
    "instances", "clock": (name, period, port)} with absolute paths."""
    verilog = _file("verilog", d.verilog)
    sdc = _file("sdc", d.sdc)
    tb = _file("testbench", d.testbench) if d.testbench else None
    if not d.top or not re.match(r"^[A-Za-z_][A-Za-z0-9_$]*$", d.top):
        raise ValueError(f"top: {d.top!r} is not a Verilog module name")
    for param, v, (lo, hi) in (("utilisation", d.utilisation, UTIL_RANGE), ("aspect", d.aspect, ASPECT_RANGE)):
        if not isinstance(v, (int, float)) or math.isnan(v) or not lo <= v <= hi:
            raise ValueError(f"{param}: {v} is outside {lo:g} .. {hi:g}")
    macros = lef_macros(open(lef).read())
    ports, insts = netlist(verilog, d.top, macros)
    timed = set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', open(lib).read(), re.M))
    untimed = sorted({c for c, _, _ in insts} - timed)
    if untimed:
        raise ValueError(f"verilog: cell {untimed[0]} has no timing in {lib}")
    inputs = [n for dirn, n in ports if dirn == "input"]
    clks = [c for c in clocks(lib, verilog, d.top, sdc) if c[2]]
    if not clks:
        raise ValueError(f"sdc: {sdc} defines no clock on a port of {d.top} (create_clock ... [get_ports <clock>])")
    if d.clock_port is not None:
        if d.clock_port not in inputs:
            raise ValueError(f"clock-port: {d.clock_port} is not an input of {d.top}")
        on = [c for c in clks if d.clock_port in c[2]]
        if not on:
            raise ValueError(f"clock-port: the SDC clocks none of {d.clock_port} (its clocks are on "
                             f"{', '.join(p for c in clks for p in c[2])})")
        clock = (on[0][0], on[0][1], d.clock_port)
    else:
        clock = (clks[0][0], clks[0][1], clks[0][2][0])
    return {"verilog": verilog, "sdc": sdc, "testbench": tb, "ports": ports, "instances": insts,
            "clock": clock}


def floorplan(insts, macros, utilisation, aspect):
    """Die and core (um) for the instances: the core on the site/row grid
    (x: k * 0.46, y: k * 5.44) at the utilisation and height/width aspect."""
    area = sum(macros[c]["size"][0] * macros[c]["size"][1] for c, _, _ in insts)
    core = area / utilisation
    width = max(math.sqrt(core / aspect), MIN_CORE_UM, max(macros[c]["size"][0] for c, _, _ in insts))
    nx = math.ceil(round(width / row.SITE_W, 6))
    ny = max(math.ceil(round(core / (nx * row.SITE_W) / row.HEIGHT, 6)),
             math.ceil(round(MIN_CORE_UM / row.HEIGHT, 6)))
    cw, ch = round(nx * row.SITE_W, 3), round(ny * row.HEIGHT, 3)
    mx, my = round(MARGIN_SITES * row.SITE_W, 3), round(MARGIN_ROWS * row.HEIGHT, 3)
    return {"cell_area_um2": round(area, 3), "utilisation": utilisation, "aspect": aspect,
            "core": (mx, my, round(mx + cw, 3), round(my + ch, 3)),
            "die": (0, 0, round(2 * mx + cw, 3), round(2 * my + ch, 3)), "rows": ny, "sites": nx}
