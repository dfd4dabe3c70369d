package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char cells.tcl]
set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
set typ [dict get $corners typ_1p20V_25C]
set lib [file join $root lib otr_typ_1p20V_25C.lib]
set work [makeDirectory step]

# FINE TIME STEP
# The characteriser's deck of one table point, run again with its largest
# time step set to fine_ps. Returns delay and transition in ns.
set fine_ps 0.5

proc fine_body {lines step} {
    set count 0
    set result {}
    foreach line $lines {
        if {[regexp {^tran \S+ (\S+) 0 \S+$} $line - stop]} {
            set line [format "tran %gp %s 0 %gp" [expr {$step / 10.0}] $stop $step]
            incr count
        }
        lappend result $line
    }
    if {$count != 1} { error "point deck holds $count transient lines, not 1" }
    return $result
}

proc fine_point {name corner arc case slew load} {
    set levels [dict create]
    foreach pin [otrchar::get $name inputs] { dict set levels $pin 0 }
    set netlist [file join $::root build extracted $name.spice]
    if {![file readable $netlist]} { error "$netlist is missing: run signoff extract" }
    set head [otrchar::head $name $corner $netlist $levels]
    set body [fine_body [otrchar::point $name $corner $arc $case $slew $load p] $::fine_ps]
    set deck [file join $::work $name[llength [glob -nocomplain -directory $::work *]] deck.sp]
    otrchar::write_deck $deck $head $body
    lassign [lindex [otrchar::run_decks [list $deck] 1] 0] - text
    set results [otrchar::results $text R]
    if {![dict exists $results p]} { error "$deck: no result line" }
    lassign [otrchar::figures $name $corner $arc $case $load [dict get $results p]] delay transition
    return [list $delay $transition]
}

proc arc_of {name pin kind} {
    foreach arc [otrchar::arcs $name] {
        if {[dict get $arc pin] eq $pin && [dict get $arc kind] eq $kind} { return $arc }
    }
    error "$name has no $kind arc from $pin"
}

# Within 5 % or 2 ps of the simulation, in ns
proc allowed {table simulated} {
    foreach value [list $table $simulated] {
        if {![string is double -strict $value]} { error "'$value' is no figure" }
    }
    expr {abs($table - $simulated) <= max(0.05 * abs($simulated), 0.002)}
}

test allowed-1 {just inside 2 ps on a short edge} -body {
    allowed 0.03579 0.03380
} -result 1
test allowed-2 {just past 2 ps on a short edge} -body {
    allowed 0.03581 0.03380
} -result 0
test allowed-3 {just inside 5 % on a long edge, both senses} -body {
    list [allowed 1.0499 1.0] [allowed 0.9501 1.0]
} -result {1 1}
test allowed-4 {just past 5 % on a long edge, both senses} -body {
    list [allowed 1.0501 1.0] [allowed 0.9499 1.0]
} -result {0 0}
test allowed-5 {a garbled figure} -body {
    allowed 0.0359x 0.0338
} -returnCodes error -result {'0.0359x' is no figure}
test fine-body-1 {the step of the one transient line} -body {
    fine_body {{alter cload = 0.001p} {tran 1.26p 5.06n 0 12.6p} {meas tran d}} 0.5
} -result {{alter cload = 0.001p} {tran 0.05p 5.06n 0 0.5p} {meas tran d}}
test fine-body-2 {a point deck without its transient line} -body {
    fine_body {{alter cload = 0.001p} {meas tran d}} 0.5
} -returnCodes error -result {point deck holds 0 transient lines, not 1}

test fine-point-1 {a cell without its extracted netlist} -setup {
    set saved $root
    set root $work
} -body {
    fine_point otr_mux2_2 $typ [arc_of otr_mux2_2 S combinational] {{A0 1 A1 0} rise} 2.5074 0.001
} -cleanup {
    set root $saved
} -returnCodes error -match glob -result {*otr_mux2_2.spice is missing: run signoff extract}
test arc-of-1 {an arc that the cell does not have} -body {
    arc_of otr_mux2_2 S enable
} -returnCodes error -result {otr_mux2_2 has no enable arc from S}

# SLOW INPUT, LIGHT LOAD
# otr_mux2_2 S to X falling at the slowest input slew and the first load,
# in the side state of the table (A0 = 1, A1 = 0, S rising). The output edge
# takes 34 ps from 20 to 80 % in a 5.1 ns window.
test fine-mux-1 {S to X fall_transition at 2.5074 ns and 1 fF, typ, against a 0.5 ps step} -body {
    set arc [arc_of otr_mux2_2 S combinational]
    set slew [lindex $otrchar::slews end]
    set load [lindex [otrchar::cell_loads otr_mux2_2] 0]
    lassign [fine_point otr_mux2_2 $typ $arc {{A0 1 A1 0} rise} $slew $load] delay transition
    set table [views::lookup [views::arc_table [views::library $lib] otr_mux2_2 X S combinational fall_transition] $slew $load]
    puts [format "figure: otr_mux2_2 S to X fall_transition at %.4f ns, %g pF: table %.5f ns, %g ps step %.5f ns" \
        $slew $load $table $fine_ps $transition]
    allowed $table $transition
} -result 1

cleanupTests
