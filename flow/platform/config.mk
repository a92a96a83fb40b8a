# ORFS platform "idlekeeper": our 16-track library (SITE ik16site, 0.46 x 5.44 um)
# on the kit's sky130A technology LEF.  `make lib` puts it, with run-time copies
# of the sky130hd files it sources, in build/lib/platform (PLATFORM_DIR); the
# library files are those of the folder above it unless IK_LEF, IK_LIB, IK_GDS
# are given (`idlekeeper flow` passes them).
export PROCESS = 130

# ---- tech and library
IK_LIB_DIR := $(abspath $(PLATFORM_DIR)/..)
export IK_LEF ?= $(IK_LIB_DIR)/idlekeeper.lef
export IK_LIB ?= $(IK_LIB_DIR)/idlekeeper__tt_025C_1v80.lib
export IK_GDS ?= $(IK_LIB_DIR)/idlekeeper.gds
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(IK_LEF)
export LIB_FILES = $(IK_LIB) $(ADDITIONAL_LIBS)
export GDS_FILES = $(IK_GDS) $(ADDITIONAL_GDS)

export DONT_USE_CELLS += ik_tap_1 ik_fill_1 ik_fill_2 ik_fill_4 ik_fill_8
export FILL_CELLS ?= ik_fill_1 ik_fill_2 ik_fill_4 ik_fill_8

# ---- synthesis (the block is a structural netlist: SYNTH_NETLIST_FILES skips yosys;
# these name our cells for any tool that asks)
export TIEHI_CELL_AND_PORT = ik_tiehi_1 HI
export TIELO_CELL_AND_PORT = ik_tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = ik_buf_1 A X
export ABC_DRIVER_CELL = ik_buf_1
export ABC_LOAD_IN_FF = 5

# ---- floorplan
export PLACE_SITE = ik16site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = ik_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

# ---- place
export PLACE_DENSITY ?= 0.60
# one free site each side of a cell: our cells carry full-height met1 (output and
# input pin strips, the domino cells' vertical met1), and abutted neighbours left
# detailed route ~230 met1 spacing/short violations to clear at the start (a
# 100-instance block: 45 min of DRT once, 76 violations and 9 min with the padding)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT ?= 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT ?= 1

# ---- CTS: our buffers only, and no dummy loads (unconnected INVs whose output
# pins the router then has to avoid; ORFS's own arguments otherwise)
export CTS_BUF_LIST ?= ik_clkbuf_2 ik_clkbuf_4 ik_clkbuf_8 ik_clkbuf_16
export CTS_ARGS ?= -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list {$(CTS_BUF_LIST)}

# ---- route
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# no antenna diode cell in the library (repair_antennas -jumper_only after global
# routing did not clear a met3 violation: flow/README.md); the check is the sign-off
export SKIP_ANTENNA_REPAIR ?= 1

# ---- GDS merge (KLayout tech file: run-time copy of the sky130hd one)
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/idlekeeper.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
