"""Every LEF pin rectangle must lie on a layout shape of the same layer that
carries the same pin label (read back from the GDS, not from our model)."""
import re

import klayout.db as db

from ..tech.layers import LAYERS, PIN_PURPOSE


def lef_pins(lef_text, macro):
    m = re.search(rf"MACRO {macro}\n(.*?)\nEND {macro}\n", lef_text, re.S)
    if not m:
        raise ValueError(f"macro {macro} not in LEF")
    pins = {}
    for pm in re.finditer(r"  PIN (\S+)\n(.*?)\n  END \1", m[1], re.S):
        layer = None
        for line in pm[2].splitlines():
            line = line.strip()
            if line.startswith("LAYER"):
                layer = line.split()[1]
            elif line.startswith("RECT"):
                x0, y0, x1, y1 = map(float, line.split()[1:5])
                pins.setdefault(pm[1], []).append((layer, x0, y0, x1, y1))
    return pins


def lef_macros(lef_text):
    """{macro: {"size": (w, h), "pins": {name: (direction, use)}}} (lower case)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", lef_text, re.S | re.M):
        body = m[2]
        w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", body, re.S | re.M):
            d = re.search(r"DIRECTION (\S+)", p[2])
            u = re.search(r"USE (\S+)", p[2])
            pins[p[1]] = ((d[1] if d else "INOUT").lower(), (u[1] if u else "SIGNAL").lower())
        out[m[1]] = {"size": (w, h), "pins": pins}
    return out


def check_lef_pins(lef_text, gds_path, cell):
    """Return a list of problems; empty when every pin rect sits on its labelled shape."""
    ly = db.Layout()
    ly.read(gds_path)
    top = ly.cell(cell)
    dbu = ly.dbu
    problems = []
    for name, rects in lef_pins(lef_text, cell).items():
        for layer, x0, y0, x1, y1 in rects:
            pin_l, lab_l, _ = PIN_PURPOSE[layer]
            idx = ly.find_layer(*LAYERS[pin_l].gds)
            lidx = ly.find_layer(*LAYERS[lab_l].gds)
            shapes = db.Region(top.begin_shapes_rec(idx)) if idx is not None else db.Region()
            box = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
            if not (box - shapes).is_empty():
                problems.append(f"{name}: {layer} rect {x0} {y0} {x1} {y1} is not on a pin shape")
                continue
            pieces = shapes.interacting(box)
            named = [txt for txt, x, y in _labels(top, lidx) if pieces.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()]
            if name not in named:
                problems.append(f"{name}: {layer} shape at {x0} {y0} carries labels {named}, not {name}")
    return problems


def _labels(top, lidx):
    out = []
    if lidx is None:
        return out
    it = top.begin_shapes_rec(lidx)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            p = it.trans() * sh.text.trans.disp
            out.append((sh.text.string, p.x, p.y))
        it.next()
    return out
