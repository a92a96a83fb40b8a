"""DLYCLK: CLKD must rise after an evaluating HS cell's X (docs/clkd_cover.md),
and a DLYCLK too short to do so is caught."""
import os

from idlekeeper.cells import catalog, sizing, topology
from idlekeeper.characterize import clkd_cover
from idlekeeper.geom.shapes import Cell
from idlekeeper.layout import static
from idlekeeper.verify.single import check_one


def test_every_dlyclk_covers_every_hs_evaluate_path(liberty, build_dir):
    rows = clkd_cover.table(build_dir, open(liberty["tt_025C_1v80"]).read())
    assert len(rows) == 4 * 3 * 3
    late = [r for r in rows if not (r[3] and r[4] and r[4] > r[3])]
    assert not late, late


def test_a_short_dlyclk_is_caught(liberty, build_dir, tmp_path):
    """Two stages instead of six: CLKD comes before X at tt."""
    name = "ik_dlyclk_1_short"
    stages = (sizing.Stage(1, sizing.W_MIN, sizing.W_MIN), sizing.inverter_stage(1))
    lay = static.inverter_chain(Cell(name), stages, "A", "X")
    r = check_one(lay, topology.static_chain(name, stages, "A", "X"), str(tmp_path))
    assert r["magic_drc"] == 0 and r["lvs_ok"], r
    hs = catalog.build("HS", 8, 16)
    pex = lambda c: str(tmp_path / (c + ".pex.spice")) if c == name else clkd_cover.build_pex(build_dir)(c)
    got = clkd_cover.cover(hs, name, pex, "tt", 0.0017, str(tmp_path))
    assert got["x"] and got["clkd"] and got["clkd"] < got["x"], got
