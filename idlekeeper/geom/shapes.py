"""Our shape model: rectangles and pins on named kit layers, cells, placed instances.

Coordinates are integer nanometres (GDS dbu 0.001 um); the API takes um.
"""
from dataclasses import dataclass, field

from ..tech.layers import layer as _check_layer


def nm(um):
    """um -> integer nm, refusing values off the 5 nm Magic grid."""
    v = round(um * 1000)
    if abs(v - um * 1000) > 1e-3 or v % 5:
        raise ValueError(f"coordinate {um} um is off the 0.005 um grid")
    return v


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @staticmethod
    def um(layer, x0, y0, x1, y1):
        _check_layer(layer)
        a, b, c, d = nm(x0), nm(y0), nm(x1), nm(y1)
        if c <= a or d <= b:
            raise ValueError(f"empty rectangle on {layer}: {x0},{y0} {x1},{y1}")
        return Rect(layer, min(a, c), min(b, d), max(a, c), max(b, d))


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str          # li1 | met1 | nwell | pwell
    rect: Rect          # the pin shape (on the drawing layer)
    direction: str      # input | output | inout
    use: str = "signal"  # signal | power | ground | clock


@dataclass(frozen=True)
class Placement:
    cell: "Cell"
    x: int
    y: int
    orient: str = "R0"  # R0 | MX | MY | R180 (LEF/DEF names: N FS FN S)


@dataclass
class Cell:
    name: str
    width: int = 0      # nm, the placement box
    height: int = 0
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    insts: list = field(default_factory=list)
    labels: list = field(default_factory=list)  # (net, layer, x um, y um): names internal nets
    props: dict = field(default_factory=dict)  # e.g. function, sizing, for views

    def add(self, layer, x0, y0, x1, y1):
        r = Rect.um(layer, x0, y0, x1, y1)
        self.rects.append(r)
        return r

    def add_pin(self, name, layer, x0, y0, x1, y1, direction, use="signal"):
        r = self.add(layer, x0, y0, x1, y1)
        self.pins.append(Pin(name, layer, r, direction, use))
        return r

    def place(self, cell, x_um, y_um, orient="R0"):
        self.insts.append(Placement(cell, nm(x_um), nm(y_um), orient))

    def pin(self, name):
        return [p for p in self.pins if p.name == name]

    @property
    def pin_names(self):
        seen = []
        for p in self.pins:
            if p.name not in seen:
                seen.append(p.name)
        return seen
