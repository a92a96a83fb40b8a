"""sky130 design rules used by the generator, one line each, citing the kit rule id.

Values are the sky130 periphery rules (um, um^2).  Kinds:
  width(layer), space(layer), area(layer),
  enclose(outer, inner): outer must surround inner by at least the value,
  separate(a, b): shapes of a and b keep this distance (or, where noted, may not touch).
The generator's own checker (geom/check.py) applies every rule here before a
cell is written; Magic and the kit KLayout deck remain the sign-off.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    rid: str      # kit rule id
    kind: str     # width | space | area | enclose | separate
    layers: tuple
    value: float
    note: str = ""


RULES = [
    Rule("nwell.1", "width", ("nwell",), 0.84),
    Rule("nwell.2a", "space", ("nwell",), 1.27),
    Rule("difftap.1", "width", ("diff",), 0.15),
    Rule("difftap.1_b", "width", ("tap",), 0.15),
    Rule("difftap.3", "space", ("diff",), 0.27),
    Rule("difftap.3", "space", ("tap",), 0.27),
    Rule("difftap.3", "separate", ("diff", "tap"), 0.13, "butting allowed in kit; we keep them apart"),
    Rule("difftap.8", "enclose", ("nwell", "pdiff"), 0.18),
    Rule("difftap.9", "separate", ("ndiff", "nwell"), 0.34),
    Rule("difftap.10", "enclose", ("nwell", "ntap"), 0.18),
    Rule("difftap.11", "separate", ("ptap", "nwell"), 0.13),
    Rule("poly.1a", "width", ("poly",), 0.15),
    Rule("poly.2", "space", ("poly",), 0.21),
    Rule("licon.1", "width", ("licon1",), 0.17),
    Rule("licon.2", "space", ("licon1",), 0.17),
    Rule("licon.5a", "enclose", ("diff", "licon_diff"), 0.04),
    Rule("licon.7", "enclose", ("tap", "licon_tap"), 0.0),
    Rule("licon.8", "enclose", ("poly", "licon_poly"), 0.05),
    Rule("licon.11", "separate", ("licon_diff", "gate"), 0.055),
    Rule("licon.14", "separate", ("licon_poly", "diff"), 0.19),
    Rule("licon.15", "enclose", ("npc", "licon_poly"), 0.10),
    Rule("npc.1", "width", ("npc",), 0.27),
    Rule("npc.2", "space", ("npc",), 0.27),
    Rule("nsd.1", "width", ("nsdm",), 0.38),
    Rule("nsd.2", "space", ("nsdm",), 0.38),
    Rule("psd.1", "width", ("psdm",), 0.38),
    Rule("psd.2", "space", ("psdm",), 0.38),
    Rule("nsd.5a", "enclose", ("nsdm", "ndiff"), 0.125),
    Rule("psd.5a", "enclose", ("psdm", "pdiff"), 0.125),
    Rule("nsd.5b", "enclose", ("nsdm", "ntap"), 0.125),
    Rule("psd.5b", "enclose", ("psdm", "ptap"), 0.125),
    Rule("nsdm_psdm_overlap", "separate", ("nsdm", "psdm"), 0.0, "may touch, may not overlap"),
    Rule("hvtp.1", "width", ("hvtp",), 0.38),
    Rule("hvtp.2", "space", ("hvtp",), 0.38),
    Rule("hvtp.4", "enclose", ("hvtp", "pgate_hvt"), 0.18),
    Rule("lvtn.1a", "width", ("lvtn",), 0.38),
    Rule("lvtn.2", "space", ("lvtn",), 0.38),
    Rule("lvtn.3a", "enclose", ("lvtn", "ngate_lvt"), 0.18),
    Rule("li.1", "width", ("li1",), 0.17),
    Rule("li.3", "space", ("li1",), 0.17),
    Rule("li.5", "enclose", ("li1", "licon1"), 0.0, "plus 0.08 on two opposite sides, drawn by the generator"),
    Rule("li.6", "area", ("li1",), 0.0561),
    Rule("ct.1", "width", ("mcon",), 0.17),
    Rule("ct.2", "space", ("mcon",), 0.19),
    Rule("ct.4", "enclose", ("li1", "mcon"), 0.0),
    Rule("m1.1", "width", ("met1",), 0.14),
    Rule("m1.2", "space", ("met1",), 0.14),
    Rule("m1.4", "enclose", ("met1", "mcon"), 0.03),
    Rule("m1.6", "area", ("met1",), 0.083),
]

# Sizes the generator draws with (not checks): contact cuts and one-direction enclosures.
CONTACT = 0.17          # licon.1 / ct.1
LICON_DIFF_END = 0.06   # licon.5c: diff enclosure of licon in one direction
LI_LICON_END = 0.08     # li.5: li enclosure of licon on two opposite sides
POLY_LICON_END = 0.08   # licon.8a: poly enclosure of poly licon in one direction
M1_MCON_END = 0.06      # m1.5: met1 enclosure of mcon on two opposite sides
TAP_LICON_END = 0.12    # licon.7: tap enclosure of licon in one direction
GATE_L = 0.15           # poly.1a, and the models' minimum L
POLY_ENDCAP = 0.13      # poly.8: poly past diff (drawn, checked by the sign-off decks)
DIFF_PAST_GATE = 0.25   # poly.7: diff past poly (drawn, checked by the sign-off decks)
W_MIN = 0.42            # smallest W the sky130 fet models accept (toolchain.md)
