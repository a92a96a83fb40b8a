"""Behavioural Verilog with a specify block whose paths are the Liberty arcs.

Unpowered by default; `USE_POWER_PINS adds the supply ports as in the kit.
Specify delays come from the committed tt Liberty (slew 0.05 ns, load index 1)
when it exists; otherwise each path is declared with zero delay.
"""

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")


def _expr(fn):
    return {"1": "1'b1", "0": "1'b0"}.get(fn, fn.replace("!", "~"))


def _portlist(names):
    return ",\n".join(f"    {n}" for n in names)


def module(built, delays=None):
    b, name = built, built.layout.name
    if b.kind == "domino":
        return domino_module(b, delays)
    if b.family.sequence:
        return (latch_module if b.family.sequence == "latch" else flop_module)(b)
    sig = list(b.outputs) + list(b.inputs)
    lines = ["`celldefine", f"module {name} ("]
    if sig:
        lines += ["`ifdef USE_POWER_PINS", _portlist(sig + list(SUPPLY)), "`else", _portlist(sig), "`endif"]
    else:
        lines += ["`ifdef USE_POWER_PINS", _portlist(SUPPLY), "`endif"]
    lines.append(");")
    lines += [f"    output {o};" for o in b.outputs] + [f"    input {i};" for i in b.inputs]
    lines += ["`ifdef USE_POWER_PINS", "    inout VPWR, VGND, VPB, VNB;", "`endif"]
    lines += [f"    assign {o} = {_expr(b.function[o])};" for o in b.outputs]
    if b.inputs and b.outputs:
        lines.append("    specify")
        for i in b.inputs:
            for o in b.outputs:
                r, f = (delays or {}).get((i, o), (0.0, 0.0))
                lines.append(f"        ({i} => {o}) = ({r:.4f}, {f:.4f});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def library_verilog(builts, delays=None):
    head = "// idle-keeper cells: behavioural models\n`timescale 1ns / 1ps\n\n"
    return head + "\n".join(module(b, (delays or {}).get(b.layout.name)) for b in builts)


def domino_module(b, delays=None):
    """Precharge (CLK = 0): X = 0.  Evaluate (CLK = 1): X rises as soon as the
    pull-down function (an OR, or an AND-OR) is 1 and holds until the next precharge (the keeper), whatever the
    inputs do afterwards; inputs must be monotonic rising during evaluate.
    CLKD only times the HS keeper and has no logic effect."""
    name, data = b.layout.name, b.data_inputs
    sig = ["X", *data, *b.clocks]
    any_in = _expr(b.function["X"])   # the pull-down conducts
    lines = ["`celldefine", f"module {name} (", "`ifdef USE_POWER_PINS", _portlist(sig + list(SUPPLY)),
             "`else", _portlist(sig), "`endif", ");", "    output X;"]
    lines += [f"    input {i};" for i in data + b.clocks]
    lines += ["`ifdef USE_POWER_PINS", "    inout VPWR, VGND, VPB, VNB;", "`endif",
              "    reg x_q;",
              "    always @(*) begin",
              "        if (!CLK) x_q = 1'b0;",
              f"        else if ({any_in}) x_q = 1'b1;",
              "    end",
              "    assign X = x_q;",
              "    specify"]
    for i in ("CLK", *data):
        r, f = (delays or {}).get((i, "X"), (0.0, 0.0))
        lines.append(f"        ({i} => X) = ({r:.4f}, {f:.4f});")
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def latch_module(b):
    """D latch (kit dlxtp): Q follows D while GATE is high and holds while it is low."""
    name = b.layout.name
    return "\n".join(["`celldefine", f"module {name} (", "`ifdef USE_POWER_PINS", _portlist(["Q", "D", "GATE", *SUPPLY]),
                      "`else", _portlist(["Q", "D", "GATE"]), "`endif", ");", "    output Q;", "    input D, GATE;",
                      "`ifdef USE_POWER_PINS", "    inout VPWR, VGND, VPB, VNB;", "`endif",
                      "    reg q_r;", "    always @(*) if (GATE) q_r = D;", "    assign Q = q_r;",
                      "endmodule", "`endcelldefine", ""])


def flop_module(b):
    """D flip-flop (kit dfrtp): Q takes D at CLK rising; RESET_B low sets Q = 0 at once."""
    name = b.layout.name
    return "\n".join(["`celldefine", f"module {name} (", "`ifdef USE_POWER_PINS", _portlist(["Q", "CLK", "D", "RESET_B", *SUPPLY]),
                      "`else", _portlist(["Q", "CLK", "D", "RESET_B"]), "`endif", ");", "    output Q;", "    input CLK, D, RESET_B;",
                      "`ifdef USE_POWER_PINS", "    inout VPWR, VGND, VPB, VNB;", "`endif",
                      "    reg q_r;", "    always @(posedge CLK or negedge RESET_B) if (!RESET_B) q_r <= 1'b0; else q_r <= D;",
                      "    assign Q = q_r;", "endmodule", "`endcelldefine", ""])
