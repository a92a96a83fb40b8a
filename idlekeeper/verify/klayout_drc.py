"""The kit KLayout deck (sky130A_mr.drc) with FEOL and BEOL on; count from the lyrdb."""
import collections
import os
import xml.etree.ElementTree as ET

from .tools import KLAYOUT_DECK, run


def klayout_drc(gds, top, report):
    gds, report = os.path.abspath(gds), os.path.abspath(report)
    if os.path.exists(report):
        os.remove(report)
    rc, out = run(["klayout", "-b", "-r", KLAYOUT_DECK, "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                   "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                   "-rd", "thr=2"], log=report + ".log")
    if not os.path.exists(report):
        raise RuntimeError(f"klayout wrote no report for {top} (rc={rc}); see {report}.log")
    return count(report)


def count(report):
    items = ET.parse(report).getroot().find("items")
    c = collections.Counter()
    if items is not None:
        c.update(i.findtext("category").strip("'") for i in items.findall("item"))
    return dict(c)
