import json
import os

import pytest

from idlekeeper.cells import catalog

OUT = os.environ.get("IK_OUT", "build")
JOBS = int(os.environ.get("IK_JOBS", os.cpu_count() or 2))
SPECS = {catalog.cell_name(catalog.family(f), d, fi): (f, d, fi) for f, d, fi in catalog.standard_set()}
CELLS = list(SPECS)
DOMINO = [n for n, (f, d, fi) in SPECS.items() if catalog.family(f).kind == "domino"]
HS = [n for n, (f, d, fi) in SPECS.items() if "CLKD" in catalog.family(f).clocks]   # N1/P1 on CLKD


@pytest.fixture(scope="session")
def build_dir():
    from idlekeeper.build import build
    if not os.path.exists(os.path.join(OUT, "lib", "idlekeeper.lef")):
        build(catalog.standard_set(), OUT)
    return OUT


@pytest.fixture(scope="session")
def report(build_dir):
    from idlekeeper.verify.signoff import signoff
    signoff(build_dir, jobs=JOBS)
    with open(os.path.join(build_dir, "signoff", "report.json")) as f:
        return json.load(f)


@pytest.fixture(scope="session")
def liberty(report, build_dir):
    """Characterize every cell from the sign-off's extracted netlists: {corner: path}."""
    from idlekeeper.characterize.run import characterize
    paths = characterize(build_dir, jobs=JOBS)
    return {os.path.basename(p)[len("idlekeeper__"):-4]: p for p in paths}
