package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char liberty.tcl]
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

# LOAD RANGE
# The kit's reference cell sets the least range: its max_capacitance, scaled
# by our drive over its drive, at both corners.
proc covers {loads kitmax scale} {
    expr {[lindex $loads end] >= $kitmax * $scale - 1e-9}
}
proc max_capacitance {path cell pin} {
    views::pin_number [views::library $path] $cell $pin max_capacitance
}
proc kit_library {lines} {
    join [list "library (k) \{" "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" "  leakage_power_unit : \"1pW\";" \
        "  capacitive_load_unit (1, pf);" "  cell (k) \{" "    pin (Z) \{" {*}$lines "    \}" "  \}" "\}"] \n
}
set kitlib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set library $otrchar::cells
test loads-1 {otr_einvn_4 loads, its own points included, scale with drive 4 past the first} -body {
    otrchar::cell_loads otr_einvn_4
} -result {0.001 0.00585 0.0234 0.0468 0.0936 0.156 0.2592 0.432 0.72 1.2}
test loads-2 {otr_mux2_2 loads scale with drive 2} -body {
    otrchar::cell_loads otr_mux2_2
} -result {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6}
test loads-3 {a drive that is no number} -setup {
    otrchar::cell otr_bad -drive four -inputs A -output Y -function !A -kit {sg13g2_inv_1 1}
} -body {
    otrchar::cell_loads otr_bad
} -returnCodes error -result {cell otr_bad: drive 'four' is no positive number}
test loads-8 {a cell's own load points, scaled past the first} -setup {
    otrchar::cell otr_fine -drive 4 -inputs A -output Y -function !A -kit {sg13g2_inv_4 4} \
        -loads {0.001 0.0014625 0.00585 0.0117 0.0234 0.039 0.0648 0.108 0.18 0.3}
} -body {
    otrchar::cell_loads otr_fine
} -result {0.001 0.00585 0.0234 0.0468 0.0936 0.156 0.2592 0.432 0.72 1.2}
test loads-9 {table and screening points follow the cell's loads} -body {
    set arc [lindex [otrchar::arcs otr_fine] 0]
    set disable [dict replace $arc kind disable]
    list [llength [otrchar::table_points otr_fine $arc]] [llength [otrchar::table_points otr_fine $disable]] \
        [otrchar::screen_points otr_fine] [otrchar::screen_points otr_mux2_2]
} -result {70 7 {{0 0} {0 9} {6 0} {6 9}} {{0 0} {0 6} {6 0} {6 6}}}
foreach name $library {
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        test loads-kit-$name-$corner "largest load of $name against its kit cell" -body {
            lassign [otrchar::get $name kit] reference drive
            set kitmax [max_capacitance [file join $kitlib sg13g2_stdcell_$corner.lib] $reference \
                [otrchar::get $name output]]
            covers [otrchar::cell_loads $name] $kitmax [expr {[otrchar::get $name drive] / double($drive)}]
        } -result 1
    }
}
test loads-4 {a range just short of the kit's} -body {
    covers {0.001 1.1999} 1.2 1.0
} -result 0
test loads-5 {a range exactly the kit's} -body {
    covers {0.001 1.2} 1.2 1.0
} -result 1
test loads-6 {a kit cell without max_capacitance} -setup {
    set path [makeFile [kit_library {"      capacitance : 0.01;"}] k.lib]
} -body {
    max_capacitance $path k Z
} -returnCodes error -match glob -result {*k.lib:7: cell k pin Z states no max_capacitance}
test loads-7 {a garbled max_capacitance} -setup {
    set path [makeFile [kit_library {"      max_capacitance : 1.2pf;"}] k2.lib]
} -body {
    max_capacitance $path k Z
} -returnCodes error -match glob -result {*k2.lib:7: cell k pin Z: max_capacitance '1.2pf' is no number}

# DISABLE TABLES
set disable_arc [arc_of otr_einvn_4 TE_B disable]
test figures-3 {a disable point has its delay only} -body {
    otrchar::figures otr_einvn_4 {vdd 1.2} $disable_arc {{A 1} rise} 0.001 {1.5e-10}
} -result {0.15 {} {}}
test figures-4 {a disable point with a six-figure line} -body {
    otrchar::figures otr_einvn_4 {vdd 1.2} $disable_arc {{A 1} rise} 0.001 {1e-10 0 0 0 0 1e-9}
} -returnCodes error -result {TE_B disable: result '1e-10 0 0 0 0 1e-9' is no single delay}
test table-3 {a disable table is run at the first load and is its own transition} -body {
    set results [dict create]
    for {set i 0} {$i < 7} {incr i} { dict set results 0_${i}_0 [list [expr {($i + 1) * 1e-11}]] }
    set t [otrchar::table otr_einvn_4 {vdd 1.2} $disable_arc {{{A 1} rise}} $results]
    list [lindex [dict get $t delay] 2] [expr {[dict get $t slew] eq [dict get $t delay]}] [dict exists $t energy]
} -result {{0.03 0.03 0.03 0.03 0.03 0.03 0.03 0.03 0.03 0.03} 1 0}
test table-4 {a disable table with a point missing} -body {
    otrchar::table otr_einvn_4 {vdd 1.2} $disable_arc {{{A 1} rise}} [dict create 0_0_0 1e-11]
} -returnCodes error -result {otr_einvn_4 TE_B: no result 0_1_0}

# POWER PER STATE
proc energy_results {first second} {
    set results [dict create]
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            dict set results 0_${i}_$j [list 1e-10 1e-10 2e-10 [expr {-$first / 1.2}] 0 1e-9]
            dict set results 1_${i}_$j [list 2e-10 1e-10 2e-10 [expr {-$second / 1.2}] 0 1e-9]
        }
    }
    return $results
}
set select_arc [arc_of otr_mux2_2 S combinational]
test power-1 {energy comes from the first case at every point, while the delay is the slower case's} -body {
    set t [otrchar::table otr_mux2_2 {vdd 1.2} $mux_arc [dict get $mux_arc cases fall] [energy_results 3e-14 5e-14]]
    list [lsort -unique [concat {*}[dict get $t energy]]] [lsort -unique [concat {*}[dict get $t delay]]]
} -result {0.03 0.2}
test power-2 {every case keeps its energy under its state} -body {
    set cases [dict get $select_arc cases fall]
    set t [otrchar::table otr_mux2_2 {vdd 1.2} $select_arc $cases [energy_results 3e-14 5e-14]]
    lmap {state table} [dict get $t states] { list $state [lindex $table 3 3] }
} -result {{{A0 0 A1 1} 0.03} {{A0 1 A1 0} 0.05}}
test power-3 {the unconditional group takes the heavier state, second} -body {
    otrchar::heaviest_state [dict create a {rise {{} {} {} {0 0 0 1}} fall {{} {} {} {0 0 0 1}}} \
        b {rise {{} {} {} {0 0 0 2}} fall {{} {} {} {0 0 0 1}}}]
} -result {rise {{} {} {} {0 0 0 2}} fall {{} {} {} {0 0 0 1}}}
test power-4 {the unconditional group takes the heavier state, first} -body {
    otrchar::heaviest_state [dict create a {rise {{} {} {} {0 0 0 2}} fall {{} {} {} {0 0 0 1}}} \
        b {rise {{} {} {} {0 0 0 1}} fall {{} {} {} {0 0 0 1}}}]
} -result {rise {{} {} {} {0 0 0 2}} fall {{} {} {} {0 0 0 1}}}
test power-5 {rise and fall tables of one state form one group} -body {
    otrchar::power_states [dict create rise {states {{A0 0} r0 {A0 1} r1}} fall {states {{A0 1} f1 {A0 0} f0}}]
} -result {{A0 0} {rise r0 fall f0} {A0 1} {rise r1 fall f1}}
test caps-5 {a garbled capacitance line} -body {
    otrchar::read_caps otr_einvn_4 "C A:0:rise 1e-15\nC TE_B:0:rise 1.2e-15x\nC Z:0:rise 5e-15\n"
} -returnCodes error -result {unparsed result line 'C TE_B:0:rise 1.2e-15x'}

cleanupTests
