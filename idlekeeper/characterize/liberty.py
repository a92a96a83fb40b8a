"""Liberty (NLDM) from characterization measurements.

Modelling (docs/characterization.md): static cells as usual.  Domino cells:
  CLK, CLKD: clock pins (clock : true).
  Ai -> X: combinational, positive_unate, rise tables only (evaluate).
  CLK -> X: falling_edge (precharge: X falls after CLK falls), fall tables;
            D1 also rising_edge (X rises after CLK rises with an input high).
  Ai vs CLK: setup_falling, rise_constraint over the input slew: an input must
            rise this long before CLK falls for X to reach 90% VDD before the
            precharge starts (measured with A0 at the FO4-like load index).
  OR: inputs other than A0 and A(n-1) carry the tables of the nearer of the two
  (both measured); the re-simulation check picks inputs at random.  AND-OR:
  every input measured, with its stack partners high.
Units: ns, pF, V, nW; internal power in pJ per event."""
from .bench import ENERGY_LOAD, LOADS, SLEWS, loads

HEADER = """library ({name}) {{
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {corner};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : {maxtran};
  default_fanout_load : 1;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.002;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  lu_table_template (ik_slew_load) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  lu_table_template (ik_setup) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{slews}");
  }}
"""


def num(v, unit=1.0):
    return f"{v / unit:.5g}"


def _table(kind, values, cell_loads):
    rows = ", \\\n          ".join('"' + ", ".join(num(v, 1e-9) for v in row) + '"' for row in values)
    return (f"        {kind} (ik_slew_load) {{\n          index_2 (\"{', '.join(num(l) for l in cell_loads)}\");\n"
            f"          values ({rows});\n        }}\n")


def _grid(m, key):
    """5x5 values of measurement key.  Every point must have been measured;
    transitions must be positive (a delay may be negative: a slow input ramp
    can cross 50% after a light output does)."""
    rows = [[m.get(f"{key}_{i}_{j}") for j in range(len(LOADS))] for i in range(len(SLEWS))]
    if any(v is None for row in rows for v in row):
        raise ValueError(f"characterization: {key} has unmeasured points")
    if key.endswith("tran") and any(v <= 0 for row in rows for v in row):
        raise ValueError(f"characterization: {key} has non-positive transitions")
    return rows


def _timing(related, sense, ttype, tables, cell_loads):
    out = [f"      timing () {{", f"        related_pin : \"{related}\";"]
    if sense:
        out.append(f"        timing_sense : {sense};")
    out.append(f"        timing_type : {ttype};")
    body = "".join(_table(k, v, cell_loads) for k, v in tables)
    return "\n".join(out) + "\n" + body + "      }\n"


def _setup(m, a):
    """Setup of a data input against CLK falling: A 50% -> X 90%, per input slew."""
    vals = [m.get(f"{a}_x90_{i}_{ENERGY_LOAD}") for i in range(len(SLEWS))]
    if any(v is None or v <= 0 for v in vals):
        raise ValueError(f"characterization: {a}_x90 has unmeasured points")
    return ("      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_falling;\n"
            f"        rise_constraint (ik_setup) {{\n          values (\"{', '.join(num(v, 1e-9) for v in vals)}\");\n"
            "        }\n      }\n")


def _when(state, b):
    if b.kind == "domino":
        clk = " & ".join(b.clocks)
        nclk = " & ".join(f"!{c}" for c in b.clocks)
        ins0 = " & ".join(f"!{a}" for a in b.data_inputs)
        ins1 = " & ".join(b.data_inputs)
        return {"precharged": f"{nclk} & {ins0}", "evaluate_all0": f"{clk} & {ins0}",
                "evaluate_all1": f"{clk} & {ins1}"}[state]
    a = b.inputs[0]
    return a if state.endswith("1") else f"!{a}"


def cell(b, m, vdd):
    L = loads(b)
    name = b.layout.name
    area = b.layout.width / 1000 * b.layout.height / 1000
    leak = {k[5:]: v for k, v in m.items() if k.startswith("leak_")}
    out = [f"  cell ({name}) {{", f"    area : {area:.4f};",
           f"    cell_leakage_power : {num(sum(leak.values()) / max(1, len(leak)) * 1e9)};"]
    for state, v in leak.items():
        if b.inputs:
            out.append(f"    leakage_power () {{\n      when : \"{_when(state, b)}\";\n      value : {num(v * 1e9)};\n    }}")
    if b.kind == "tie":
        out.append(f"    pin ({b.outputs[0]}) {{\n      direction : output;\n      function : \"{b.function[b.outputs[0]]}\";\n    }}")
        return "\n".join(out) + "\n  }\n"
    for p in b.inputs:
        c = num(m[f"cap_{p.lower()}"], 1e-12)
        if b.kind == "domino" and p in b.data_inputs:
            out.append(f"    pin ({p}) {{\n      direction : input;\n      capacitance : {c};\n{_setup(m, b.data_inputs[0].lower())}    }}")
            continue
        clock = "      clock : true;\n" if p in b.clocks or p in b.family.clock_pins else ""
        power = ""
        if b.kind == "domino" and p == "CLK":
            e = num(-m["e_idle"] * vdd / 2, 1e-12)
            power = (f"      internal_power () {{\n        rise_power (scalar) {{ values (\"{e}\"); }}\n"
                     f"        fall_power (scalar) {{ values (\"{e}\"); }}\n      }}\n")
        out.append(f"    pin ({p}) {{\n      direction : input;\n{clock}      capacitance : {c};\n{power}    }}")
    o = b.outputs[0]
    out.append(f"    pin ({o}) {{\n      direction : output;\n      function : \"{b.function[o]}\";\n"
               f"      max_capacitance : {num(L[-1])};")
    if b.kind == "domino":
        first, last = b.data_inputs[0], b.data_inputs[-1]
        for k, a in enumerate(b.data_inputs):
            if f"{a.lower()}_rise_0_0" in m:       # measured on its own
                src = a
            else:                                  # an OR's inner input: the nearer measured end
                src = first if k < len(b.data_inputs) / 2 else last
            out.append(_timing(a, "positive_unate", "combinational",
                               [("cell_rise", _grid(m, f"{src.lower()}_rise")),
                                ("rise_transition", _grid(m, f"{src.lower()}_rtran"))], L).rstrip("\n"))
        out.append(_timing("CLK", None, "falling_edge",
                           [("cell_fall", _grid(m, "clkfall_fall")), ("fall_transition", _grid(m, "clkfall_ftran"))], L).rstrip("\n"))
        if "clkrise_rise_0_0" in m:
            out.append(_timing("CLK", None, "rising_edge",
                               [("cell_rise", _grid(m, "clkrise_rise")), ("rise_transition", _grid(m, "clkrise_rtran"))], L).rstrip("\n"))
        e = num(-(m["e_all"] - m["e_idle"]) * vdd, 1e-12)
        out.append(f"      internal_power () {{\n        related_pin : \"{first}\";\n"
                   f"        rise_power (scalar) {{ values (\"{e}\"); }}\n        fall_power (scalar) {{ values (\"0\"); }}\n      }}")
    else:
        a = b.inputs[0]
        inv = b.function[o].startswith("!")
        out.append(_timing(a, "negative_unate" if inv else "positive_unate", "combinational",
                           [("cell_rise", _grid(m, f"{a.lower()}_rise")), ("rise_transition", _grid(m, f"{a.lower()}_rtran")),
                            ("cell_fall", _grid(m, f"{a.lower()}_fall")), ("fall_transition", _grid(m, f"{a.lower()}_ftran"))],
                           L).rstrip("\n"))
        e = num(-m["e_toggle"] * vdd / 2, 1e-12)
        out.append(f"      internal_power () {{\n        related_pin : \"{a}\";\n"
                   f"        rise_power (scalar) {{ values (\"{e}\"); }}\n        fall_power (scalar) {{ values (\"{e}\"); }}\n      }}")
    out.append("    }")
    return "\n".join(out) + "\n  }\n"


def library(name, corner_name, temp, vdd, cells_text):
    head = HEADER.format(name=name, corner=corner_name, temp=temp, vdd=vdd, maxtran=SLEWS[-1] * 1.5,
                         slews=", ".join(num(s) for s in SLEWS), loads=", ".join(num(l) for l in LOADS))
    return head + "".join(cells_text) + "}\n"
