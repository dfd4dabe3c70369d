# Writes the supply and Z-capacitance decks of benches/ from the cell table.
set here [file dirname [file normalize [info script]]]
source [file join $here supply.tcl]
source [file join $here supply_cells.tcl]

set folder [expr {$argc ? [lindex $argv 0] : [file join $here .. benches]}]
file mkdir $folder
foreach name [dict keys $supply::cells] {
    set decks [list supply_[supply::short $name].sp [supply::deck $name]]
    if {[supply::get $name enable] ne ""} {
        lappend decks zcap_[supply::short $name].sp [supply::zcap_deck $name]
    }
    foreach {file text} $decks {
        set f [open [file join $folder $file] w]
        puts -nonewline $f $text
        close $f
    }
}
