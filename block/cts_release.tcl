# CTS joins every clock sink to a buffer it places and may not rewire a dont-touch instance,
# so our latches are released for CTS alone (block/cts_keep.tcl marks them again). The kit's
# latch of the same function is dont-use in config.mk, so the resizer cannot swap them meanwhile.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [string match mw_*latch* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 0
  }
}
