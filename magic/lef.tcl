# Write the LEF abstract of one row cell from its GDS.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/lef.tcl CELL GDS LEF SITE
set cell [lindex $argv end-3]
set gds [lindex $argv end-2]
set out [lindex $argv end-1]
set site [lindex $argv end]

gds readonly true
gds read $gds
load $cell
select top cell

property LEFclass CORE
property LEFsite $site
property LEFsymmetry "X Y"

# pin use and direction come from the cell's definition, passed in PORTS as NAME:USE:DIRECTION
foreach entry [split $::env(PORTS) " "] {
    lassign [split $entry :] name use direction
    port $name use $use
    port $name class $direction
}

lef write $out
quit -noprompt
