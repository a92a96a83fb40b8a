"""Reports from the Liberty files and the sign-off report: the clock-cost
table (docs/clock_cost.md) and the one-page datasheet of every cell."""
import json
import os
import sys

from ..cells import catalog
from ..views import datasheet
from .libparse import parse, table

TT = "tt_025C_1v80"


def _lib(out, corner=TT):
    return parse(open(os.path.join(out, "lib", f"idlekeeper__{corner}.lib")).read())


def _pin(cell, name):
    p = cell.find("pin", name)
    return p[0] if p else None


def _scalar(g, kind):
    return float(g.find(kind)[0].attrs["values"][0]) if g.find(kind) else 0.0


def clock_cost(out):
    """Per domino cell at tt: CLK and CLKD capacitance (fF) and energy per cycle (fJ),
    without and with the output switching."""
    lib = _lib(out)
    rows = []
    for f, d, fi in catalog.standard_set():
        b = catalog.build(f, d, fi)
        if b.kind != "domino":
            continue
        c = lib.find("cell", b.layout.name)[0]
        clk = _pin(c, "CLK")
        clkd = _pin(c, "CLKD")
        ip = clk.find("internal_power")[0]
        e_idle = _scalar(ip, "rise_power") + _scalar(ip, "fall_power")
        xp = _pin(c, "X").find("internal_power")[0]
        e_sw = e_idle + _scalar(xp, "rise_power")
        rows.append((b.layout.name, f, len(b.data_inputs), d, float(clk.attrs["capacitance"]) * 1e3,
                     float(clkd.attrs["capacitance"]) * 1e3 if clkd else None, e_idle * 1e3, e_sw * 1e3))
    return rows


def clock_cost_md(out):
    lines = ["# Clock cost of the domino cells (tt_025C_1v80)", "",
             "Generated from lib/idlekeeper__tt_025C_1v80.lib by `make docs/clock_cost.md`.  Capacitance: AC at the "
             "precharge operating point.  Energy per cycle from VDD over one 5 ns precharge/evaluate cycle: idle "
             "(all inputs low, only the clocks toggle) and switching (all inputs rise during evaluate, X rises and is "
             "precharged back).  Input slew 0.05 ns, load 0.006 pF per drive unit.", "",
             "| cell | family | fan-in | drive | CLK (fF) | CLKD (fF) | energy idle (fJ) | energy switching (fJ) |",
             "|---|---|---|---|---|---|---|---|"]
    for n, f, fi, d, cclk, cclkd, ei, es in clock_cost(out):
        lines.append(f"| {n} | {f} | {fi} | {d} | {cclk:.2f} | {'-' if cclkd is None else f'{cclkd:.2f}'} | {ei:.1f} | {es:.1f} |")
    return "\n".join(lines) + "\n"


def datasheets(out, specs=None):
    """<out>/datasheets/<cell>.md: the build's datasheet with this build's
    sign-off results and characterization.  Returns the paths."""
    lib = _lib(out)
    rep = json.load(open(os.path.join(out, "signoff", "report.json")))
    os.makedirs(os.path.join(out, "datasheets"), exist_ok=True)
    paths = []
    for f, d, fi in specs or catalog.standard_set():
        b = catalog.build(f, d, fi)
        n = b.layout.name
        c = lib.find("cell", n)[0]
        res = rep["cells"].get(n, {})
        extra = [f"area {float(c.attrs['area']):.2f} um2, leakage {float(c.attrs['cell_leakage_power']):.3g} nW (tt, mean of states)"]
        caps = [f"{p.args[0]} {float(p.attrs['capacitance']) * 1e3:.2f} fF" for p in c.find("pin") if "capacitance" in p.attrs]
        if caps:
            extra.append("pin capacitance (tt): " + ", ".join(caps))
        for p in c.find("pin"):
            for t in p.find("timing"):
                for g in t.groups:
                    if g.kind.startswith("cell_"):
                        i2, v = table(g)
                        extra.append(f"{t.attrs['related_pin']}->{p.args[0]} {t.attrs['timing_type']} {g.kind} (ns), "
                                     f"slew 0.15 ns, loads {', '.join(f'{x:g}' for x in i2)} pF: "
                                     + ", ".join(f"{x:.3f}" for x in v[2]))
                        break
        if b.kind == "domino":
            xp = _pin(c, "X").find("internal_power")
            cp = _pin(c, "CLK").find("internal_power")
            e_idle = _scalar(cp[0], "rise_power") + _scalar(cp[0], "fall_power")
            extra.append(f"energy per cycle (tt): idle {e_idle * 1e3:.1f} fJ, switching {(e_idle + _scalar(xp[0], 'rise_power')) * 1e3:.1f} fJ")
            nm = res.get("nm", {})
            extra.append("noise margin all/single inputs (V): " + ", ".join(
                f"{k} {v['all']:.3f}/{v['single']:.3f}" for k, v in nm.items() if v.get("all") is not None))
            extra.append("precharge time, CLK falling to the domino node at 90% VDD (ns): " + ", ".join(
                f"{k} {v:.3f}" for k, v in res.get("precharge_ns", {}).items() if v is not None))
            extra.append("sizing: " + json.dumps(b.sizes))
        results = {"Magic DRC (tapped)": res.get("magic_drc"), "LVS": res.get("lvs"), **{
            k: f"{v['checks'] - len(v['failures'])}/{v['checks']} checks" for k, v in res.items() if k.startswith("sim_")}}
        text = datasheet.datasheet(b, results) + "\n## Characterization\n\n" + "\n".join(f"- {e}" for e in extra) + \
            f"\n\n![layout](../cells/{n}/{n}.png)\n"
        path = os.path.join(out, "datasheets", n + ".md")
        with open(path, "w") as fh:
            fh.write(text)
        paths.append(path)
    return paths


if __name__ == "__main__":
    out, md = sys.argv[1], sys.argv[2]
    with open(md, "w") as fh:
        fh.write(clock_cost_md(out))
