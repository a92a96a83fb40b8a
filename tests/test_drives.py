"""Drives outside the standard set, through the same pipeline as the library."""
import json
import os
import subprocess
import sys

import pytest

from idlekeeper.cells import catalog
from idlekeeper.geom.check import check_cell
from idlekeeper.verify import precharge
from idlekeeper.verify.single import check_one

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
JOBS = os.environ.get("IK_JOBS", "2")


@pytest.mark.parametrize("fam, drive", [("INV", 3), ("BUF", 6), ("INV", 13), ("INV", 16), ("BUF", 24)])
def test_any_drive_from_the_cli_signs_off(tmp_path, fam, drive):
    """Drives outside the standard set are as clean as the standard ones."""
    b = catalog.build(fam, drive)
    r = check_one(b.layout, b.circuit, str(tmp_path))
    assert check_cell(b.layout) == []
    assert r["magic_drc"] == 0 and r["klayout"] == {} and r["lvs_ok"], r


@pytest.mark.parametrize("fam, fanin", [("HS", 8), ("CD", 16)])
def test_domino_drives_3_6_12_24_sign_off(tmp_path, fam, fanin):
    """`idlekeeper signoff --cell ... --drive 3 --drive 6 --drive 12 --drive 24`:
    DRC (both decks, tapped and abutted), LVS, logic at tt and ss, noise
    margin, and the precharge of the node within the phase at tt and ss."""
    out = str(tmp_path / "x")
    p = subprocess.run([sys.executable, "-m", "idlekeeper", "signoff", "--cell", fam, "--fanin", str(fanin),
                        *[a for d in (3, 6, 12, 24) for a in ("--drive", str(d))], "--out", out, "--jobs", JOBS],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    r = json.load(open(os.path.join(out, "signoff", "report.json")))
    assert len(r["cells"]) == 4 and r["pass"]
    for n, c in r["cells"].items():
        assert c["magic_drc"] == 0 and c["lvs"].endswith("match uniquely.")
        assert all(t <= precharge.PHASE for t in c["precharge_ns"].values()), (n, c["precharge_ns"])
    largest = r["cells"][catalog.cell_name(catalog.family(fam), 24, fanin)]
    assert largest["precharge_ns"]["ss"] <= precharge.PHASE
