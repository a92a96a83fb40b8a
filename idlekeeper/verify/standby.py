"""MHS standby on the extracted netlist: with CLK and CLKD high, inputs low and
SLEEP raised, the keeper discharges the domino node onto SLEEP_B and X rises
(Allam et al., Sec. 5); SLEEP low again and one precharge restore X = 0.

Bench: precharge to 1 ns, CLK at 1 ns, CLKD at 1.25 ns, all inputs low;
SLEEP rises at 2 ns, falls at 6 ns; CLK falls at 7 ns and rises at 8 ns.
Checked: X < 0.1 VDD at 1.9 ns (the keeper holds the node in active mode),
X > 0.9 VDD at 5.9 ns (standby), X < 0.1 VDD at 7.9 ns (precharged again)."""
import os

from . import simulate
from .simulate import CORNERS, SPICE_LIB

POINTS = {"active": 1.9, "standby": 5.9, "restored": 7.9}   # ns


def deck(b, pex, corner):
    model, temp, vdd = CORNERS[corner]
    n = b.layout.name
    nodes = {a: "0" for a in b.data_inputs}
    nodes.update({"CLK": "clk", "CLKD": "clkd", "SLEEP": "sleep", "X": "x"})
    lines = [f"* standby {n} {corner}", f".lib {SPICE_LIB} {model}", f".temp {temp}", f"VDD vdd 0 {vdd}",
             f".include {pex}", f"VCLK clk 0 PWL(0 0 1n 0 1.05n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd})",
             f"VCLKD clkd 0 PWL(0 0 1.25n 0 1.3n {vdd} 7.25n {vdd} 7.3n 0 8.25n 0 8.3n {vdd})",
             f"VSLEEP sleep 0 PWL(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0)",
             simulate._instance(b, pex, "dut", {k: v for k, v in nodes.items() if k in b.inputs + b.outputs}),
             "CX x 0 10f", ".control", "tran 5p 8.5n"]
    lines += [f"meas tran ik_{n}__{k}__0 FIND v(x) AT={t}n" for k, t in POINTS.items()]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def check(b, pex, corner, workdir):
    """({point: V}, ok)."""
    text, vdd = deck(b, pex, corner)
    got = simulate.ngspice(text, os.path.join(workdir, f"standby_{b.layout.name}_{corner}.sp"), workdir)
    v = {k.lower(): x for k, x in got.get((b.layout.name, 0), {}).items()}
    ok = (len(v) == 3 and v["active"] < 0.1 * vdd and v["standby"] > 0.9 * vdd and v["restored"] < 0.1 * vdd)
    return v, ok
