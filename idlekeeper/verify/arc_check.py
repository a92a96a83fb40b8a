"""Re-simulate sampled Liberty table points of a cell with a bench of its own
(literal single-shot stimulus, no shared code with the characterizer's sweep)
and compare with the tables: within 10%.

Sampling.  A point is (arc, input slew i, load j); one simulation of it checks
the delay table (cell_rise/cell_fall) and the transition table
(rise_/fall_transition) of that edge.  The points whose delay is at least
MIN_VALUE are split into STRATA by their place in the table (i/(n1-1) +
j/(n2-1), low to high: small slew and load, middle, large), and one point is
drawn from each stratum, so every run checks the table's corners and middle.
The draw is seeded by (seed, cell, corner); the seed is printed and a run
with IK_ARC_SEED=<seed> repeats it.  A +30% change of any one sampled-table
value at a point p is caught by a run with probability 1/|stratum of p|
(`catch_rate`); a change of a whole table or row, with certainty.  Not
re-simulated: points with delay below MIN_VALUE, setup constraints and the
power tables."""
import os
import random

from ..characterize.libparse import parse, table
from . import simulate
from .simulate import CORNERS, SPICE_LIB

TOLERANCE = 0.10
MIN_VALUE = 0.03   # ns: points below this are not picked (10% of a few ps is noise)
STRATA = 3
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def arcs(lib, cell):
    """[(related_pin, timing_type, edge, index_1, index_2, delays, transitions or None)]."""
    c = lib.find("cell", cell)[0]
    i1 = [float(x) for x in lib.find("lu_table_template")[0].attrs["index_1"][0].split(",")]
    out = []
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            tabs = {g.kind: table(g) for g in t.groups if g.kind in EDGE_TABLES["rise"] + EDGE_TABLES["fall"]}
            for edge, (dk, tk) in EDGE_TABLES.items():
                if dk in tabs:
                    i2, vals = tabs[dk]
                    out.append((t.attrs["related_pin"], t.attrs["timing_type"], edge, i1, i2, vals,
                                tabs[tk][1] if tk in tabs else None))
    return out


def strata(arc_list):
    """[[(arc index, i, j)] per stratum] of the points that may be drawn."""
    out = [[] for _ in range(STRATA)]
    for a, arc in enumerate(arc_list):
        n1, n2 = len(arc[3]), len(arc[4])
        for i in range(n1):
            for j in range(n2):
                if abs(arc[5][i][j]) >= MIN_VALUE:
                    pos = (i / max(1, n1 - 1) + j / max(1, n2 - 1)) / 2
                    out[min(STRATA - 1, int(pos * STRATA))].append((a, i, j))
    return out


def sample(arc_list, seed, cell, corner):
    """One point from each non-empty stratum (seeded): [(arc index, i, j)]."""
    rng = random.Random(f"{seed}:{cell}:{corner}")
    return [rng.choice(s) for s in strata(arc_list) if s]


def catch_rate(arc_list, point):
    """Probability that one run samples `point` (so catches a change there)."""
    for s in strata(arc_list):
        if point in s:
            return 1 / len(s)
    return 0.0


def _point(b, pex, corner, arc, slew_ns, load_pf, k):
    """Netlist lines of one point (nodes suffixed _k) and its two measurements."""
    _, _, vdd = CORNERS[corner]
    rel, ttype, edge = arc[0], arc[1], arc[2]
    ramp = slew_ns / 0.6
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    y = f"y_{k}"
    src, nodes = {}, {p: "0" for p in b.inputs}
    if b.kind == "domino":
        nodes.update({p: f"n_{p}_{k}" for p in b.inputs})
        if rel != "CLK":                      # data arc: evaluate after a precharge
            src["CLK"] = f"PWL(0 0 1n 0 1.03n {vdd})"
            src[rel] = f"PWL(0 0 1.1n 0 {1.1 + ramp:.4f}n {vdd})"
            for p in b.side_inputs(rel):      # AND-OR: its stack partners high from the start
                src[p] = f"{vdd}"
            trig = f"v(n_{rel}_{k}) VAL={h} RISE=1"
        elif ttype == "falling_edge":         # precharge arc: X high, then CLK falls
            src["CLK"] = f"PWL(0 0 1n 0 1.03n {vdd} 2.7n {vdd} {2.7 + ramp:.4f}n 0)"
            src[b.data_inputs[0]] = f"PWL(0 0 1.1n 0 1.13n {vdd} 2.5n {vdd} 2.53n 0)"
            for p in b.side_inputs(b.data_inputs[0]):
                src[p] = f"{vdd}"
            trig = f"v(n_CLK_{k}) VAL={h} FALL=1"
        else:                                 # D1 rising_edge: input high in precharge
            src["CLK"] = f"PWL(0 0 1n 0 {1 + ramp:.4f}n {vdd})"
            src[b.data_inputs[0]] = f"PWL(0 0 0.5n 0 0.53n {vdd})"
            trig = f"v(n_CLK_{k}) VAL={h} RISE=1"
        if "CLKD" in b.clocks:
            src["CLKD"] = f"PWL(0 0 1.25n 0 1.28n {vdd} 2.95n {vdd} 2.98n 0)"
        for p in b.inputs:                    # every other input held low, never left floating
            src.setdefault(p, "0")
    else:
        a = b.inputs[0]
        nodes = {a: f"n_in_{k}"}
        inv = b.function[b.outputs[0]].startswith("!")
        in_rises = (edge == "rise") != inv
        src[a] = (f"PWL(0 0 1n 0 {1 + ramp:.4f}n {vdd})" if in_rises else f"PWL(0 {vdd} 1n {vdd} {1 + ramp:.4f}n 0)")
        trig = f"v(n_in_{k}) VAL={h} {'RISE' if in_rises else 'FALL'}=1"
    nodes[b.outputs[0]] = y
    e = "RISE" if edge == "rise" else "FALL"
    a, z = (lo, hi) if edge == "rise" else (hi, lo)
    lines = [simulate._instance(b, pex, f"dut{k}", nodes), f"CY{k} {y} 0 {load_pf}p"]
    lines += [f"V{p}_{k} {nodes[p]} 0 {w}" for p, w in src.items()]
    meas = [f"meas tran ik_{b.layout.name}__delay__{k} TRIG {trig} TARG v({y}) VAL={h} {e}=1",
            f"meas tran ik_{b.layout.name}__tran__{k} TRIG v({y}) VAL={a} {e}=1 TARG v({y}) VAL={z} {e}=1"]
    return lines, meas


def _deck(b, pex, corner, points):
    """points: [(arc, slew ns, load pF)], each on its own copy of the cell."""
    model, temp, vdd = CORNERS[corner]
    lines = [f"* arc check {b.layout.name} {corner}", f".lib {SPICE_LIB} {model}", f".temp {temp}",
             f"VDD vdd 0 {vdd}", f'.include "{pex}"']
    meas = []
    for k, (arc, slew, load) in enumerate(points):
        ln, ms = _point(b, pex, corner, arc, slew, load, k)
        lines += ln
        meas += ms
    lines += [".control", "tran 1p 6n", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _close(table, sim):
    return sim is not None and abs(sim - table) <= TOLERANCE * abs(table)


def check(b, lib_text, pex, corner, workdir, seed, points=None):
    """Re-simulate the sampled points (or the given [(arc index, i, j)]):
    [{point, table and simulated delay/transition (ns), ok}]."""
    arc_list = arcs(parse(lib_text), b.layout.name)
    picked = points if points is not None else sample(arc_list, seed, b.layout.name, corner)
    todo = [(arc_list[a], arc_list[a][3][i], arc_list[a][4][j]) for a, i, j in picked]
    os.makedirs(workdir, exist_ok=True)
    got = simulate.ngspice(_deck(b, pex, corner, todo), os.path.join(workdir, f"arc_{b.layout.name}_{corner}.sp"), workdir)
    res = []
    for k, (a, i, j) in enumerate(picked):
        arc = arc_list[a]
        m = got.get((b.layout.name, k), {})
        d = m.get("DELAY") * 1e9 if m.get("DELAY") is not None else None
        t = m.get("TRAN") * 1e9 if m.get("TRAN") is not None else None
        want_d, want_t = arc[5][i][j], (arc[6][i][j] if arc[6] else None)
        ok = _close(want_d, d) and (want_t is None or want_t < MIN_VALUE or _close(want_t, t))
        res.append({"point": f"{arc[0]}->{b.outputs[0]} {arc[1]} {arc[2]} slew {arc[3][i]} ns load {arc[4][j]} pF",
                    "index": [a, i, j], "delay": [want_d, d], "transition": [want_t, t],
                    "catch_rate": round(catch_rate(arc_list, (a, i, j)), 4), "ok": ok})
    return res

