"""sky130 layer table: kit layer name -> (GDS layer, datatype, Magic type).

One table for every writer. Purpose suffixes follow the kit: `.pin` (xx/16) and
`.label` (xx/5); Magic port labels need the pin shape plus text (toolchain.md).
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple | None  # (layer, datatype); None: not written to GDS
    magic: str | None  # Magic paint type, None where Magic derives it


LAYERS = {l.name: l for l in [
    Layer("nwell", (64, 20), "nwell"),
    Layer("nwell.pin", (64, 16), None),
    Layer("nwell.label", (64, 5), None),
    Layer("pwell", None, "pwell"),  # Magic-only: substrate under the VNB label; no GDS shape
    Layer("pwell.pin", (122, 16), None),
    Layer("pwell.label", (64, 59), None),
    Layer("diff", (65, 20), None),   # Magic: ndiff/pdiff/(n|p)mos* by implant
    Layer("tap", (65, 44), None),    # Magic: nsubdiff/psubdiff
    Layer("poly", (66, 20), "poly"),
    Layer("licon1", (66, 44), None),  # Magic: ndiffc/pdiffc/polycont/(n|p)subdiffcont
    Layer("npc", (95, 20), None),    # Magic regenerates it around polycont
    Layer("nsdm", (93, 44), None),
    Layer("psdm", (94, 20), None),
    Layer("hvtp", (78, 44), None),
    Layer("lvtn", (125, 44), None),
    Layer("li1", (67, 20), "locali"),
    Layer("li1.pin", (67, 16), None),
    Layer("li1.label", (67, 5), None),
    Layer("mcon", (67, 44), "viali"),
    Layer("met1", (68, 20), "metal1"),
    Layer("met1.pin", (68, 16), None),
    Layer("met1.label", (68, 5), None),
    Layer("areaid.sc", (81, 4), None),
    Layer("prBoundary", (235, 4), None),
]}

# Layers Magic writes back from its own device types (not copied from our drawing):
# implants, threshold adjusts, npc and the boundary.  They are XOR-compared only
# after both sides went through Magic's GDS writer.
MAGIC_REGENERATED = ("nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid.sc", "prBoundary")

# pin layer -> (drawing layer, label layer, Magic label type)
PIN_PURPOSE = {
    "li1": ("li1.pin", "li1.label", "locali"),
    "met1": ("met1.pin", "met1.label", "metal1"),
    "nwell": ("nwell.pin", "nwell.label", "nwell"),
    "pwell": ("pwell.pin", "pwell.label", "pwell"),
}


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"layer: unknown layer name {name!r}") from None
