package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char cells.tcl]
set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
set typ [dict get $corners typ_1p20V_25C]
set lib [file join $root build lib otr_typ_1p20V_25C.lib]
set netlist [file join $root build extracted otr_einvn_4.spice]
set work [makeDirectory char_sim]

proc run_deck {name lines} {
    set folder [file join $::work $name]
    file mkdir $folder
    otrchar::spiceinit $folder
    set f [open [file join $folder deck.sp] w]
    puts $f [join $lines \n]
    close $f
    set log [file join $folder deck.log]
    if {[catch {exec env SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 ngspice -b [file join $folder deck.sp] > $log 2>@1} message]} {
        set f [open $log r]; set tail [lrange [split [read $f] \n] 0 20]; close $f
        error "ngspice failed on $name: [join $tail { / }]"
    }
    set f [open $log r]
    set text [read $f]
    close $f
    if {[set errors [otrchar::log_errors $log]] ne ""} { error "$name: $errors" }
    return $text
}

proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text - v] || ![string is double -strict $v]} {
        error "no value $name"
    }
    return $v
}

proc within {measured reference share} {
    expr {abs($measured - $reference) <= $share * abs($reference)}
}

proc models {corner} {
    set root $::env(PDK_ROOT)
    return [list ".lib $root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" ".include $::netlist"]
}

# DISABLE ARCS
# The characteriser times a disable into a source at half the supply, so the
# delay must not move with the load. One point at each of two loads a factor
# of 10 apart, both entries, within 5 %.
proc disable_point {case load} {
    set arc [lindex [otrchar::arcs otr_einvn_4] end]
    if {[dict get $arc kind] ne "disable"} { error "the last arc of otr_einvn_4 is no disable arc" }
    set body [otrchar::point otr_einvn_4 $::typ $arc $case 0.174 $load p]
    set head [otrchar::head otr_einvn_4 $::typ $::netlist {A 0 TE_B 0}]
    set folder [file join $::work disable_[lindex $case 0 1]_$load]
    otrchar::write_deck [file join $folder deck.sp] $head $body
    lassign [lindex [otrchar::run_decks [list [file join $folder deck.sp]] 1] 0] - text
    return [lindex [dict get [otrchar::results $text R] p] 0]
}
test disable-load-1 {0 to Z at 23.4 and 234 fF} -body {
    within [disable_point {{A 1} rise} 0.0234] [disable_point {{A 1} rise} 0.234] 0.05
} -result 1
test disable-load-2 {1 to Z at 23.4 and 234 fF} -body {
    within [disable_point {{A 0} rise} 0.0234] [disable_point {{A 0} rise} 0.234] 0.05
} -result 1

# A second deck of its own: Z is held at half the supply through a 10 Ohm
# resistor, and the driver is off once the voltage across that resistor has
# fallen to a tenth of its value before the edge. Entries at slews 0.174 and
# 2.507 ns must agree within 5 % or 2 ps. A delay timed from the start of the
# TE_B ramp would be 2.09 ns early at the larger slew.
proc disable_sense {a slew} {
    set vdd [dict get $::typ vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [expr {$slew / 0.6}]
    set start 0.5
    set lines [list "* disable by a sense resistor" {*}[models $::typ] \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "va a 0 [expr {$a * $vdd}]" \
        [format "vte te_b 0 pwl(0 0 %.6gn 0 %.6gn %s)" $start [expr {$start + $ramp}] $vdd] \
        "vmid mid 0 $half" "rsense z mid 10" \
        "xdut z a te_b vdd vss otr_einvn_4" \
        ".control" [format "tran 0.5p %.6gn 0 2p" [expr {$start + $ramp + 1.0}]] \
        [format "meas tran von find v(z) at=%.6gn" [expr {$start - 0.05}]] \
        "let vtenth = $half + 0.1*(von - $half)" \
        "meas tran d trig v(te_b) val=$half rise=1 targ v(z) val=\$&vtenth cross=1" \
        "print d" ".endc" ".end"]
    return [expr {[value [run_deck sense_${a}_$slew $lines] d] * 1e9}]
}
foreach {name a entry} {rise 1 cell_rise fall 0 cell_fall} {
    foreach {i slew} {2 0.174 6 2.5074} {
        test disable-sim-$name-$i "$entry of the disable arc at slew $slew ns, by a sense resistor" -body {
            set table [lindex [dict get [views::arc_table [views::library $lib] otr_einvn_4 Z TE_B three_state_disable $entry] values] $i 3]
            set second [disable_sense $a $slew]
            puts [format "figure: disable %s at %s ns: Liberty %.4f ns, sense resistor %.4f ns" $entry $slew $table $second]
            expr {abs($second - $table) <= max(0.05 * abs($table), 0.002)}
        } -result 1
    }
}

# ENABLE FROM A LONG-IDLE BUS
# The slow table's enable entry at 2.507 ns and 1 fF starts from the state
# that a disabled driver reaches on a bus held low for long, with its p stack
# node relaxed by leakage. A second deck of its own must agree within 5 % or
# 2 ps. The same deck started with Z floating and pulled low for only 1.5 ns
# keeps charge on the stack node and rises sooner, much as in signoff's arcs
# check, which starts Z floating and pulls it low through a weaker conductance.
set slow [dict get $corners slow_1p08V_125C]
set slow_lib [file join $root build lib otr_slow_1p08V_125C.lib]
proc enable_start {name float hold_from hold_to edge} {
    set vdd [dict get $::slow vdd]
    set ramp [expr {2.5074 / 0.6}]
    set half [expr {$vdd / 2.0}]
    set lines [list "* enable after a held bus" {*}[models $::slow] \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "va a 0 0" \
        [format "vte te_b 0 pwl(0 %s %.6gn %s %.6gn 0)" $vdd $edge $vdd [expr {$edge + $ramp}]] \
        [format "vg g 0 pwl(0 %s %.6gn %s %.6gn 0.001 %.6gn 0.001 %.6gn 0)" \
            [expr {$float ? 0 : 0.001}] $hold_from [expr {$float ? 0 : 0.001}] [expr {$hold_from + 0.03}] \
            $hold_to [expr {$hold_to + 0.03}]] \
        "bhold z 0 i=v(g)*v(z)" "cl z 0 1f" \
        "xdut z a te_b vdd vss otr_einvn_4" \
        ".control" [format "tran 1p %.6gn 0 5p" [expr {$edge + $ramp + 1.0}]] \
        "meas tran d trig v(te_b) val=$half fall=1 targ v(z) val=$half rise=1" \
        "print d" ".endc" ".end"]
    return [expr {[value [run_deck enable_$name $lines] d] * 1e9}]
}
test enable-idle-1 {enable at 2.507 ns and 1 fF from a long-held bus, against the slow table} -body {
    set table [lindex [dict get [views::arc_table [views::library $slow_lib] otr_einvn_4 Z TE_B three_state_enable cell_rise] values] 6 0]
    set idle [enable_start idle 0 0.1 0.15 0.2]
    puts [format "figure: enable at 2.507 ns, 1 fF, slow: Liberty %.4f ns, long-held start %.4f ns" $table $idle]
    expr {abs($idle - $table) <= max(0.05 * $table, 0.002)}
} -result 1
test enable-idle-2 {a floating start pulled low for 1.5 ns rises sooner} -body {
    set table [lindex [dict get [views::arc_table [views::library $slow_lib] otr_einvn_4 Z TE_B three_state_enable cell_rise] values] 6 0]
    set short [enable_start short 1 0.43 1.96 4.0895]
    puts [format "figure: enable at 2.507 ns, 1 fF, slow: floating start held 1.5 ns %.4f ns" $short]
    expr {$short < $table}
} -result 1

# OUTPUT CAPACITANCE WITH THE DRIVER OFF
# Small-signal capacitance at Z, averaged over the swing, against the charge
# over swing that Liberty states, within 5 %.
test zcap-ac-1 {Z capacitance with TE_B high, by AC analysis} -body {
    set stated [views::pin_number [views::library $lib] otr_einvn_4 Z capacitance]
    set biases {0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2}
    set largest 0
    foreach a {0 1} {
        set lines [list "* zcap check" {*}[models $::typ] \
            "vvdd vdd 0 1.2" "vvss vss 0 0" "va a 0 [expr {$a * 1.2}]" "vte te_b 0 1.2" \
            "vz z 0 dc 0 ac 1" "xdut z a te_b vdd vss otr_einvn_4" ".control"]
        set k 0
        foreach bias $biases {
            lappend lines "alter vz dc = $bias" "ac lin 1 1meg 1meg" \
                "let c$k = abs(imag(i(vz)))/(2*3.14159265*1e6)" "print c$k"
            incr k
        }
        lappend lines ".endc" ".end"
        set text [run_deck zcap_$a $lines]
        set sum 0
        for {set k 0} {$k < [llength $biases]} {incr k} {
            set c [value $text c$k]
            set sum [expr {$sum + (($k == 0 || $k == [llength $biases] - 1) ? 0.5 : 1.0) * $c}]
        }
        set mean [expr {$sum / ([llength $biases] - 1) * 1e12}]
        set largest [expr {max($largest, $mean)}]
    }
    within $stated $largest 0.05
} -result 1

# Charge over swing into Z from a ramped source, with and without Z's wire
# capacitors, in both states of A. The full figure must agree with Liberty's
# within 2 %, and the split is printed for the design notes.
proc zcap_ramp {netlist a} {
    set lines [list "* zcap by a ramp" ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" ".include $netlist" "vvdd vdd 0 1.2" "vvss vss 0 0" "va a 0 [expr {$a * 1.2}]" \
        "vte te_b 0 1.2" "vz z 0 pwl(0 0 0.2n 0 0.283n 1.2)" "xdut z a te_b vdd vss otr_einvn_4" \
        ".control" "tran 1p 1.5n" "meas tran q integ i(vz) from=0.15n to=1.5n" \
        "let c = abs(q)/1.2" "print c" ".endc" ".end"]
    return [expr {[value [run_deck zramp_[file rootname [file tail $netlist]]_$a $lines] c] * 1e12}]
}
test zcap-wiring-1 {Z capacitance by a ramp, and its wiring share} -body {
    set f [open $netlist r]
    set lines [split [read $f] \n]
    close $f
    set bare [file join $work otr_einvn_4_bare.spice]
    set f [open $bare w]
    puts $f [join [lsearch -all -inline -not -regexp $lines {^C\S*\s+(Z\s|\S+\s+Z\s)}] \n]
    close $f
    set stated [views::pin_number [views::library $lib] otr_einvn_4 Z capacitance]
    set figures {}
    foreach a {0 1} {
        lappend figures [zcap_ramp $netlist $a] [zcap_ramp $bare $a]
    }
    lassign $figures full0 bare0 full1 bare1
    puts [format "figure: Z capacitance, A low: %.2f fF, %.2f fF without wiring; A high: %.2f fF, %.2f fF without wiring; Liberty %.2f fF" \
        [expr {$full0 * 1000}] [expr {$bare0 * 1000}] [expr {$full1 * 1000}] [expr {$bare1 * 1000}] [expr {$stated * 1000}]]
    list [within [expr {max($full0, $full1)}] $stated 0.02] [expr {$bare0 < $full0 && $bare1 < $full1}]
} -result {1 1}

# MEASUREMENT OF THE CHARACTERISER
# Ten more femtofarads on a rising output take 10 fF x 1.2 V more charge from VDD.
proc point_charge {load steps} {
    set arc [lindex [otrchar::arcs otr_einvn_4] 0]
    set old $otrchar::steps_per_settle
    set otrchar::steps_per_settle $steps
    set body [otrchar::point otr_einvn_4 $::typ $arc {{TE_B 0} fall} 0.174 $load p]
    set otrchar::steps_per_settle $old
    set head [otrchar::head otr_einvn_4 $::typ $::netlist {A 0 TE_B 0}]
    set folder [file join $::work point_${load}_$steps]
    otrchar::write_deck [file join $folder deck.sp] $head $body
    lassign [lindex [otrchar::run_decks [list [file join $folder deck.sp]] 1] 0] - text
    return [dict get [otrchar::results $text R] p]
}
test step-1 {a 10 fF load step adds 12 fC within 2 %} -body {
    set low [point_charge 0.0234 400]
    set high [point_charge 0.0334 400]
    set added [expr {-(([lindex $high 3] - [lindex $high 4] * [lindex $high 5]) - ([lindex $low 3] - [lindex $low 4] * [lindex $low 5]))}]
    within $added 12e-15 0.02
} -result 1
test step-2 {the delay holds with a ten times smaller time step} -body {
    set coarse [point_charge 0.0648 400]
    set fine [point_charge 0.0648 4000]
    list [within [lindex $coarse 0] [lindex $fine 0] 0.01] \
        [within [expr {[lindex $coarse 2] - [lindex $coarse 1]}] [expr {[lindex $fine 2] - [lindex $fine 1]}] 0.02]
} -result {1 1}

cleanupTests
