package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char cells.tcl]
source [file join $root tests liberty.tcl]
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

proc index {text name} {
    if {![regexp "$name \\(\"(\[^\"\]*)\"\\);" $text - list]} { error "no $name" }
    return [lmap v [split $list ,] { string trim $v }]
}

# Linear in both indexes, as a timing tool reads the table
proc interpolate {slews loads rows slew load} {
    foreach {axis value var} [list $slews $slew i $loads $load j] {
        set k 0
        while {$k < [llength $axis] - 2 && $value > [lindex $axis [expr {$k + 1}]]} { incr k }
        set $var $k
    }
    set s0 [lindex $slews $i]; set s1 [lindex $slews [expr {$i + 1}]]
    set l0 [lindex $loads $j]; set l1 [lindex $loads [expr {$j + 1}]]
    set u [expr {($slew - $s0) / double($s1 - $s0)}]
    set v [expr {($load - $l0) / double($l1 - $l0)}]
    set a [lindex $rows $i $j]; set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]; set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}
}

test between-interpolate {the interpolation of a plane is exact} -body {
    interpolate {0 1 2} {0 10 20} {{0 10 20} {1 11 21} {2 12 22}} 1.5 15
} -result 16.5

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

set text [read_text $lib]
dict for {key delay} $slowest {
    lassign $key name edge load pin
    test between-$name-$edge "$name $pin to its output, $edge, between table points" -body {
        set output [otrchar::get $name output]
        set rows [liberty_table $lib $name $output $pin combinational cell_$edge]
        set at [string first "cell ($name)" $text]
        set template [lindex [regexp -inline {cell_(?:rise|fall) \(([^)]*)\)} [string range $text $at end]] 1]
        set block [string range $text [string first "lu_table_template ($template)" $text] end]
        set table [interpolate [index $block index_1] [index $block index_2] $rows $slew $load]
        puts [format "figure: %s %s %s at %.4f ns, %.4g pF: table %.4f ns, ngspice %.4f ns" \
            $name $pin $edge $slew $load $table $delay]
        expr {abs($table - $delay) <= max(0.05 * $delay, 0.002)}
    } -result 1
}

cleanupTests
