"""Damaged copies: each check must catch the damage it exists for."""
import copy
import os

import klayout.db as db

from idlekeeper.cells import catalog
from idlekeeper.geom.check import check_cell
from idlekeeper.geom.shapes import Rect
from idlekeeper.verify import simulate, xor
from idlekeeper.verify.lefcheck import check_lef_pins
from idlekeeper.verify.single import check_one
from idlekeeper.verify.tools import HD_GDS
from idlekeeper.views import cdl


def _renamed(built, suffix):
    lay = copy.deepcopy(built.layout)
    lay.name = built.layout.name + suffix
    circ = copy.deepcopy(built.circuit)
    circ.name = lay.name
    return lay, circ


def test_intact_cell_passes_the_same_checks(tmp_path):
    """The control: the undamaged copy passes every check the damaged ones fail."""
    b = catalog.build("INV", 1)
    lay, circ = _renamed(b, "_ok")
    r = check_one(lay, circ, str(tmp_path))
    assert check_cell(lay) == []
    assert r["magic_drc"] == 0 and r["klayout"] == {} and r["lvs_ok"], r


def test_spacing_cut_below_rule_is_caught(tmp_path):
    """An li1 shape 0.10 um from the VGND li1 rail (li.3 asks 0.17)."""
    b = catalog.build("INV", 1)
    lay, circ = _renamed(b, "_space")
    lay.rects.append(Rect.um("li1", 0.605, 0.185, 0.775, 0.525))
    assert any(rid == "li.3" for rid, _, _ in check_cell(lay))
    r = check_one(lay, circ, str(tmp_path))
    assert r["magic_drc"] > 0, r
    assert "li.3" in r["klayout"], r


def test_only_contact_of_a_node_removed_is_caught(tmp_path):
    """The input's single poly contact removed: the gate floats, LVS must fail."""
    b = catalog.build("INV", 1)
    lay, circ = _renamed(b, "_nocont")
    pin = lay.pin("A")[0].rect
    polycont = [r for r in lay.rects if r.layer == "licon1" and pin.x0 <= r.x0 and r.x1 <= pin.x1
                and pin.y0 <= r.y0 and r.y1 <= pin.y1]
    assert len(polycont) == 1
    lay.rects.remove(polycont[0])
    r = check_one(lay, circ, str(tmp_path))
    assert not r["lvs_ok"], r


def test_swapped_pin_in_cdl_is_caught(tmp_path):
    """BUF schematic with A and X exchanged on the devices: LVS must fail."""
    b = catalog.build("BUF", 2)
    lay, circ = _renamed(b, "_swap")
    text = cdl.subckt(circ)
    head, body = text.split("\n", 1)
    body = body.replace(" A ", " @ ").replace(" X ", " A ").replace(" @ ", " X ")
    r = check_one(lay, circ, str(tmp_path), cdl_text=head + "\n" + body)
    assert not r["lvs_ok"], r
    assert "Circuits match uniquely" not in r["lvs"]


def test_swapped_inputs_of_an_asymmetric_cell_are_caught(tmp_path):
    """HS AO21 with A1 (next to the domino node) and A2 (next to VGND) exchanged
    in the schematic: the layout has A1 on top, LVS must fail."""
    b = catalog.build("HSAO21", 1)
    lay, circ = _renamed(b, "_a1a2")
    r = check_one(lay, circ, str(tmp_path / "ok"))
    assert r["lvs_ok"], r
    text = cdl.subckt(circ)
    head, body = text.split("\n", 1)
    body = body.replace(" A1 ", " @ ").replace(" A2 ", " A1 ").replace(" @ ", " A2 ")
    r = check_one(lay, circ, str(tmp_path / "bad"), cdl_text=head + "\n" + body)
    assert not r["lvs_ok"], r


def test_lef_pin_moved_off_its_shape_is_caught(build_dir):
    name = "ik_inv_1"
    base = os.path.join(build_dir, "cells", name, name)
    lef = open(base + ".lef").read()
    assert check_lef_pins(lef, base + ".gds", name) == []
    import re
    m = re.search(r"(PIN A\n(?:.*\n)*?\s+RECT )(\S+) (\S+) (\S+) (\S+)", lef)
    y0, y1 = float(m[3]) + 1.0, float(m[5]) + 1.0
    moved = lef[:m.start(3)] + f"{y0:.3f} {m[4]} {y1:.3f}" + lef[m.end(5):]
    problems = check_lef_pins(moved, base + ".gds", name)
    assert problems and problems[0].startswith("A:")


def test_mag_xor_catches_a_dropped_shape(report, build_dir, tmp_path):
    """Magic's GDS of a .mag missing one li1 rectangle differs from ours."""
    name = "ik_inv_1"
    base = os.path.join(build_dir, "cells", name, name)
    ly = db.Layout()
    ly.read(base + ".frommag.gds")
    li = ly.find_layer(67, 20)
    top = ly.cell(name)
    shapes = list(top.shapes(li).each())
    top.shapes(li).erase(shapes[0])
    damaged = str(tmp_path / "damaged.gds")
    ly.write(damaged)
    assert xor.mag_fidelity(base + ".gds", base + ".frommag.gds", base + ".magrt.gds", name) == {}
    assert "li1" in xor.mag_fidelity(base + ".gds", damaged, base + ".magrt.gds", name)


def test_kit_xor_finds_a_copied_kit_cell(tmp_path):
    """A kit cell passed off as ours must be found equal."""
    ly = db.Layout()
    ly.read(HD_GDS)
    keep = ly.cell("sky130_fd_sc_hd__inv_1")
    keep_ids = {keep.cell_index(), *keep.called_cells()}
    for c in list(ly.each_cell()):
        if c.cell_index() not in keep_ids:
            ly.delete_cell(c.cell_index())
    path = str(tmp_path / "copy.gds")
    ly.write(path)
    equal, compared = xor.kit_equal({"sky130_fd_sc_hd__inv_1": path}, HD_GDS)
    assert ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1") in equal


def test_logic_compare_flags_a_wrong_output(report, build_dir, tmp_path):
    """The extracted INV simulated against the opposite expectation must fail."""
    b = catalog.build("INV", 1)
    pex = {b.layout.name: os.path.abspath(os.path.join(build_dir, "cells", b.layout.name, b.layout.name + ".pex.spice"))}
    times, waves = simulate.run_corner([b], pex, "tt", str(tmp_path))
    right = {(b.layout.name, k): {"Y": "1" if k == 0 else "0"} for k in range(2)}
    wrong = {(b.layout.name, k): {"Y": "0" if k == 0 else "1"} for k in range(2)}
    assert simulate.compare([b], right, times, waves, "tt")[b.layout.name][0] == []
    assert len(simulate.compare([b], wrong, times, waves, "tt")[b.layout.name][0]) == 2

