# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/lef.tcl MAG_FOLDER CELL LEF_FOLDER

set usage "usage: magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/lef.tcl MAG_FOLDER CELL LEF_FOLDER"
set here [lsearch -glob $argv *lef.tcl]
set arguments [lrange $argv [expr {$here + 1}] end]
if {$here < 0 || [llength $arguments] != 3} {
  puts stderr $usage
  exit 1
}
lassign $arguments magFolder cell lefFolder

# Magic makes an empty cell of a name it cannot find, so a missing layout is caught here
set source [file join $magFolder $cell.mag]
if {![file readable $source]} {
  puts stderr "lef.tcl: cannot read $source"
  exit 1
}

drc off
addpath $magFolder
load $cell
select top cell
file mkdir $lefFolder
lef write [file join $lefFolder $cell] -hide
puts "lef.tcl: wrote [file join $lefFolder $cell.lef]"
quit -noprompt
