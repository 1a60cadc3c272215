# our latches dont-touch again after CTS
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [string match mw_*latch* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
  }
}
