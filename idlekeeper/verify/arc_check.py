"""Re-simulate one Liberty arc point of a cell with a bench of its own
(literal single-shot stimulus, no shared code with the characterizer's
sweep) and compare with the table: within 10%."""
import hashlib
import os

from ..characterize.libparse import parse, table
from . import simulate
from .simulate import CORNERS, SPICE_LIB

TOLERANCE = 0.10
MIN_VALUE = 0.03   # ns: points below this are not picked (10% of a few ps is noise)


def arcs(lib, cell):
    """[(related_pin, timing_type, table kind, index_1, index_2, values)] of a cell's delay tables."""
    c = lib.find("cell", cell)[0]
    i1 = [float(x) for x in lib.find("lu_table_template")[0].attrs["index_1"][0].split(",")]
    out = []
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            for g in t.groups:
                if g.kind in ("cell_rise", "cell_fall"):
                    i2, vals = table(g)
                    out.append((t.attrs["related_pin"], t.attrs["timing_type"], g.kind, i1, i2, vals))
    return out


def pick(cell, candidates):
    """A deterministic pseudo-random (arc, i, j) with a value >= MIN_VALUE."""
    h = int(hashlib.sha256(cell.encode()).hexdigest(), 16)
    arc = candidates[h % len(candidates)]
    points = [(i, j) for i in range(len(arc[3])) for j in range(len(arc[4])) if abs(arc[5][i][j]) >= MIN_VALUE]
    i, j = points[(h // 7) % len(points)]
    return arc, i, j


def _deck(b, pex, corner, arc, slew_ns, load_pf):
    model, temp, vdd = CORNERS[corner]
    rel, ttype, kind = arc[0], arc[1], arc[2]
    ramp = slew_ns / 0.6
    h = vdd / 2
    src, nodes = {}, {p: "0" for p in b.inputs}
    if b.kind == "domino":
        nodes.update({p: f"n_{p}" for p in b.inputs})
        if rel != "CLK":                      # data arc: evaluate after a precharge
            src["CLK"] = f"PWL(0 0 1n 0 1.03n {vdd})"
            src[rel] = f"PWL(0 0 1.1n 0 {1.1 + ramp:.4f}n {vdd})"
            for p in b.side_inputs(rel):      # AND-OR: its stack partners high from the start
                src[p] = f"{vdd}"
            trig, targ = f"v(n_{rel}) VAL={h} RISE=1", f"v(y) VAL={h} RISE=1"
        elif ttype == "falling_edge":         # precharge arc: X high, then CLK falls
            src["CLK"] = f"PWL(0 0 1n 0 1.03n {vdd} 2.7n {vdd} {2.7 + ramp:.4f}n 0)"
            src[b.data_inputs[0]] = f"PWL(0 0 1.1n 0 1.13n {vdd} 2.5n {vdd} 2.53n 0)"
            for p in b.side_inputs(b.data_inputs[0]):
                src[p] = f"{vdd}"
            trig, targ = f"v(n_CLK) VAL={h} FALL=1", f"v(y) VAL={h} FALL=1"
        else:                                 # D1 rising_edge: input high in precharge
            src["CLK"] = f"PWL(0 0 1n 0 {1 + ramp:.4f}n {vdd})"
            src[b.data_inputs[0]] = f"PWL(0 0 0.5n 0 0.53n {vdd})"
            trig, targ = f"v(n_CLK) VAL={h} RISE=1", f"v(y) VAL={h} RISE=1"
        if "CLKD" in b.clocks:
            src["CLKD"] = f"PWL(0 0 1.25n 0 1.28n {vdd} 2.95n {vdd} 2.98n 0)"
        for p in b.inputs:                    # every other input held low, never left floating
            src.setdefault(p, "0")
    else:
        a = b.inputs[0]
        nodes[a] = "n_in"
        inv = b.function[b.outputs[0]].startswith("!")
        out_rises = kind == "cell_rise"
        in_rises = out_rises != inv
        src[a] = (f"PWL(0 0 1n 0 {1 + ramp:.4f}n {vdd})" if in_rises else f"PWL(0 {vdd} 1n {vdd} {1 + ramp:.4f}n 0)")
        trig = f"v(n_in) VAL={h} {'RISE' if in_rises else 'FALL'}=1"
        targ = f"v(y) VAL={h} {'RISE' if out_rises else 'FALL'}=1"
        nodes = {a: "n_in"}
    nodes[b.outputs[0]] = "y"
    lines = [f"* arc check {b.layout.name}", f".lib {SPICE_LIB} {model}", f".temp {temp}", f"VDD vdd 0 {vdd}",
             f".include {pex}", simulate._instance(b, pex, "dut", nodes), f"CY y 0 {load_pf}p"]
    for p, w in src.items():
        lines.append(f"V{p} {nodes.get(p, 'n_in')} 0 {w}")
    lines += [".control", "tran 1p 6n", f"meas tran ik_{b.layout.name}__arc__0 TRIG {trig} TARG {targ}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check(b, lib_text, pex, corner, workdir):
    """(description, table value ns, simulated ns, ok)."""
    lib = parse(lib_text)
    arc, i, j = pick(b.layout.name, arcs(lib, b.layout.name))
    slew, load, want = arc[3][i], arc[4][j], arc[5][i][j]
    os.makedirs(workdir, exist_ok=True)
    got = simulate.ngspice(_deck(b, pex, corner, arc, slew, load), os.path.join(workdir, f"arc_{b.layout.name}.sp"), workdir)
    sim = got.get((b.layout.name, 0), {}).get("ARC")
    sim_ns = sim * 1e9 if sim is not None else None
    ok = sim_ns is not None and abs(sim_ns - want) <= TOLERANCE * abs(want)
    desc = f"{arc[0]}->{b.outputs[0]} {arc[1]} {arc[2]} slew {slew} ns load {load} pF"
    return desc, want, sim_ns, ok
