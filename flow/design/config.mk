# ORFS design config of the flow test block (generated netlist, see
# idlekeeper/flow/block.py).  `python -m idlekeeper.flow run` passes IK_NETLIST,
# IK_DIE_AREA and IK_CORE_AREA (and the platform variables) on the command line.
export DESIGN_NAME = ik_tagcmp
export DESIGN_NICKNAME = tagcmp
export PLATFORM = idlekeeper

# structural netlist of our cells: no synthesis
export SYNTH_NETLIST_FILES = $(IK_NETLIST)
export VERILOG_FILES = $(IK_NETLIST)
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

# die and core from the driver (core on the site/row grid: x k*0.46, y k*5.44)
export DIE_AREA = $(IK_DIE_AREA)
export CORE_AREA = $(IK_CORE_AREA)

# every instance of the netlist is ours and stays as written (no resizing,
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

export PLACE_DENSITY = 0.55
