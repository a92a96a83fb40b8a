# Before CTS: let clock_tree_synthesis reconnect the clock sinks to the tree it
# builds from our buffers (CTS_BUF_LIST).  CTS repair is skipped
# (SKIP_CTS_REPAIR_TIMING=1), so CTS only inserts buffers; preserve.tcl runs again
# after CTS (POST_CTS_TCL).
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 0
}
