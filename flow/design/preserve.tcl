# Keep every cell of the generated block as written: the flow places and routes
# the library under test, it must not resize, remove or replace its instances.
# Supplies are connected first (global_connect skips dont_touch instances).
source [file join $::env(PLATFORM_DIR) global_connect.tcl]
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
}
puts "preserve.tcl: dont_touch on [llength [[ord::get_db_block] getInsts]] instances"
