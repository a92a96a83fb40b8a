"""docs/vs_kit.md and the OR8 chain's kit side: the NLDM lookup and the
chaining of kit arcs against OpenSTA on the kit's own Liberty, and damaged
copies of the kit's data that must change (or stop) the comparison."""
import os
import re
import subprocess

import pytest

from idlekeeper.characterize import chain, vs_kit
from idlekeeper.characterize.libparse import parse

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K = vs_kit.KIT
LOW, HIGH = "1'b0", "1'b1"


def _kit(corner, names):
    return vs_kit.libcells(vs_kit._file(vs_kit.kit_liberty(corner)), names)


def _sta(tmp_path, verilog, slew, load, edge):
    """OpenSTA data arrival at x from input a rising or falling: (ns, x edge)."""
    (tmp_path / "t.v").write_text(verilog)
    tcl = [f"read_liberty {vs_kit.kit_liberty('tt')}", f"read_verilog {tmp_path / 't.v'}", "link_design top",
           f"set_input_transition {slew} [all_inputs]", f"set_load {load} [get_ports x]",
           f"report_checks -unconstrained -{edge}_from [get_ports a] -to [get_ports x] -digits 6"]
    (tmp_path / "t.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                       capture_output=True, text=True)
    got = re.findall(r"^\s+(\S+)\s+(\S+) (\^|v) x \(out\)", p.stdout, re.M)
    assert len(got) == 1, p.stdout + p.stderr
    return float(got[0][1]), "rise" if got[0][2] == "^" else "fall"


def test_lookup_returns_the_kit_table_point_and_interpolates_like_opensta(tmp_path):
    name = f"{K}or4_1"
    text = vs_kit._cell_texts(vs_kit._file(vs_kit.kit_liberty("tt")), {name})[name]
    g = parse(text)
    t = [t for t in g.find("pin", "X")[0].find("timing") if t.attrs["related_pin"] == "A"][0].find("cell_fall")[0]
    i1 = [float(x) for x in t.attrs["index_1"][0].split(",")]
    i2 = [float(x) for x in t.attrs["index_2"][0].split(",")]
    rows = [[float(x) for x in r.split(",")] for r in t.attrs["values"]]
    table = _kit("tt", [name])[name].arcs[("A", "fall")][0]
    for i, j in ((0, 0), (2, 3), (len(i1) - 1, len(i2) - 1)):
        v, extra = vs_kit.lookup(table, i1[i], i2[j])
        assert v == pytest.approx(rows[i][j], abs=1e-12) and not extra
    # between points: OpenSTA's own interpolation of the same table
    slew, load = (i1[1] + i1[2]) / 2, (i2[2] + i2[3]) / 2
    v = "module top(a, x); input a; output x;\n" \
        f"{name} u (.A(a), .B(1'b0), .C(1'b0), .D(1'b0), .X(x));\nendmodule\n"
    sta_t, edge = _sta(tmp_path, v, slew, load, "fall")
    assert edge == "fall"
    assert vs_kit.lookup(table, slew, load)[0] == pytest.approx(sta_t, abs=2e-6)
    assert vs_kit.lookup(table, i1[-1] * 2, load)[1]     # beyond the index: flagged


def test_composite_chaining_matches_opensta(tmp_path):
    """2 x nor2_1 + nand2_1 (OR4): the worst per X edge over every path and
    input edge equals OpenSTA's on a netlist of each path alone (the other
    pins tied to their non-controlling value: OpenSTA keeps the worst slew
    of all the arcs into a pin, which is not the slew of every path), with
    rise_/fall_capacitance of the next pin as the load and transitions carried
    level to level."""
    names = [f"{K}nor2_1", f"{K}nand2_1"]
    kit = _kit("tt", names)
    slew, load = vs_kit.POINTS[1][0], vs_kit.POINTS[1][1]
    ours, _ = vs_kit.composite_delay([kit[n] for n in names], ["AB", "AB"], slew, load)
    got = {"rise": [], "fall": []}
    for p1 in "AB":
        for p2 in "AB":
            u0 = ", ".join(f".{q}({'a' if q == p1 else LOW})" for q in "AB")
            u2 = ", ".join(f".{q}({'m0' if q == p2 else HIGH})" for q in "AB")
            v = (f"module top(a, x); input a; output x; wire m0;\n{names[0]} u0 ({u0}, .Y(m0));\n"
                 f"{names[1]} u2 ({u2}, .Y(x));\nendmodule\n")
            for e in ("rise", "fall"):
                t, edge = _sta(tmp_path, v, slew, load, e)
                got[edge].append(t)
    for edge in ("rise", "fall"):
        assert ours[edge] == pytest.approx(max(got[edge]), abs=2e-6), edge


def test_missing_worst_edge_of_a_kit_composite_is_flagged_and_changes_the_choice(liberty, build_dir):
    """Damaged copy of the kit's tt Liberty: the last-level cell of the kit's best
    composite for HS OR8 x1 loses the tables of the edge that is its worst.
    The composite is flagged, no longer chosen, and the worst edge or the ratio moves."""
    res = vs_kit.compare(build_dir)
    row = next(r for r in res["tt"] if r["cell"] == "ik_hsdom_or8_1")
    b = row["kit"]
    edge = b.worst(1)[0]
    last = b.cells[-1]
    text = vs_kit._file(vs_kit.kit_liberty("tt"))
    body = vs_kit._cell_texts(text, {last})[last]
    # the output edge `edge` of the composite is the last cell's output edge `edge`
    cut = re.sub(r'\n\s*cell_%s\s*\("[^"]*"\)\s*\{[^}]*\}' % edge, "", body)
    assert cut != body
    damaged = vs_kit.compare(build_dir, kit_lib={"tt": text.replace(body, cut), "ss": vs_kit._file(vs_kit.kit_liberty("ss"))})
    drow = next(r for r in damaged["tt"] if r["cell"] == "ik_hsdom_or8_1")
    flagged = [c for c in drow["candidates"] if c.label == b.label][0]
    assert flagged.missing == [edge]
    assert drow["kit"].label != b.label
    assert (drow["kit"].worst(1)[0], round(row["rise"][1] / drow["kit"].worst(1)[1], 3)) != \
        (edge, round(row["rise"][1] / b.worst(1)[1], 3))
    assert f"{b.label} ({edge} missing)" in vs_kit.markdown(damaged)


def test_chain_refuses_an_unmeasured_kit_edge(report, liberty, build_dir):
    """The chain's kit side: a matched kit composite whose X fall was not
    measured (removed from the results) stops the ratios instead of dropping out."""
    r = chain.run(build_dir, os.path.abspath(os.path.join(build_dir, "chain")))
    rat = chain.ratios(r)
    t = rat["tt"][2]
    r["results"][(t, "tt")] = {**r["results"][(t, "tt")], "fall": None}
    with pytest.raises(ValueError, match="not measured"):
        chain.ratios(r)
