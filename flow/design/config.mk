# ORFS design config of a block on our library: `idlekeeper flow` (and the flow
# stage, for the test block ik_tagcmp) pass on the make command line
#   IK_TOP, IK_NICKNAME, IK_NETLIST (structural Verilog of our cells), IK_SDC,
#   IK_DIE_AREA, IK_CORE_AREA (core on the site/row grid: x k*0.46, y k*5.44),
#   PLATFORM_DIR (build/lib/platform) and IK_LEF, IK_LIB, IK_GDS.
export DESIGN_NAME = $(IK_TOP)
export DESIGN_NICKNAME = $(IK_NICKNAME)
export PLATFORM = idlekeeper

# structural netlist of our cells: no synthesis
export SYNTH_NETLIST_FILES = $(IK_NETLIST)
export VERILOG_FILES = $(IK_NETLIST)
export SDC_FILE = $(IK_SDC)

export DIE_AREA = $(IK_DIE_AREA)
export CORE_AREA = $(IK_CORE_AREA)

# every instance of the netlist is placed and routed as written (no resizing,
# buffer removal, dead-logic elimination or tie cloning of the cells under test)
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))preserve.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export PRE_CTS_TCL = $(dir $(DESIGN_CONFIG))release_clock_sinks.tcl
export POST_CTS_TCL = $(dir $(DESIGN_CONFIG))preserve.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export REMOVE_ABC_BUFFERS = 0
export DONT_BUFFER_PORTS = 1
# timing repair may not touch the preserved cells: no pin swapping or cloning
# (OpenROAD attempts them on dont_touch instances and stops with ODB-0370) and no
# incremental repair after global route
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_INCREMENTAL_REPAIR = 1

export PLACE_DENSITY ?= 0.55
