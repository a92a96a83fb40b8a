"""OpenROAD flow for the idle-keeper library: platform (flow/platform), a generated
test block using every cell, the ORFS driver and the checks of the routed block."""
