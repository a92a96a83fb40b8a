"""The paper's test vehicle (Allam et al., Sec. 3.1): a 3-stage chain of OR8
gates, each stage driving fan-out 3 (one input of each of three OR8 gates of
the next stage), CD versus HS, beside an OR8 built from kit cells (two
sky130_fd_sc_hd__or4_4 into an or2_4, from the kit's SPICE netlist, referenced
in place).  Our cells are the Magic-extracted netlists with R and C; the
kit cells are its schematic netlists (no parasitics), which favours the kit.

Per chain: stage 1 (one gate, A0 driven), stage 2 (three gates on stage 1's X),
stage 3 (three gates on the first stage-2 gate's X), and three gates loading
the first stage-3 gate.  Off-path outputs carry 5 fF.  One 2 ns cycle
(500 MHz as in the paper): 1 ns precharge, 1 ns evaluate; A0 rises 0.1 ns into
evaluate.  HS: stage k gets CLKD = CLK + 0.25 ns + 0.15 ns * (k-1) (a delayed
clock per stage, as clock-delayed domino does).  Delay: A0 50% to the last
stage's X 50%.  Energy: supply charge x VDD over the switching cycle."""
import os
from concurrent.futures import ThreadPoolExecutor

from ..verify import simulate
from ..verify.simulate import CORNERS, SPICE_LIB

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                         "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
PERIOD = 2.0  # ns


def _domino_gate(b, pex, name, a0, out, clkd):
    nodes = {a: "0" for a in b.data_inputs}
    nodes.update({"A0": a0, "CLK": "clk", "CLKD": clkd, "X": out})
    return simulate._instance(b, pex, name, nodes)


def _kit_or8(name, a0, out):
    sup = "0 0 vdd vdd"   # VGND VNB VPB VPWR
    return [f"X{name}_a {a0} 0 0 0 {sup} {name}_m0 sky130_fd_sc_hd__or4_4",
            f"X{name}_b 0 0 0 0 {sup} {name}_m1 sky130_fd_sc_hd__or4_4",
            f"X{name}_c {name}_m0 {name}_m1 {sup} {out} sky130_fd_sc_hd__or2_4"]


def deck(kind, corner, b=None, pex=None):
    model, temp, vdd = CORNERS[corner]
    lines = [f"* OR8 chain {kind} {corner}", f".lib {SPICE_LIB} {model}", f".temp {temp}", f"VDD vdd 0 {vdd}"]
    lines.append(f'.include "{pex}"' if pex else f'.include "{KIT_SPICE}"')
    if kind != "kit":
        lines.append(f"VCLK clk 0 PWL(0 0 1n 0 1.03n {vdd} 2n {vdd} 2.03n 0)")
        for k in (1, 2, 3, 4):
            t = 1 + 0.25 + 0.15 * (k - 1)
            lines.append(f"VCLKD{k} clkd{k} 0 PWL(0 0 {t}n 0 {t + 0.03}n {vdd} {t + 1}n {vdd} {t + 1.03}n 0)")
        lines.append(f"VA a0 0 PWL(0 0 1.1n 0 1.15n {vdd} 1.9n {vdd} 1.95n 0)")
    else:
        lines.append(f"VA a0 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)")
    gate = (lambda n, a, o, k: [_domino_gate(b, pex, n, a, o, f"clkd{k}")]) if kind != "kit" else \
        (lambda n, a, o, k: _kit_or8(n, a, o))
    nets = {1: "s1"}
    lines += gate("g1", "a0", "s1", 1)
    for k, src in ((2, "s1"), (3, "s2_0"), (4, "s3_0")):
        for i in range(3):
            out = f"s{k}_{i}"
            lines += gate(f"g{k}_{i}", src, out, k)
            if not (k < 4 and i == 0):
                lines.append(f"C{out} {out} 0 5f")
    t0 = 1.0 if kind != "kit" else 0.0
    h = vdd / 2
    lines += [".control", "tran 2p 2n 0 10p",
              f"meas tran ik_{kind}__delay__0 TRIG v(a0) VAL={h} RISE=1 TARG v(s3_0) VAL={h} RISE=1",
              f"meas tran ik_{kind}__charge__0 INTEG i(VDD) FROM=0 TO={PERIOD}n", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def run(build_dir, workdir, corners=("tt", "ss")):
    from ..cells import catalog
    os.makedirs(workdir, exist_ok=True)
    jobs = {}
    with ThreadPoolExecutor(6) as pool:
        for c in corners:
            for fam in ("CD", "HS"):
                b = catalog.build(fam, 1, 8)
                pex = os.path.abspath(os.path.join(build_dir, "cells", b.layout.name, b.layout.name + ".pex.spice"))
                text, vdd = deck(fam, c, b, pex)
                jobs[(fam, c)] = (pool.submit(simulate.ngspice, text, os.path.join(workdir, f"chain_{fam}_{c}.sp"), workdir), vdd)
            text, vdd = deck("kit", c)
            jobs[("kit", c)] = (pool.submit(simulate.ngspice, text, os.path.join(workdir, f"chain_kit_{c}.sp"), workdir), vdd)
        res = {}
        for (kind, c), (f, vdd) in jobs.items():
            m = f.result().get((kind.lower(), 0), {})
            d, q = m.get("DELAY"), m.get("CHARGE")
            res[(kind, c)] = (d * 1e12 if d else None, -q * vdd * 1e15 if q else None)
    return res


def table_md(build_dir, workdir):
    import json
    res = run(build_dir, workdir)
    rep = json.load(open(os.path.join(build_dir, "signoff", "report.json")))
    nm = {f: rep["cells"][f"ik_{f.lower()}dom_or8_1"]["nm"] for f in ("CD", "HS")}
    rows = ["| OR8 | NM all inputs tt / leak (V) | delay tt (ps) | energy/cycle tt (fJ) | delay ss (ps) | energy/cycle ss (fJ) |",
            "|---|---|---|---|---|---|"]
    for kind, label in (("CD", "CD (ik_cddom_or8_1)"), ("HS", "HS (ik_hsdom_or8_1)"), ("kit", "kit: 2 x or4_4 + or2_4")):
        n = f"{nm[kind]['tt']['all']:.3f} / {nm[kind]['leak']['all']:.3f}" if kind in nm else "static"
        f = lambda v: f"{v:.0f}" if v is not None else "-"
        rows.append(f"| {label} | {n} | {f(res[(kind, 'tt')][0])} | {f(res[(kind, 'tt')][1])} | "
                    f"{f(res[(kind, 'ss')][0])} | {f(res[(kind, 'ss')][1])} |")
    return "# 3-stage OR8 chain, fan-out 3\n\n" + " ".join(__doc__.split()) + \
        "\n\nGenerated by `make docs/or8_chain.md`.\n\n" + "\n".join(rows) + "\n"


if __name__ == "__main__":
    import sys
    text = table_md(sys.argv[1], os.path.abspath(os.path.join(sys.argv[1], "chain")))
    open(sys.argv[2], "w").write(text)
    print(text)
