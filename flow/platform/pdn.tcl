# Power grid of the idlekeeper platform.  Cells: VGND rail (met1, 0.48 wide) centred
# on the bottom edge, VPWR on the top edge, rows alternating R0/MX, so the met1
# followpins (0.48 wide) lie exactly on the cell rails.  Upper straps: met4
# vertical and met5 horizontal, the widths and pitches the sky130hd platform uses.
source [file join [file dirname [info script]] global_connect.tcl]

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
