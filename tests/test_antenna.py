"""LEF antenna areas: those of the shipped GDS's shapes, and beside two
transistor netlists that never saw our antenna code: the hand-written CDL
(gate W x L) and Magic's extraction of the shipped GDS (gate W x L, ad/as)."""
import copy
import dataclasses
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CELLS, JOBS, SPECS
from idlekeeper.cells import catalog
from idlekeeper.verify import lefcheck, magic
from idlekeeper.views import antenna, cdl, lef

WITH_DEVICES = [c for c in CELLS if catalog.family(SPECS[c][0]).kind not in ("tap", "fill")]


def _lef(build_dir):
    return open(os.path.join(build_dir, "lib", "idlekeeper.lef")).read()


def _base(build_dir, cell):
    return os.path.join(build_dir, "cells", cell, cell)


@pytest.fixture(scope="module")
def extracted(build_dir, tmp_path_factory):
    """Magic's extraction (ext2spice lvs, with ad/as) of every shipped GDS: {cell: spice path}."""
    work = str(tmp_path_factory.mktemp("antenna_ext"))
    groups = [WITH_DEVICES[k::JOBS] for k in range(min(JOBS, len(WITH_DEVICES)))]
    with ThreadPoolExecutor(len(groups)) as ex:
        list(ex.map(lambda kg: magic.run_batch(f"ext{kg[0]}", work, [(c, work, os.path.abspath(_base(build_dir, c) + ".gds"), False)
                                                                     for c in kg[1]]), enumerate(groups)))
    return {c: os.path.join(work, c + ".lvs.spice") for c in WITH_DEVICES}


@pytest.mark.parametrize("cell", CELLS)
def test_lef_antenna_is_that_of_the_gds(build_dir, cell):
    """Every signal pin: the LEF's areas are the shapes' (read back from the
    shipped GDS); inputs have a gate area, outputs a diffusion area."""
    text = _lef(build_dir)
    pins = lefcheck.lef_antenna(text, cell)
    b = catalog.build(*SPECS[cell])
    assert sorted(pins) == sorted(b.inputs + b.outputs)
    assert lefcheck.check_antenna(text, _base(build_dir, cell) + ".gds", cell) == []


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_gate_areas_are_the_cdl_s(build_dir, cell):
    text = _lef(build_dir)
    hand = lefcheck.netlist_areas(open(_base(build_dir, cell) + ".cdl").read(), cell)
    assert lefcheck.compare_antenna(text, cell, hand, diff=False) == []


def test_antenna_areas_are_magic_s_extraction(build_dir, extracted):
    """Gate W x L and drain/source ad + as of Magic's extraction, per pin, every cell."""
    text, bad, pins = _lef(build_dir), {}, 0
    for cell, path in extracted.items():
        problems = lefcheck.compare_antenna(text, cell, lefcheck.netlist_areas(open(path).read(), cell))
        pins += len(lefcheck.lef_antenna(text, cell))
        if problems:
            bad[cell] = problems
    assert bad == {}
    assert pins >= 2 * len(extracted)


def test_inverter_x1_as_the_kit_s(build_dir):
    """Same devices as the kit's inv_1 (0.65/1.0 x 0.15): the same gate area;
    its drain diffusion 0.43725 um2 beside the kit's 0.429."""
    a = lefcheck.lef_antenna(_lef(build_dir), "ik_inv_1")
    assert a["A"][1] == pytest.approx(0.65 * 0.15 + 1.0 * 0.15, abs=1e-9)
    assert a["Y"][2] > 0


# ---- damaged copies

def test_a_halved_antenna_area_is_caught(build_dir, extracted):
    """The LEF with one input's gate area and one output's diffusion area
    halved: the GDS check (sign-off) and the netlist cross-checks catch both."""
    cell = "ik_hsdom_or4_1"
    text = _lef(build_dir)
    pins = lefcheck.lef_antenna(text, cell)
    damaged = text
    for pin, kind, k in (("CLKD", "GATE", 1), ("X", "DIFF", 2)):
        old = f"ANTENNA{kind}AREA {pins[pin][k]:.6f} ;"
        m = re.search(rf"^MACRO {cell}\n.*?  PIN {pin}\n.*?{re.escape(old)}", damaged, re.S | re.M)
        damaged = damaged[:m.end() - len(old)] + f"ANTENNA{kind}AREA {pins[pin][k] / 2:.6f} ;" + damaged[m.end():]
    gds = _base(build_dir, cell) + ".gds"
    assert lefcheck.check_lef_pins(text, gds, cell) == []
    found = lefcheck.check_lef_pins(damaged, gds, cell)
    assert [p.split(":")[0] for p in found] == ["CLKD", "X"], found
    magic_areas = lefcheck.netlist_areas(open(extracted[cell]).read(), cell)
    assert [p.split(":")[0] for p in lefcheck.compare_antenna(damaged, cell, magic_areas)] == ["CLKD", "X"]
    hand = lefcheck.netlist_areas(open(gds[:-4] + ".cdl").read(), cell)
    assert [p.split(":")[0] for p in lefcheck.compare_antenna(damaged, cell, hand, diff=False)] == ["CLKD"]


def test_a_gate_dropped_from_the_count_is_caught():
    """INV x4 with one finger's poly stopped at the NMOS diffusion's edge: the
    shapes count one gate fewer (exactly one device's W x L), and the LEF
    written from them disagrees with the CDL."""
    b = copy.deepcopy(catalog.build("INV", 4))
    nmos = min((r for r in b.layout.rects if r.layer == "diff"), key=lambda r: r.y0)
    finger = next(r for r in b.layout.rects if r.layer == "poly" and r.y0 < nmos.y0 and r.y1 > nmos.y1)
    b.layout.rects[b.layout.rects.index(finger)] = dataclasses.replace(finger, y0=nmos.y1)
    good = antenna.pin_areas(catalog.build("INV", 4).layout)["A"][0]
    dropped = antenna.pin_areas(b.layout)["A"][0]
    one = next(d.w * d.l for d in b.circuit.devices if d.model.startswith("sky130_fd_pr__nfet"))
    assert good - dropped == pytest.approx(one, abs=1e-9)
    reference = lefcheck.netlist_areas(cdl.subckt(b.circuit), b.layout.name)
    problems = lefcheck.compare_antenna(lef.library_lef([b]), b.layout.name, reference, diff=False)
    assert [p.split(":")[0] for p in problems] == ["A"], problems
