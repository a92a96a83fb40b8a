"""Logic after extraction: the Verilog model (run in iverilog) gives the
expected outputs; ngspice runs every vector on the Magic-extracted netlist
with parasitic C, one ngspice process per corner for all cells at once."""
import itertools
import os
import re
import shutil

from .tools import SPICE_LIB, SPINIT, run

CORNERS = {  # Liberty-style names; model corner, temperature, VDD
    "tt": ("tt", 25, 1.80),
    "ss": ("ss", 100, 1.60),
    "ff": ("ff", -40, 1.95),
}
PERIOD = 2.0e-9     # one vector per period
EDGE = 50e-12
LOAD = 10e-15       # per output
HIGH, LOW = 0.9, 0.1  # a logic 1 is above 0.9 VDD, a 0 below 0.1 VDD, at the end of the period


def vectors(fam):
    return [dict(zip(fam.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(fam.inputs))]


def oracle(builts, lib_verilog, workdir):
    """Expected outputs per cell and vector, from the Verilog models in iverilog."""
    os.makedirs(workdir, exist_ok=True)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    for b in builts:
        fam, n = b.family, b.layout.name
        for p in fam.inputs:
            tb.append(f"  reg {n}_{p};")
        for p in fam.outputs:
            tb.append(f"  wire {n}_{p};")
        conns = ", ".join(f".{p}({n}_{p})" for p in fam.inputs + fam.outputs)
        tb.append(f"  {n} u_{n} ({conns});")
    tb.append("  initial begin")
    for b in builts:
        fam, n = b.family, b.layout.name
        for k, vec in enumerate(vectors(fam)):
            tb += [f"    {n}_{p} = {v};" for p, v in vec.items()]
            tb.append("    #1;")
            outs = " ".join(f"{o}=%b" for o in fam.outputs)
            tb.append(f'    $display("VEC {n} {k} {outs}", {", ".join(f"{n}_{o}" for o in fam.outputs)});')
    tb += ["    $finish;", "  end", "endmodule"]
    tbp = os.path.join(workdir, "oracle_tb.v")
    with open(tbp, "w") as f:
        f.write("\n".join(tb) + "\n")
    exe = os.path.join(workdir, "oracle.vvp")
    rc, out = run(["iverilog", "-o", exe, lib_verilog, tbp])
    if rc:
        raise RuntimeError(f"iverilog failed:\n{out}")
    rc, out = run(["vvp", "-n", exe])
    expect = {}
    for m in re.finditer(r"VEC (\S+) (\d+) (.*)", out):
        expect[(m[1], int(m[2]))] = {k: v for k, v in (kv.split("=") for kv in m[3].split())}
    return expect


def _ports(pex):
    m = re.search(r"^\.subckt (\S+) (.*)$", open(pex).read(), re.M)
    return m[2].split()


def deck(builts, pex_paths, corner):
    model, temp, vdd = CORNERS[corner]
    lines = [f"* idle-keeper logic check, corner {corner}", f".lib {SPICE_LIB} {model}",
             f".temp {temp}", f"VDD vdd 0 {vdd}"]
    meas = []
    for b in builts:
        fam, n = b.family, b.layout.name
        lines.append(f".include {pex_paths[n]}")
        vecs = vectors(fam)
        for p in fam.inputs:
            pts = ["0", "0"]
            for k, vec in enumerate(vecs):
                v = vdd * vec[p]
                pts += [f"{k * PERIOD + EDGE:.4e}", f"{v}", f"{(k + 1) * PERIOD:.4e}", f"{v}"]
            lines.append(f"V{n}_{p} {n}_{p} 0 PWL({' '.join(pts)})")
        node = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        node.update({p: f"{n}_{p}" for p in fam.inputs + fam.outputs})
        lines.append(f"X{n} {' '.join(node[p] for p in _ports(pex_paths[n]))} {n}")
        for o in fam.outputs:
            lines.append(f"C{n}_{o} {n}_{o} 0 {LOAD}")
            for k in range(max(1, len(vecs))):
                meas.append(f"meas tran ik_{n}__{o}__{k} FIND v({n}_{o}) AT={(k + 1) * PERIOD - 0.1e-9:.4e}")
    tstop = max(max(1, len(vectors(b.family))) for b in builts) * PERIOD
    lines += [".control", f"tran 5p {tstop:.4e}", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(builts, pex_paths, corner, workdir):
    """Return {(cell, vector index): {output: volts}} measured at the period ends."""
    os.makedirs(workdir, exist_ok=True)
    shutil.copy(SPINIT, os.path.join(workdir, ".spiceinit"))
    path = os.path.join(workdir, f"logic_{corner}.sp")
    with open(path, "w") as f:
        f.write(deck(builts, pex_paths, corner))
    rc, out = run(["ngspice", "-b", path], cwd=workdir, log=path + ".log")
    got = {}
    for m in re.finditer(r"^ik_(\S+?)__(\S+?)__(\d+)\s*=\s*(\S+)", out, re.M):
        got.setdefault((m[1], int(m[3])), {})[m[2].upper()] = float(m[4])
    if rc and not got:
        raise RuntimeError(f"ngspice failed at {corner}; see {path}.log")
    return got


def compare(builts, expect, got, corner):
    """Per cell: list of failing vectors (empty = pass) and the vector count."""
    vdd = CORNERS[corner][2]
    res = {}
    for b in builts:
        n, fam = b.layout.name, b.layout.name and b.family
        bad, count = [], 0
        for k in range(max(1, len(vectors(fam)))):
            for o in fam.outputs:
                want = expect.get((n, k), {}).get(o)
                v = got.get((n, k), {}).get(o.upper())
                count += 1
                ok = v is not None and ((want == "1" and v > HIGH * vdd) or (want == "0" and v < LOW * vdd))
                if not ok:
                    bad.append((k, o, want, v))
        res[n] = (bad, count)
    return res
