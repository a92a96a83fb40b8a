"""Behavioural Verilog with a specify block whose paths are the Liberty arcs.

Unpowered by default; `USE_POWER_PINS adds the supply ports as in the kit.
Specify delays are filled from the tt Liberty tables when they exist (issue 4);
until then each path is declared with zero delay, so the path set is exact.
"""

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")


def _expr(fn):
    return {"1": "1'b1", "0": "1'b0"}.get(fn, fn.replace("!", "~"))


def _portlist(names):
    return ",\n".join(f"    {n}" for n in names)


def module(built, delays=None):
    fam, name = built.family, built.layout.name
    sig = list(fam.outputs) + list(fam.inputs)
    lines = ["`celldefine", f"module {name} ("]
    if sig:
        lines += ["`ifdef USE_POWER_PINS", _portlist(sig + list(SUPPLY)), "`else", _portlist(sig), "`endif"]
    else:
        lines += ["`ifdef USE_POWER_PINS", _portlist(SUPPLY), "`endif"]
    lines.append(");")
    lines += [f"    output {o};" for o in fam.outputs] + [f"    input {i};" for i in fam.inputs]
    lines += ["`ifdef USE_POWER_PINS", "    inout VPWR, VGND, VPB, VNB;", "`endif"]
    lines += [f"    assign {o} = {_expr(fam.function[o])};" for o in fam.outputs]
    if fam.inputs and fam.outputs:
        lines.append("    specify")
        for i in fam.inputs:
            for o in fam.outputs:
                r, f = (delays or {}).get((i, o), (0.0, 0.0))
                lines.append(f"        ({i} => {o}) = ({r:.4f}, {f:.4f});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def library_verilog(builts, delays=None):
    head = "// idle-keeper cells: behavioural models\n`timescale 1ns / 1ps\n\n"
    return head + "\n".join(module(b, (delays or {}).get(b.layout.name)) for b in builts)
