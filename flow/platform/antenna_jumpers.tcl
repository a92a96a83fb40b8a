# After global routing (POST_GLOBAL_ROUTE_TCL): the library has no antenna diode
# cell, so antenna violations are repaired with jumpers alone: a long wire into a
# gate is lifted to a higher layer near the gate, which cuts the area the gate
# sees while the lower layer is etched.  check_antennas after detailed routing
# (idlekeeper/flow/checks.py) is the sign-off.
repair_antennas -jumper_only -iterations 5
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_jumpers.log
