"""Liberty: readable without warnings, equal to the committed files, one arc
per cell re-simulated within 10%, a halved delay caught."""
import os
import re
import subprocess

import pytest

from conftest import CELLS, SPECS
from idlekeeper.cells import catalog
from idlekeeper.characterize.libparse import parse
from idlekeeper.verify import arc_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
TIMED = [c for c in CELLS if catalog.family(SPECS[c][0]).kind in ("logic", "domino")]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning(liberty, tmp_path, corner):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {liberty[corner]}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "Warning" not in out and "Error" not in out, out


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads(liberty, corner):
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {liberty[corner]}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_opensta_flags_a_broken_table(liberty, tmp_path):
    """The warning check can fail: a table row with a value missing."""
    text = open(liberty["tt_025C_1v80"]).read()
    bad = re.sub(r'values \("([^"]*), [^",]*"', r'values ("\1"', text, count=1)
    assert bad != text
    (tmp_path / "bad.lib").write_text(bad)
    (tmp_path / "read.tcl").write_text(f"read_liberty {tmp_path / 'bad.lib'}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "read.tcl")], capture_output=True, text=True)
    assert "Warning" in p.stdout + p.stderr or p.returncode != 0


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(liberty, corner):
    committed = open(os.path.join(ROOT, "lib", f"idlekeeper__{corner}.lib")).read()
    assert committed == open(liberty[corner]).read(), "lib/ is stale: run `make update-lib`"


def test_every_cell_is_in_every_liberty(liberty):
    for corner, path in liberty.items():
        names = {g.args[0] for g in parse(open(path).read()).find("cell")}
        assert names == set(CELLS), corner


@pytest.mark.parametrize("cell", TIMED)
def test_one_arc_resimulates_within_10_percent(liberty, build_dir, tmp_path, cell):
    b = catalog.build(*SPECS[cell])
    pex = os.path.abspath(os.path.join(build_dir, "cells", cell, cell + ".pex.spice"))
    desc, want, got, ok = arc_check.check(b, open(liberty["tt_025C_1v80"]).read(), pex, "tt", str(tmp_path))
    assert ok, f"{desc}: table {want} ns, re-simulated {got} ns"


def test_halved_delay_is_caught(liberty, build_dir, tmp_path):
    cell = "ik_hsdom_or8_1"
    b = catalog.build(*SPECS[cell])
    text = open(liberty["tt_025C_1v80"]).read()
    arc, i, j = arc_check.pick(cell, arc_check.arcs(parse(text), cell))
    want = arc[5][i][j]
    # halve that one value inside this cell's block of the file
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start + 1)
    block = text[start:end]
    rel = block.index(f'related_pin : "{arc[0]}"')
    tab = block.index(arc[2], rel)
    vals = block.index("values (", tab)
    stop = block.index(");", vals)
    rows = block[vals:stop]
    quoted = re.findall(r'"([^"]*)"', rows)
    cols = quoted[i].split(", ")
    assert float(cols[j]) == want
    cols[j] = f"{want / 2:.5g}"
    new_rows = rows.replace(f'"{quoted[i]}"', '"' + ", ".join(cols) + '"', 1)
    damaged = text[:start] + block[:vals] + new_rows + block[stop:] + text[end:]
    pex = os.path.abspath(os.path.join(build_dir, "cells", cell, cell + ".pex.spice"))
    assert arc_check.check(b, text, pex, "tt", str(tmp_path / "ok"))[3]
    assert not arc_check.check(b, damaged, pex, "tt", str(tmp_path / "bad"))[3]


BALANCE = 0.15       # |rise - fall| / mean at tt; sky130_fd_sc_hd__clkbuf_4 shows 0.11 at 0.01 ns
CLOCK_SLEW = 0.15    # ns: the input slews a clock tree gives (index values up to this)


def rise_fall_imbalance(lib_text, cell, max_slew=CLOCK_SLEW):
    """Largest |cell_rise - cell_fall| / mean over the A -> X table points with
    input slew <= max_slew (every load)."""
    arcs = {a[2]: a for a in arc_check.arcs(parse(lib_text), cell)}
    rise, fall = arcs["cell_rise"][5], arcs["cell_fall"][5]
    rows = [i for i, s in enumerate(arcs["cell_rise"][3]) if s <= max_slew + 1e-9]
    return max(abs(r - f) / ((r + f) / 2) for i in rows for r, f in zip(rise[i], fall[i]))


def test_clock_buffers_are_balanced(liberty):
    text = open(liberty["tt_025C_1v80"]).read()
    clkbufs = [c for c in CELLS if SPECS[c][0] == "CLKBUF"]
    assert clkbufs
    worst = {c: round(rise_fall_imbalance(text, c), 3) for c in clkbufs}
    assert all(v <= BALANCE for v in worst.values()), worst


def test_balance_check_flags_a_skewed_buffer(liberty):
    """The data BUF (P/N 1.5, hvt P) is not balanced: the same check fails on it."""
    assert rise_fall_imbalance(open(liberty["tt_025C_1v80"]).read(), "ik_buf_4") > BALANCE


def _sta_slack(lib, tmp_path, input_delay):
    """Worst setup slack at ik_hsdom_or4_1's A0 for an input arriving input_delay
    ns after clk rises (clk: 2 ns period, falls at 1 ns)."""
    (tmp_path / "top.v").write_text(
        "module top (clk, a, x);\n  input clk, a;\n  output x;\n"
        "  ik_hsdom_or4_1 u (.A0(a), .A1(1'b0), .A2(1'b0), .A3(1'b0), .CLK(clk), .CLKD(clk), .X(x));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "create_clock -name clk -period 2 [get_ports clk]\n"
        f"set_input_delay {input_delay} -clock clk [get_ports a]\nset_input_transition 0.05 [get_ports a]\n"
        "report_checks -to u/A0 -path_delay max -format end -digits 4\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")], capture_output=True, text=True)
    m = re.search(r"^u/A0 \(ik_hsdom_or4_1\)\s+(\S+)\s+(\S+)\s+(\S+)", p.stdout, re.M)
    assert m, p.stdout + p.stderr
    return float(m[3])


def test_late_domino_input_is_flagged(liberty, tmp_path):
    """setup_falling of Ai against CLK: an input arriving 0.1 ns before CLK falls
    violates, one arriving 0.1 ns after CLK rises meets it."""
    lib = liberty["tt_025C_1v80"]
    assert _sta_slack(lib, tmp_path, 0.1) > 0
    assert _sta_slack(lib, tmp_path, 0.9) < 0
