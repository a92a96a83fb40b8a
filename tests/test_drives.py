"""Drives outside the standard set."""
import pytest

from idlekeeper.cells import catalog
from idlekeeper.geom.check import check_cell
from idlekeeper.verify.single import check_one


@pytest.mark.parametrize("fam, drive", [("INV", 3), ("BUF", 6), ("INV", 13), ("INV", 16), ("BUF", 24)])
def test_any_drive_from_the_cli_signs_off(tmp_path, fam, drive):
    """Drives outside the standard set are as clean as the standard ones."""
    b = catalog.build(fam, drive)
    r = check_one(b.layout, b.circuit, str(tmp_path))
    assert check_cell(b.layout) == []
    assert r["magic_drc"] == 0 and r["klayout"] == {} and r["lvs_ok"], r
