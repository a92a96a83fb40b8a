"""The row frame every cell gets: rails, wells, implants, markers, supply pins."""
from ..template import row as T


def draw_frame(cell, sites, implants=True):
    W = T.width_for_sites(sites)
    H = T.HEIGHT
    cell.width, cell.height = round(W * 1000), round(H * 1000)
    hm, hl = T.RAIL_M1_W / 2, T.RAIL_LI_W / 2
    cell.add_pin("VGND", "met1", 0, -hm, W, hm, "inout", "ground")
    cell.add_pin("VPWR", "met1", 0, H - hm, W, H + hm, "inout", "power")
    cell.add("li1", 0, -hl, W, hl)
    cell.add("li1", 0, H - hl, W, H + hl)
    for k in range(sites):
        x = T.RAIL_MCON_X0 + k * T.SITE_W
        for y in (0, H):
            cell.add("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    e = T.NWELL_EXT
    cell.add("nwell", -e, T.NWELL_Y0, W + e, H + e)
    cell.add_pin("VPB", "nwell", 0, H - T.PWELL_LABEL_H, W, H, "inout", "power")
    cell.add_pin("VNB", "pwell", 0, 0, W, T.PWELL_LABEL_H, "inout", "ground")
    if implants:
        cell.add("nsdm", 0, 0, W, T.MID)
        cell.add("psdm", 0, T.MID, W, H)
        cell.add("hvtp", 0, T.MID, W, H)
    cell.add("prBoundary", 0, 0, W, H)
    return W
