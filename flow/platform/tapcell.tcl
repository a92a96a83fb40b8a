# One ik_tap_1 (n-tap to VPWR, p-tap to VGND) at most 14 um apart centre to centre
# (TAP_DISTANCE in idlekeeper/template/row.py; Magic LU.2/LU.3 need 15 um).
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
