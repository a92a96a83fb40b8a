"""ngspice benches for Liberty tables: one ngspice process per cell and corner
runs the whole slew x load grid (alterparam + reset, so the model library is
loaded once), pin capacitances (AC) and, in the first run, energy per cycle
and leakage states.

Thresholds: delays 50% -> 50%, transitions 20% -> 80%; an input ramp of
0 -> VDD in slew/0.6 has a 20-80% slew equal to the index value."""
import os
import re

from ..verify import simulate
from ..verify.simulate import CORNERS, SPICE_LIB

SLEWS = (0.01, 0.05, 0.15, 0.4, 1.0)          # ns, input transition index_1
LOADS = (0.0005, 0.002, 0.006, 0.015, 0.04)   # pF per unit drive, index_2 (times the drive)
CYCLE = 5.0                                    # ns per domino cycle
FAST = 0.03                                    # ns, edges that are not the measured ones
CLKD_DELAY = 0.25                              # ns
ENERGY_SLEW, ENERGY_LOAD = 1, 2                # grid point of the energy / leakage run
LIBERTY_CORNERS = {"tt_025C_1v80": "tt", "ss_100C_1v60": "ss", "ff_n40C_1v95": "ff"}


def loads(b):
    return tuple(round(l * max(1, b.drive), 6) for l in LOADS)


def _ramp(t, slew, v0, v1):
    """PWL points of a ramp starting at t (ns) with 20-80% slew `slew` (ns or param)."""
    return [(t, v0), (f"{t}n+{slew}/0.6", v1)]


def _pwl(name, node, pts, vdd):
    """PWL source; its t=0 value is the parameter v0_<name> (0 unless a
    leakage state sets it), which is what `op` sees."""
    body = " ".join(f"{'{'}{t if isinstance(t, str) else f'{t}n'}{'}'} {v * vdd:.4g}" for t, v in pts)
    return f"V{name} {node} 0 PWL(0 {{v0_{name.lower()}}} {body}) AC 0"


def measured_inputs(b):
    """Inputs with their own tables: every input of an AND-OR cell; of an OR
    only A0 and A(n-1) (the others carry the nearer one's tables)."""
    ins = b.data_inputs
    if any(len(st) > 1 for st in b.stacks):
        return list(ins)
    return [ins[0]] + ([ins[-1]] if len(ins) > 1 else [])


def domino_bench(b, vdd):
    """Cycles of CYCLE ns: one per measured input (the first also measures the
    CLK fall), then D1's CLK rise arc (quiet for the others), a quiet cycle (all
    inputs 0) and one with all inputs 1.  The last two (energy) are simulated in
    the first run only.  A measured input's stack partners rise 1.5 ns into its
    cycle (precharge) so that it alone switches X."""
    ins = b.data_inputs
    measured = measured_inputs(b)
    m = len(measured)
    n_cyc = m + 3
    d1 = "CLKD" not in b.clocks and b.family.name == "D1"
    clk = []
    for c in range(n_cyc):
        t = c * CYCLE
        if c == m and d1:
            clk += _ramp(t + 2.0, "sl", 0, 1)
        else:
            clk += [(t + 2.0, 0), (t + 2.0 + FAST, 1)]
        clk += _ramp(t + 4.2, "sl" if c <= m else f"{FAST}n", 1, 0)
    src = [_pwl("CLK", "clk", clk, vdd)]
    if "CLKD" in b.clocks:
        pts = []
        for c in range(n_cyc):
            t = c * CYCLE
            pts += [(t + 2.0 + CLKD_DELAY, 0), (t + 2.0 + CLKD_DELAY + FAST, 1),
                    (t + 4.2 + CLKD_DELAY, 1), (t + 4.2 + CLKD_DELAY + FAST, 0)]
        src.append(_pwl("CLKD", "clkd", pts, vdd))
    for a in ins:
        pts = []
        for c, mi in enumerate(measured):
            t = c * CYCLE
            if a == mi:
                pts += _ramp(t + 2.1, "sl", 0, 1) + [(t + 4.0, 1), (t + 4.0 + FAST, 0)]
            elif a in b.side_inputs(mi):
                pts += [(t + 1.5, 0), (t + 1.5 + FAST, 1), (t + 4.0, 1), (t + 4.0 + FAST, 0)]
        if d1 and a == ins[0]:
            t = m * CYCLE
            pts += [(t + 1.5, 0), (t + 1.5 + FAST, 1), (t + 4.0, 1), (t + 4.0 + FAST, 0)]
        t = (m + 2) * CYCLE
        pts += [(t + 2.1, 0), (t + 2.1 + FAST, 1), (t + 4.0, 1), (t + 4.0 + FAST, 0)]
        src.append(_pwl(a, f"in_{a}", pts, vdd))
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    first = measured[0]
    meas = {
        f"{first}_rise": f"TRIG v(in_{first}) VAL={h} RISE=1 TARG v(x) VAL={h} RISE=1",
        f"{first}_x90": f"TRIG v(in_{first}) VAL={h} RISE=1 TARG v(x) VAL={0.9 * vdd:.4g} RISE=1",
        f"{first}_rtran": f"TRIG v(x) VAL={lo} RISE=1 TARG v(x) VAL={hi} RISE=1",
        "clkfall_fall": f"TRIG v(clk) VAL={h} FALL=1 TARG v(x) VAL={h} FALL=1",
        "clkfall_ftran": f"TRIG v(x) VAL={hi} FALL=1 TARG v(x) VAL={lo} FALL=1",
    }
    for c, a in enumerate(measured[1:], start=2):
        r = 1 + sum(a in b.side_inputs(e) for e in measured[:c - 1])   # its rises as a side input before
        meas[f"{a}_rise"] = f"TRIG v(in_{a}) VAL={h} RISE={r} TARG v(x) VAL={h} RISE={c}"
        meas[f"{a}_rtran"] = f"TRIG v(x) VAL={lo} RISE={c} TARG v(x) VAL={hi} RISE={c}"
    if d1:
        meas["clkrise_rise"] = f"TRIG v(clk) VAL={h} RISE={m + 1} TARG v(x) VAL={h} RISE={m + 1}"
        meas["clkrise_rtran"] = f"TRIG v(x) VAL={lo} RISE={m + 1} TARG v(x) VAL={hi} RISE={m + 1}"
    t3, t4 = (m + 1) * CYCLE, (m + 2) * CYCLE
    energy = {"e_idle": (t3, t3 + CYCLE), "e_all": (t4, t4 + CYCLE)}   # whole cycles (ns)
    nodes = {a: f"in_{a}" for a in ins}
    nodes.update({"CLK": "clk", "CLKD": "clkd", "X": "x"})
    tstop = (m + (1 if d1 else 0)) * CYCLE
    return src, nodes, meas, energy, tstop, n_cyc * CYCLE


def static_bench(b, vdd):
    """A rises at 0.5 ns, falls at 3.5 ns (both with the index slew)."""
    a, o = b.inputs[0], b.outputs[0]
    src = [_pwl(a, f"in_{a}", _ramp(0.5, "sl", 0, 1) + _ramp(3.5, "sl", 1, 0), vdd)]
    inv = b.function[o].startswith("!")
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    out_r, out_f = ("FALL", "RISE") if inv else ("RISE", "FALL")
    meas = {
        f"{a}_{'fall' if inv else 'rise'}": f"TRIG v(in_{a}) VAL={h} RISE=1 TARG v(x) VAL={h} {out_r}=1",
        f"{a}_{'rise' if inv else 'fall'}": f"TRIG v(in_{a}) VAL={h} FALL=1 TARG v(x) VAL={h} {out_f}=1",
        f"{a}_rtran": f"TRIG v(x) VAL={lo} RISE=1 TARG v(x) VAL={hi} RISE=1",
        f"{a}_ftran": f"TRIG v(x) VAL={hi} FALL=1 TARG v(x) VAL={lo} FALL=1",
    }
    energy = {"e_toggle": (0.3, 6.5)}
    return src, {a: f"in_{a}", o: "x"}, meas, energy, 6.5, 6.5


def leakage_states(b):
    """{state: {source: 0|1}} held for the DC leakage operating points."""
    if b.kind == "domino":
        ins = {a: 0 for a in b.data_inputs}
        clk0 = {c: 0 for c in b.clocks}
        clk1 = {c: 1 for c in b.clocks}
        return {"precharged": {**clk0, **ins}, "evaluate_all0": {**clk1, **ins},
                "evaluate_all1": {**clk1, **{a: 1 for a in b.data_inputs}}}
    return {f"{b.inputs[0]}{v}": {b.inputs[0]: v} for v in (0, 1)} if b.inputs else {"static": {}}


def tie_bench(b, vdd):
    """No inputs: leakage only."""
    return [], {b.outputs[0]: "x"}, {}, {}, 0, 0


def deck(b, pex, corner):
    model, temp, vdd = CORNERS[corner]
    bench = {"domino": domino_bench, "tie": tie_bench}.get(b.kind, static_bench)
    src, nodes, meas, energy, tstop, tfull = bench(b, vdd)
    ld = loads(b)
    v0 = " ".join(f"v0_{p.lower()}=0" for p in b.inputs)
    lines = [f"* idle-keeper characterization {b.layout.name} {corner}", f".lib {SPICE_LIB} {model}",
             f".temp {temp}", f".param sl={SLEWS[ENERGY_SLEW]}n cl={ld[ENERGY_LOAD]}p {v0}",
             f"VDD vdd 0 {vdd}", f'.include "{pex}"', *src,
             simulate._instance(b, pex, "c", nodes), "CL x 0 {cl}", ".control", "set noaskquit"]
    # pin capacitance: AC at the t=0 operating point (CLK low: precharged / inputs low)
    pins = [p for p in b.inputs]
    for p in pins:
        lines += [f"alter @V{p}[acmag]=1", "ac lin 1 1meg 1meg",
                  f"let ik_cap_{p} = abs(imag(i(V{p})))/(2*pi*1e6)", f"print ik_cap_{p}", f"alter @V{p}[acmag]=0"]
    for i, s in enumerate(SLEWS if meas else ()):
        for j, l in enumerate(ld):
            lines += [f"alterparam sl={s}n", f"alterparam cl={l}p", "reset"]
            full = i == ENERGY_SLEW and j == ENERGY_LOAD
            lines.append(f"tran 2p {tfull if full else tstop}n 0 10p")  # tmax 10 ps: transitions within ~5% of 2 ps steps
            for k, m in meas.items():
                lines.append(f"meas tran ik_{k}_{i}_{j} {m}")
            if full:
                for k, (t0, t1) in energy.items():
                    lines.append(f"meas tran ik_{k} INTEG i(VDD) FROM={t0}n TO={t1}n")
    for state, vals in leakage_states(b).items():
        lines += [f"alterparam v0_{p.lower()}={v * vdd}" for p, v in vals.items()]
        lines += ["reset", "op", f"let ik_leak_{state} = -i(VDD)*{vdd}", f"print ik_leak_{state}"]
    lines += ["quit", ".endc", ".end"]
    if b.kind == "domino":  # start the evaluate-state operating points from a precharged node
        lines.insert(7, f".nodeset v(xc.dyn)={vdd}")
    return "\n".join(lines) + "\n", vdd


def run(b, pex, corner, workdir):
    """Raw measurements: {name: value} (delays s, charges C, capacitances F)."""
    text, vdd = deck(b, pex, corner)
    path = os.path.join(workdir, f"char_{b.layout.name}_{corner}.sp")
    rc, log = simulate.run_deck(text, path, workdir)
    out = {}
    for m in re.finditer(r"^(ik_\S+)\s*=\s*(\S+)", log, re.M):
        try:
            out[m[1][3:].lower()] = float(m[2])
        except ValueError:
            pass
    if not out:
        raise RuntimeError(f"characterization measured nothing (rc={rc}); see {path}.log")
    return out, vdd
