# Keep every cell of the generated block as written: the flow places and routes
# the library under test, it must not resize, remove or replace its instances,
# nor buffer or split its signal nets.  Supplies are connected first
# (global_connect skips dont_touch instances).
source [file join $::env(PLATFORM_DIR) global_connect.tcl]
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
set n 0
foreach net [$block getNets] {
  if {[$net getSigType] in {SIGNAL CLOCK}} {
    $net setDoNotTouch 1
    incr n
  }
}
puts "preserve.tcl: dont_touch on [llength [$block getInsts]] instances and $n signal nets"
