"""Sign-off of one cell from memory (used by the damaged-copy tests and for
debugging one cell from the command line)."""
import os

from ..cells import catalog
from ..geom.gds import write_gds
from ..views import cdl
from . import arrays, klayout_drc, magic, netgen


def check_one(layout, circuit, workdir, cdl_text=None):
    """Magic DRC (tapped), KLayout deck (tapped), extraction and LVS of one cell."""
    os.makedirs(workdir, exist_ok=True)
    name = layout.name
    gds = os.path.join(workdir, name + ".gds")
    write_gds(layout, gds)
    tap = catalog.build("TAP", 1).layout
    t = arrays.tapped(layout, tap)
    tgds = os.path.join(workdir, t.name + ".gds")
    write_gds(t, tgds)
    r = magic.run_batch("one", workdir, [(name, os.path.abspath(workdir), os.path.abspath(gds))],
                        [(t.name, os.path.abspath(tgds))])
    ref = os.path.join(workdir, name + ".cdl")
    if cdl_text is None:
        cdl.write_cdl([circuit], ref)
    else:
        with open(ref, "w") as f:
            f.write(cdl_text)
    ok, final = netgen.lvs(os.path.join(workdir, name + ".lvs.spice"), ref, name, os.path.join(workdir, name + ".lvs.txt"))
    kl = klayout_drc.klayout_drc(tgds, t.name, os.path.join(workdir, "klayout.lyrdb"))
    return {"magic_drc": r["drc"].get(t.name, -1), "magic_why": r["drc_why"].get(t.name, []),
            "klayout": kl, "lvs_ok": ok, "lvs": final}
