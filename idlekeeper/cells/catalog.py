"""The library: each family names its cell, its topology, its layout and its
logic function.  Adding a family is adding an entry here."""
from dataclasses import dataclass

from ..geom.shapes import Cell
from ..layout import static
from . import sizing, topology

PREFIX = "ik"


@dataclass(frozen=True)
class Family:
    name: str              # CLI name
    stem: str              # cell name stem
    drives: tuple          # the standard set built by `build all`
    inputs: tuple
    outputs: tuple
    function: dict         # output -> boolean expression (Liberty syntax)
    kind: str              # logic | tie | tap | fill


FAMILIES = {f.name: f for f in [
    Family("INV", "inv", (1, 2, 4, 8), ("A",), ("Y",), {"Y": "!A"}, "logic"),
    Family("BUF", "buf", (1, 2, 4, 8), ("A",), ("X",), {"X": "A"}, "logic"),
    Family("TIEHI", "tiehi", (1,), (), ("HI",), {"HI": "1"}, "tie"),
    Family("TIELO", "tielo", (1,), (), ("LO",), {"LO": "0"}, "tie"),
    Family("TAP", "tap", (1,), (), (), {}, "tap"),
    Family("FILL", "fill", (1, 2, 4, 8), (), (), {}, "fill"),
]}


def family(name):
    try:
        return FAMILIES[name.upper()]
    except KeyError:
        raise ValueError(f"cell: unknown cell family {name!r}; known: {', '.join(FAMILIES)}") from None


def cell_name(fam, drive):
    return f"{PREFIX}_{fam.stem}_{drive}"


@dataclass
class Built:
    family: Family
    drive: int
    layout: Cell
    circuit: topology.Circuit


def build(name, drive):
    """Schematic and layout of one cell, each from the sizing code alone."""
    fam = family(name)
    sizing.check_drive(drive)
    if fam.kind in ("tie", "tap") and drive != 1:
        raise ValueError(f"drive: {fam.name} exists only at drive 1, got {drive}")
    cname = cell_name(fam, drive)
    lay = Cell(cname)
    if fam.name == "INV":
        st = (sizing.inverter_stage(drive),)
        circ = topology.static_chain(cname, st, "A", "Y")
        static.inverter_chain(lay, st, "A", "Y")
    elif fam.name == "BUF":
        st = sizing.buffer_stages(drive)
        circ = topology.static_chain(cname, st, "A", "X")
        static.inverter_chain(lay, st, "A", "X")
    elif fam.kind == "tie":
        high = fam.name == "TIEHI"
        st = sizing.tie_stage()
        circ = (topology.tiehi if high else topology.tielo)(cname, st)
        static.tie(lay, st, high)
    elif fam.name == "TAP":
        circ = topology.Circuit(cname, ["VGND", "VPWR"])
        static.tap(lay)
    else:
        circ = topology.empty(cname)
        static.fill(lay, drive)
    return Built(fam, drive, lay, circ)


def standard_set():
    return [(f.name, d) for f in FAMILIES.values() for d in f.drives]
