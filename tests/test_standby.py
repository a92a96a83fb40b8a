"""MHS standby (verify/standby.py): every MHS cell goes to X = 1 under SLEEP and
comes back; an HS cell (keeper on VPWR, no sleep path) fails the same check."""
import os

import pytest

from conftest import SPECS
from idlekeeper.cells import catalog
from idlekeeper.verify import standby

MHS = [n for n, (f, d, fi) in SPECS.items() if f == "MHS"]


def _pex(build_dir, name):
    return os.path.abspath(os.path.join(build_dir, "cells", name, name + ".pex.spice"))


@pytest.mark.parametrize("corner", ("tt", "ss"))
@pytest.mark.parametrize("cell", MHS)
def test_mhs_standby_and_back(report, build_dir, tmp_path, cell, corner):
    v, ok = standby.check(catalog.build(*SPECS[cell]), _pex(build_dir, cell), corner, str(tmp_path))
    assert ok, v


def test_a_cell_without_sleep_path_fails(report, build_dir, tmp_path):
    hs = catalog.build("HS", 1, 8)
    v, ok = standby.check(hs, _pex(build_dir, hs.layout.name), "tt", str(tmp_path))
    assert not ok and v["standby"] < 0.1 * 1.8, v
