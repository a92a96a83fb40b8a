"""PNGs of the routed block and of one tapped row, rendered by KLayout."""
from ..views import picture as cell_picture

# (gds layer, datatype) -> (name, colour, dither)
BLOCK_STYLE = [((64, 20), "nwell", 0xc8c8ff, 1), ((65, 20), "diff", 0x30c030, 5), ((65, 44), "tap", 0x208020, 5),
               ((66, 20), "poly", 0xe03030, 9), ((67, 20), "li1", 0x8040c0, 2), ((68, 20), "met1", 0x3080ff, 3),
               ((69, 20), "met2", 0xff8000, 4), ((70, 20), "met3", 0x00a0a0, 6), ((71, 20), "met4", 0xa0a000, 7),
               ((72, 20), "met5", 0x606060, 8), ((235, 4), "prBoundary", 0x000000, 1)]
ROW_STYLE = BLOCK_STYLE[:7] + [((66, 44), "licon1", 0x202020, 0), ((67, 44), "mcon", 0x000000, 0),
                               ((235, 4), "prBoundary", 0x000000, 1)]


def render(gds, png, box=None, style=BLOCK_STYLE, width=1200, height=1200):
    return cell_picture.render(gds, png, width, height, box=box, style=style)


def tapped_row_box(dump, tap_master, span=30.0):
    """(x0, y0, x1, y1) of one row around its taps: the middle row, from the first
    tap to `span` um on."""
    rows = sorted(dump["rows"], key=lambda r: r["box"][1])
    r = rows[len(rows) // 2]
    y0, y1 = r["box"][1], r["box"][3]
    taps = sorted(i["box"][0] for i in dump["insts"].values()
                  if i["master"] == tap_master and abs(i["box"][1] - y0) < 1e-6)
    x0 = (taps[0] if taps else r["box"][0]) - 0.5
    return (x0, y0 - 0.5, x0 + span, y1 + 0.5), r["name"], r["orient"]
