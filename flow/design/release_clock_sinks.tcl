# Before CTS: let clock_tree_synthesis reconnect the clock sinks to the tree it
# builds from our buffers (CTS_BUF_LIST).  CTS repair is skipped
# (SKIP_CTS_REPAIR_TIMING=1), so CTS only inserts buffers; preserve.tcl runs again
# after CTS (POST_CTS_TCL).
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 0
}
foreach net [$block getNets] {
  $net setDoNotTouch 0
}
