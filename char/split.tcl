# Device-group split of one cell's supply peaks at one corner:
#   tclsh char/split.tcl CELL CORNER OUT
set here [file dirname [file normalize [info script]]]
source [file join $here supply.tcl]
source [file join $here supply_cells.tcl]

lassign $argv name corner out
if {$out eq ""} {
    puts stderr "usage: tclsh char/split.tcl CELL CORNER OUT"
    exit 2
}
set root [file dirname $here]
set folder [file join $root build run split $name.$corner]
file delete -force $folder
lassign [supply::split_run $name $corner [file join $root build extracted] $folder] peaks figures cpu

set f [open $out.part w]
puts $f [list cell $name corner $corner cpu $cpu]
foreach peak $peaks { puts $f $peak }
close $f
file rename -force $out.part $out
puts [format "split: %-14s %-18s %6.1f CPU s" $name $corner $cpu]
