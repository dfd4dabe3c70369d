# One point of the output-stage sweep at one corner:
#   tclsh char/sweep_run.tcl CELL.POINT.CORNER OUT
#   tclsh char/sweep_run.tcl --list      every CELL.POINT.CORNER
set here [file dirname [file normalize [info script]]]
source [file join $here sweep_cells.tcl]

set corners {typ_1p20V_25C slow_1p08V_125C}
if {$argv eq "--list"} {
    set all {}
    foreach cell [dict keys $sweep::designs] {
        foreach point [sweep::points $cell] {
            foreach corner $corners { lappend all $cell.$point.$corner }
        }
    }
    puts [join $all " "]
    exit 0
}
lassign $argv key out
if {$out eq "" || [llength [split $key .]] != 3} {
    puts stderr "usage: tclsh char/sweep_run.tcl CELL.POINT.CORNER OUT | --list"
    exit 2
}
lassign [split $key .] cell point corner
if {$corner ni $corners} {
    puts stderr "sweep: unknown corner '$corner'"
    exit 2
}
if {[catch {sweep::run_point $cell $point $corner $out} message]} {
    puts stderr "sweep: $key: $message"
    exit 1
}
