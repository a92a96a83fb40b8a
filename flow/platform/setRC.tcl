# Layer and via RC: the sky130hd platform's correlated values, sourced from the
# run-time copy of $FLOW_HOME/platforms/sky130hd/setRC.tcl that the driver puts
# next to this file (the same metal stack; nothing of it is kept in the repo).
source [file join [file dirname [info script]] sky130hd_setRC.tcl]
