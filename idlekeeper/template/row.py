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

# Static stages (INV, BUF, CLKBUF, DLYCLK, TIE: layout/static.py, docs/template.md
# "Static stages").  Fingers as tall as the rules allow, gate contacts in two bands
# between N and P; the domino constants above are not used by static cells.
STATIC_N_Y0 = 0.30               # NMOS diff bottom (drain li 0.17 from the VGND li rail: li.3)
STATIC_GATE_Y = (2.58, 2.10)     # poly-contact licon centres: upper band, lower band
#   upper: licon top 2.665, 0.235 from the PMOS diff at 2.90 (licon.9 + psdm.5a in Magic)
#   lower: pad 0.21 below the upper pad (poly.2; pads 0.27 high, licon.8 / licon.8a)
STATIC_N_Y1 = 1.825              # NMOS diff top at most: lower licon bottom 2.015 - 0.19 (licon.14)
STATIC_P_Y0 = 2.90               # PMOS diff bottom at least: nwell edge 2.72 + 0.18 (difftap.8, hvtp.4)
STATIC_P_Y1 = 5.17               # PMOS diff top (top licon 5.105: its li 0.17 below the VPWR li rail)
STATIC_N_W_MAX = round(STATIC_N_Y1 - STATIC_N_Y0, 3)   # 1.525
STATIC_P_W_MAX = round(STATIC_P_Y1 - STATIC_P_Y0, 3)   # 2.27
STATIC_EDGE = 0.135              # diff to the cell edge: half of difftap.3 (0.27) for any neighbour
STATIC_GATE_PITCH = 0.43         # licon 0.17 + 2 x licon.11 0.055 + gate 0.15
STATIC_STEP_PITCH = 0.475        # across a shared column where finger heights differ:
                                 # gate 0.15 + poly.4 0.075 + poly.7 0.25
STATIC_END = 0.125               # diff past an end column centre: licon.5a 0.04 + 0.085
STATIC_BAR_Y = 1.19              # met1 bar joining the drain columns of a stage (a met1 track)
STATIC_PIN_Y = 2.55              # input pin: mcon on this met1 track ...
STATIC_PIN_M1_Y = (2.04, 3.06)   # ... under a met1 pin strip (three met1 tracks) over a source column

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
