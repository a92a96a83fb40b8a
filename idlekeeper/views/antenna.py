"""Antenna areas of a cell's pins from its shapes (LEF ANTENNAGATEAREA and
ANTENNADIFFAREA), with klayout.db's net extraction on the drawn layers.

Connectivity: poly - licon1 - li1 - mcon - met1, and source/drain diffusion
(diff minus poly) - licon1 - li1; nets are named by the li1 and met1 labels.
Per net, the gate area is the net's poly over diff (W x L summed over every gate
it drives) and the diffusion area is the net's source/drain diffusion.  Areas in
um2, exact (the shapes are on the 1 nm grid: 1 nm2 = 1e-6 um2).
"""
import klayout.db as db

from ..geom.region import to_layout
from ..tech.layers import LAYERS

CONDUCTORS = ("poly", "licon1", "li1", "mcon", "met1")
TEXTS = {"li1": "li1.label", "met1": "met1.label"}
UM2 = 1e-6   # um2 per nm2 (dbu 0.001 um)


def net_areas(layout, top):
    """{net name: (gate um2, diffusion um2)} of the labelled nets of `top`."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def grab(name, text=False):
        idx = layout.find_layer(*LAYERS[name].gds)
        if idx is None:
            idx = layout.layer(*LAYERS[name].gds)
        return (l2n.make_text_layer if text else l2n.make_layer)(idx, name.replace(".", "_"))

    lay = {n: grab(n) for n in CONDUCTORS + ("diff",)}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    for a, b in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(lay[a])
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["met1"])
    l2n.connect(sd)
    l2n.connect(sd, lay["licon1"])
    for metal, text in TEXTS.items():
        t = grab(text, text=True)
        l2n.connect(lay[metal], t)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["diff"].gds)))
    out = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        gate = (l2n.shapes_of_net(net, lay["poly"], True) & diff).area() * UM2
        dif = l2n.shapes_of_net(net, sd, True).area() * UM2
        g0, d0 = out.get(net.name, (0.0, 0.0))
        out[net.name] = (round(g0 + gate, 6), round(d0 + dif, 6))
    return out


def pin_areas(cell):
    """{signal pin: (gate um2, diffusion um2)} of one of our cells, from its shapes."""
    layout, kc = to_layout(cell)
    nets = net_areas(layout, kc)
    return {p.name: nets.get(p.name, (0.0, 0.0)) for p in cell.pins if p.use in ("signal", "clock")}


def gds_pin_areas(gds_path, cell, pins):
    """The same read back from a GDS file, for the named pins."""
    layout = db.Layout()
    layout.read(gds_path)
    nets = net_areas(layout, layout.cell(cell))
    return {p: nets.get(p, (0.0, 0.0)) for p in pins}
