# Our cells share a function with kit cells, so the resizer may swap them for kit muxes
# and inverters. The bus has four drivers, which repair_design must not split.
# global_connect passes over dont-touch instances, so the supplies are joined first.
add_global_connection -net {VDD} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -pin_pattern {^VNB$}
global_connect

set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [string match mw_* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
  }
}
[$block findNet bus_n] setDoNotTouch 1
