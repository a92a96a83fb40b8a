"""PNG pictures of layouts rendered by KLayout (klayout.lay)."""
import klayout.db as db
import klayout.lay as lay

from ..tech.layers import LAYERS

STYLE = {  # layer -> (fill colour, dither pattern index)
    "nwell": (0x9090ff, 1), "diff": (0x30c030, 5), "tap": (0x208020, 5), "poly": (0xe03030, 9),
    "licon1": (0x202020, 0), "li1": (0x8040c0, 2), "mcon": (0x000000, 0), "met1": (0x3080ff, 3),
    "nsdm": (0x40a0a0, 1), "psdm": (0xc0a040, 1), "npc": (0x808080, 1), "prBoundary": (0x000000, 1),
}


def cell_style():
    """[((gds layer, datatype), name, colour, dither)] of the cell pictures."""
    return [(LAYERS[n].gds, n, c, d) for n, (c, d) in STYLE.items() if LAYERS[n].gds]


def render(gds, png, width=900, height=700, cell=None, box=None, style=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if cell:
        view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.clear_layers()
    for (l, d), name, color, dither in style or cell_style():
        lp = lay.LayerProperties()
        lp.source = f"{l}/{d}@1"
        lp.name = name
        lp.fill_color = lp.frame_color = color
        lp.dither_pattern = dither
        lp.transparent = False
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)
    return png
