"""Every cell of the library through every sign-off check."""
import pytest

from conftest import CELLS, SPECS
from idlekeeper.cells import catalog
from idlekeeper.verify import simulate


@pytest.mark.parametrize("cell", CELLS)
def test_magic_drc_full_between_taps(report, cell):
    c = report["cells"][cell]
    assert c["magic_drc"] == 0, c["magic_drc_why"]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(report, cell):
    lvs = report["cells"][cell]["lvs"]
    assert lvs == "Final result: Circuits match uniquely." or lvs.startswith("Connectivity match"), lvs


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_logic_after_extraction(report, cell, corner):
    b = catalog.build(*SPECS[cell])
    c = report["cells"][cell]
    if b.kind in ("tap", "fill"):
        assert f"sim_{corner}" not in c   # no logic: covered by the connectivity check in test_lvs
        return
    sim = c[f"sim_{corner}"]
    assert sim["vectors"] == len(simulate.vectors(b)) > 0
    assert sim["checks"] >= sim["vectors"] * len(b.outputs)
    assert sim["failures"] == []


@pytest.mark.parametrize("cell", CELLS)
def test_mag_writes_the_same_layout(report, cell):
    assert report["cells"][cell]["mag_xor"] == {}


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_on_shapes(report, cell):
    assert report["cells"][cell]["lef_pins"] == []


def test_klayout_deck_tapped_and_abutment(report):
    assert report["arrays"]["klayout_tapped"] == {}
    assert report["arrays"]["klayout_abutment"] == {}


def test_abutment_array_magic(report):
    assert report["arrays"]["abutment_cells"] > len(CELLS) ** 2
    assert report["arrays"]["magic_drc_abutment"] == 0, report["arrays"]["magic_drc_abutment_why"]


def test_no_cell_equals_a_kit_cell(report):
    assert report["arrays"]["kit_compared"] > 0
    assert report["arrays"]["kit_equal"] == []
