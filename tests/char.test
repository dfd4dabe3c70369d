package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char cells.tcl]
set cases [file join $root tests cases char]

proc arc_of {cell pin kind} {
    foreach arc [otrchar::arcs $cell] {
        if {[dict get $arc pin] eq $pin && [dict get $arc kind] eq $kind} { return $arc }
    }
    return ""
}

# FUNCTIONS
test function-1 {inverter} -body {
    list [otrchar::evaluate !A {A 0}] [otrchar::evaluate !A {A 1}]
} -result {1 0}
test function-2 {multiplexer in every state} -body {
    lmap state [otrchar::states {S A0 A1}] { otrchar::evaluate "(!S&A0)|(S&A1)" $state }
} -result {0 0 1 1 0 1 0 1}
test function-3 {Liberty's * and + } -body {
    otrchar::evaluate "A*B+C" {A 1 B 0 C 1}
} -result 1
test function-4 {a pin that is no input} -body {
    otrchar::evaluate "A&Q" {A 1}
} -returnCodes error -result {function 'A&Q' names 'Q', which is no input}
test function-5 {a garbled function} -body {
    otrchar::evaluate "A&" {A 1}
} -returnCodes error -result {function 'A&' does not parse}
test function-6 {a character outside the syntax} -body {
    otrchar::evaluate "A\$B" {A 1 B 0}
} -returnCodes error -result {function 'A$B' holds '$'}

test function-7 {pins of a function, each once} -body {
    otrchar::function_pins "(!S&A0)|(S&A1)"
} -result {S A0 A1}

# ARCS
test arcs-1 {A to Z of the tri-state inverter inverts, while enabled} -body {
    set arc [arc_of otr_einvn_4 A combinational]
    list [dict get $arc sense] [dict get $arc cases]
} -result {negative_unate {rise {{{TE_B 0} fall}} fall {{{TE_B 0} rise}}}}
test arcs-2 {TE_B falling enables; Z rises from A low} -body {
    set arc [arc_of otr_einvn_4 TE_B enable]
    list [dict get $arc sense] [dict get $arc cases rise]
} -result {negative_unate {{{A 0} fall}}}
test arcs-3 {TE_B rising disables; 0 to Z is the rise entry, from A high} -body {
    set arc [arc_of otr_einvn_4 TE_B disable]
    list [dict get $arc sense] [dict get $arc cases rise] [dict get $arc cases fall]
} -result {positive_unate {{{A 1} rise}} {{{A 0} rise}}}
test arcs-4 {select of the multiplexer is non-unate with both data states} -body {
    set arc [arc_of otr_mux2_2 S combinational]
    list [dict get $arc sense] [llength [dict get $arc cases rise]] [llength [dict get $arc cases fall]]
} -result {non_unate 2 2}
test arcs-5 {A0 passes only while S is low} -body {
    set arc [arc_of otr_mux2_2 A0 combinational]
    lsort -unique [lmap c [dict get $arc cases rise] { dict get [lindex $c 0] S }]
} -result 0

# CORNERS
test corners-1 {the locked corners} -body {
    set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
    list [dict keys $corners] [dict get $corners slow_1p08V_125C vdd] [dict get $corners typ_1p20V_25C process]
} -result {{typ_1p20V_25C slow_1p08V_125C} 1.08 tt}
test corners-2 {a corner without its temperature} -body {
    otrchar::read_corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {*no_temp.toml: a corner has no temp}
test corners-3 {a garbled line} -body {
    otrchar::read_corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:3: cannot parse 'process tt'}
test corners-4 {no corner at all} -body {
    otrchar::read_corners [file join $cases no_corner.toml]
} -returnCodes error -match glob -result {*no_corner.toml: no corner}
test corners-5 {missing file} -body {
    otrchar::read_corners [file join $cases nothing.toml]
} -returnCodes error -match glob -result {*nothing.toml: cannot read the corners}

# RESULTS AND FIGURES
test results-1 {result lines by tag} -body {
    otrchar::results "x\nR 0_1_2 1e-10 2e-10 3e-10 -1e-14 0 1e-9\nC A:0:rise 1e-15\n" R
} -result {0_1_2 {1e-10 2e-10 3e-10 -1e-14 0 1e-9}}
test results-2 {a result that is no number} -body {
    otrchar::results "R 0_0_0 1e-10 failed\n" R
} -returnCodes error -result {unparsed result line 'R 0_0_0 1e-10 failed'}
test lef-1 {a LEF without SIZE} -body {
    otrchar::lef_area [file join $cases no_size.lef]
} -returnCodes error -match glob -result {*no_size.lef: no SIZE}

# A rising output takes C V^2 of the supply's energy into its load: 100 fC from
# 1.2 V is 0.12 pJ, less 10 fF x 1.44 V^2 = 0.0144 pJ, leaves 0.1056 pJ.
test figures-1 {energy of a rising output} -body {
    set arc [arc_of otr_einvn_4 A combinational]
    set f [otrchar::figures otr_einvn_4 {vdd 1.2} $arc {{TE_B 0} fall} 0.01 {1e-10 1e-10 3e-10 -1e-13 0 1e-9}]
    format "%.4f %.4f %.4f" {*}$f
} -result {0.1000 0.2000 0.1056}
test figures-2 {a falling output keeps all the supply's energy} -body {
    set arc [arc_of otr_einvn_4 A combinational]
    set f [otrchar::figures otr_einvn_4 {vdd 1.2} $arc {{TE_B 0} rise} 0.01 {1e-10 3e-10 1e-10 -1e-13 0 1e-9}]
    format "%.4f %.4f %.4f" {*}$f
} -result {0.1000 0.2000 0.1200}

# SIDE STATES
proc fake {delays} {
    # delays: per case, per point {0 0} {0 6} {6 0} {6 6}
    set results [dict create]
    foreach row $delays c {0 1} {
        foreach point {{0 0} {0 6} {6 0} {6 6}} d $row {
            lassign $point i j
            dict set results ${c}_${i}_$j [list $d 0 1e-10 0 0 1e-9]
        }
    }
    return $results
}
set mux_arc [arc_of otr_mux2_2 A0 combinational]
set two [dict get $mux_arc cases rise]
test screen-1 {the slower case, second} -body {
    otrchar::slowest_cases otr_mux2_2 {vdd 1.2} $mux_arc $two [fake {{1e-10 2e-10 3e-10 4e-10} {2e-10 3e-10 4e-10 5e-10}}]
} -result 1
test screen-2 {the slower case, first} -body {
    otrchar::slowest_cases otr_mux2_2 {vdd 1.2} $mux_arc $two [fake {{2e-10 3e-10 4e-10 5e-10} {1e-10 2e-10 3e-10 4e-10}}]
} -result 0
test screen-3 {a case slowest at one corner point only is swept too} -body {
    otrchar::slowest_cases otr_mux2_2 {vdd 1.2} $mux_arc $two [fake {{2e-10 3e-10 4e-10 5e-10} {1e-10 2e-10 3e-10 6e-10}}]
} -result {0 1}
test screen-4 {a case 2 % short of the slowest is swept too} -body {
    otrchar::slowest_cases otr_mux2_2 {vdd 1.2} $mux_arc $two [fake {{1e-10 2e-10 3e-10 4e-10} {0.99e-10 1e-10 1e-10 1e-10}}]
} -result {0 1}
test screen-5 {a missing screening result} -body {
    otrchar::slowest_cases otr_mux2_2 {vdd 1.2} $mux_arc $two [dict create]
} -returnCodes error -result {otr_mux2_2 A0: no screening result 0_0_0}

proc full {first second} {
    set results [dict create]
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            dict set results 0_${i}_$j [list $first 1e-10 2e-10 0 0 1e-9]
            dict set results 1_${i}_$j [list $second 1e-10 3e-10 0 0 1e-9]
        }
    }
    return $results
}
test table-1 {each point takes the slower case, second} -body {
    set t [otrchar::table otr_mux2_2 {vdd 1.2} $mux_arc $two [full 1e-10 2e-10]]
    format "%.3f %.3f" [lindex [dict get $t delay] 3 3] [lindex [dict get $t slew] 3 3]
} -result {0.200 0.200}
test table-2 {each point takes the slower case, first} -body {
    set t [otrchar::table otr_mux2_2 {vdd 1.2} $mux_arc $two [full 2e-10 1e-10]]
    format "%.3f %.3f" [lindex [dict get $t delay] 3 3] [lindex [dict get $t slew] 3 3]
} -result {0.200 0.100}

# CAPACITANCE READ-BACK
test caps-1 {the larger state of each edge, larger second} -body {
    lassign [otrchar::read_caps otr_einvn_4 "C A:0:rise 1e-15\nC A:1:rise 2e-15\nC A:0:fall 3e-15\nC A:1:fall 4e-15\nC TE_B:0:rise 1e-15\nC TE_B:0:fall 1e-15\nC Z:0:rise 5e-15\nC Z:1:rise 6e-15\n"] caps zcap
    format "%.3f %.3f %.3f" {*}[dict get $caps A] $zcap
} -result {0.002 0.004 0.006}
test caps-2 {the larger state of each edge, larger first} -body {
    lassign [otrchar::read_caps otr_einvn_4 "C A:0:rise 2e-15\nC A:1:rise 1e-15\nC A:0:fall 4e-15\nC A:1:fall 3e-15\nC TE_B:0:rise 1e-15\nC TE_B:0:fall 1e-15\nC Z:0:rise 6e-15\nC Z:1:rise 5e-15\n"] caps zcap
    format "%.3f %.3f %.3f" {*}[dict get $caps A] $zcap
} -result {0.002 0.004 0.006}
test caps-3 {an input without its capacitance} -body {
    otrchar::read_caps otr_einvn_4 "C A:0:rise 1e-15\nC Z:0:rise 5e-15\n"
} -returnCodes error -result {otr_einvn_4: no capacitance of TE_B}
test caps-4 {a tri-state output without its off capacitance} -body {
    otrchar::read_caps otr_einvn_4 "C A:0:rise 1e-15\nC TE_B:0:rise 1e-15\n"
} -returnCodes error -result {otr_einvn_4: no capacitance of Z with its driver off}

# VERILOG DELAYS
source [file join $root char verilog.tcl]
set table {{0.1 0.2} {0.3 0.4}}
set corners [dict create a [dict create otr_mux2_2 [dict create arcs [list \
    [dict create pin A0 kind combinational] [dict create rise [dict create delay $table] fall [dict create delay $table]]]]]]
test specify-1 {a delay inside every corner's table} -body {
    check_ranges otr_mux2_2 0.2 A0 combinational rise $corners
} -result {}
test specify-2 {a delay just past the greatest entry} -body {
    check_ranges otr_mux2_2 0.4001 A0 combinational rise $corners
} -returnCodes error -result {otr_mux2_2 A0 combinational rise: 0.4001 ns lies outside 0.1 .. 0.4 at a}
test specify-3 {a delay just short of the least entry} -body {
    check_ranges otr_mux2_2 0.0999 A0 combinational rise $corners
} -returnCodes error -result {otr_mux2_2 A0 combinational rise: 0.0999 ns lies outside 0.1 .. 0.4 at a}

cleanupTests
