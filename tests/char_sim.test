package require tcltest
namespace import ::tcltest::*

# Figures that signoff does not simulate again, against a hand calculation or
# a second simulation of their own. Needs `make all` first.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char cells.tcl]
set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
set typ [dict get $corners typ_1p20V_25C]
set lib [file join $root build lib otr_typ_1p20V_25C.lib]
set netlist [file join $root build extracted otr_einvn_4.spice]
set work [makeDirectory char_sim]

# Rows of values of one table in a Liberty file: cell, output pin, related
# pin, timing_type, table name.
proc liberty_table {path cell pin related type name} {
    set f [open $path r]
    set text [read $f]
    close $f
    set at [string first "cell ($cell)" $text]
    if {$at < 0} { error "$path: no cell $cell" }
    set at [string first "pin ($pin)" $text $at]
    while {1} {
        set at [string first "timing ()" $text $at]
        if {$at < 0} { error "$path: no $type arc from $related" }
        set end [string first "timing ()" $text [expr {$at + 1}]]
        if {$end < 0} { set end [string length $text] }
        set group [string range $text $at $end]
        if {[string match "*related_pin : \"$related\"*" $group] && [string match "*timing_type : $type;*" $group]} break
        set at [expr {$at + 1}]
    }
    set pattern [string map [list NAME $name] {NAME \([^)]*\) \x7b\s*values \(([^;]*)\);}]
    if {![regexp $pattern $group - body]} {
        error "$path: no $name in the $type arc"
    }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $body] {
        lappend rows [lmap v [split $row ,] { string trim $v }]
    }
    return $rows
}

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
# Into a 10 kOhm pull, 10 % of the swing takes -ln(0.9) R C once the driver is
# off, so the last two load points of a row differ by 0.10536 x 10 kOhm per pF.
test disable-hand-1 {disable delays grow with the pull's RC} -body {
    set slopes {}
    foreach name {cell_rise cell_fall} {
        set rows [liberty_table $lib otr_einvn_4 Z TE_B three_state_disable $name]
        set row [lindex $rows 0]
        lappend slopes [expr {([lindex $row 6] - [lindex $row 5]) / (0.3 - 0.18)}]
    }
    set hand [expr {-log(0.9) * 10000 * 1e-12 / 1e-9}]
    lmap slope $slopes { within $slope $hand 0.10 }
} -result {1 1}

# A second deck with a plain resistor for the pull and its own source; the
# entry at slew 0.174 ns and load 0.039 pF must agree within 3 %.
proc disable_point {a pull_to} {
    set vdd 1.2
    set ramp [expr {0.174 / 0.6}]
    set lines [list "* disable check" {*}[models $::typ] \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "va a 0 [expr {$a * $vdd}]" \
        "vte te_b 0 pwl(0 0 0.5n 0 [expr {0.5 + $ramp}]n $vdd)" \
        "rpull z $pull_to 10k" "cl z 0 39f" \
        "xdut z a te_b vdd vss otr_einvn_4" \
        ".control" "tran 1p 3n" \
        "meas tran v0 find v(z) at=0.45n" \
        "let level = v0 + 0.1*([expr {$pull_to eq "vdd" ? $vdd : 0}] - v0)" \
        "meas tran d trig v(te_b) val=0.6 rise=1 targ v(z) val=\$&level [expr {$pull_to eq "vdd" ? "rise" : "fall"}]=1" \
        "print d" ".endc" ".end"]
    return [value [run_deck disable_$a $lines] d]
}
test disable-sim-1 {0 to Z, the rise entry, by a second simulation} -body {
    set table [lindex [liberty_table $lib otr_einvn_4 Z TE_B three_state_disable cell_rise] 2 2]
    within [expr {[disable_point 1 vdd] * 1e9}] $table 0.03
} -result 1
test disable-sim-2 {1 to Z, the fall entry, by a second simulation} -body {
    set table [lindex [liberty_table $lib otr_einvn_4 Z TE_B three_state_disable cell_fall] 2 2]
    within [expr {[disable_point 0 vss] * 1e9}] $table 0.03
} -result 1

# OUTPUT CAPACITANCE WITH THE DRIVER OFF
# Small-signal capacitance at Z, averaged over the swing, against the charge
# over swing that Liberty states, within 5 %.
test zcap-ac-1 {Z capacitance with TE_B high, by AC analysis} -body {
    set f [open $lib r]
    set text [read $f]
    close $f
    regexp {cell \(otr_einvn_4\).*?pin \(Z\) \{.*?capacitance : ([0-9.e+-]+);} $text - stated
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

# MEASUREMENT OF THE CHARACTERISER
# Ten more femtofarads on a rising output take 10 fF x 1.2 V more charge from VDD.
proc point_charge {load steps} {
    set arc [lindex [otrchar::arcs otr_einvn_4] 0]
    set old $otrchar::steps_per_window
    set otrchar::steps_per_window $steps
    set body [otrchar::point otr_einvn_4 $::typ $arc {{TE_B 0} fall} 0.174 $load p]
    set otrchar::steps_per_window $old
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
