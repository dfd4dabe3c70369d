package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char cells.tcl]
source [file join $root tests pool.tcl]
set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
set typ [dict get $corners typ_1p20V_25C]
set lib [file join $root lib otr_typ_1p20V_25C.lib]
set work [makeDirectory between]

# BETWEEN TABLE POINTS
# signoff's arcs check holds our tables to ngspice on the grid and at sharp
# bends, not between points. At slow input slews a light load makes the
# delay bend inside the kit's first load interval, where a tool
# interpolates linearly. Each cell's first data arc is simulated in the
# middle of that interval at the middle of the last slew interval, in every
# side state of the edge, and the slowest must lie within 5 % or 2 ps of the
# table. On the kit's grid otr_einvn_4 was 13 to 14 % fast there.

set slews $otrchar::slews
set slew [expr {([lindex $slews end-1] + [lindex $slews end]) / 2.0}]
set decks {}
set jobs {}
foreach name {otr_einvn_4 otr_mux2_2 otr_ebufn_8} {
    set netlist [file join $root build extracted $name.spice]
    set load [expr {([lindex $otrchar::loads 0] + [lindex $otrchar::loads 1] * [otrchar::get $name drive]) / 2.0}]
    set arc [lindex [otrchar::arcs $name] 0]
    dict for {edge cases} [dict get $arc cases] {
        foreach case $cases {
            set levels [dict create]
            foreach pin [otrchar::get $name inputs] { dict set levels $pin 0 }
            set head [otrchar::head $name $typ $netlist $levels]
            set deck [file join $work $name [llength $jobs] deck.sp]
            otrchar::write_deck $deck $head [otrchar::point $name $typ $arc $case $slew $load p]
            lappend decks $deck
            lappend jobs [list $name $edge $load [dict get $arc pin]]
        }
    }
}
set slowest [dict create]
foreach job $jobs result [otrchar::run_decks $decks [cores]] {
    lassign $job name edge load pin
    lassign $result - text
    set delay [expr {[lindex [dict get [otrchar::results $text R] p] 0] * 1e9}]
    set key [list $name $edge $load $pin]
    if {![dict exists $slowest $key] || $delay > [dict get $slowest $key]} { dict set slowest $key $delay }
}

dict for {key delay} $slowest {
    lassign $key name edge load pin
    test between-$name-$edge "$name $pin to its output, $edge, between table points" -body {
        set output [otrchar::get $name output]
        set table [views::lookup [views::arc_table [views::library $lib] $name $output $pin combinational cell_$edge] $slew $load]
        puts [format "figure: %s %s %s at %.4f ns, %.4g pF: table %.4f ns, ngspice %.4f ns" \
            $name $pin $edge $slew $load $table $delay]
        expr {abs($table - $delay) <= max(0.05 * $delay, 0.002)}
    } -result 1
}

cleanupTests
