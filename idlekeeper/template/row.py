"""The 16-track row template: every number a cell's outline, rails, wells and
implants depend on lives here (documented in docs/template.md).

Row: VGND rail on the bottom edge, VPWR on the top edge, nwell in the top half.
Rows flip (MX) in a block, so a VPWR (or VGND) edge is always shared with a
VPWR (or VGND) edge of the next row.
"""
SITE = "ik16site"
SITE_W = 0.46
TRACK = 0.34
TRACKS = 16
HEIGHT = TRACKS * TRACK          # 5.44
MID = HEIGHT / 2                 # 2.72: nwell edge, implant edge

RAIL_M1_W = 0.48                 # met1 rail, centred on the edge (ORFS followpins width)
RAIL_LI_W = 0.17                 # li1 rail under it
RAIL_MCON_X0 = 0.23              # mcon on rails at x = 0.23 + k*0.46

# Device rows (y ranges of diffusion) and the channel between them.
N_DIFF_Y0 = 0.36                 # NMOS diffusion grows up from here
N_W_MAX = 1.50                   # widest NMOS finger: diff top at 1.86
P_DIFF_Y1 = 5.04                 # PMOS diffusion grows down from here
P_W_MAX = 1.90                   # widest PMOS finger: diff bottom at 3.14
# li1 / poly-contact tracks in the channel between N and P diffusion (y centres,
# on the 0.34 grid: 0.17 + k*0.34).
CHANNEL_TRACKS = (2.21, 2.55, 2.89)
GATE_CONTACT_TRACKS = (2.21, 2.55)   # licon.14 keeps poly contacts 0.19 from diff

NWELL_Y0 = MID                   # nwell from the row middle ...
NWELL_EXT = 0.19                 # ... past the top edge and both sides
PWELL_LABEL_H = 0.34             # small pwell box carrying the VNB label

# Pins: x on 0.23 + k*0.46 (gates) or k*0.46 (diffusion columns), y on 0.17 + k*0.34.
PIN_X_PITCH = SITE_W
PIN_Y_PITCH = TRACK

# Taps: one TAP cell (n-tap to VPWR, p-tap to VGND) at most TAP_DISTANCE apart
# centre to centre; Magic's LU.2/LU.3 (every diffusion within 15 um of a tap)
# then hold with margin.  ORFS tapcell -distance uses this number.
TAP_DISTANCE = 14.0


def width_for_sites(n):
    return round(n * SITE_W, 3)
