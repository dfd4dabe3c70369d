package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char sweep_doc.tcl]
set cases [file join $root tests cases sweep]
set extracted [file join $root build extracted]
set work [file join $root build tests sweep]
file delete -force $work
file mkdir $work

proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# STACK ORDER
# Both stacks of otr_einvn_4 have the enable device at Z and the data device
# at the rail; the devices are read from the committed schematic.

proc on_z {name} {
    lassign [supply::read_subckt [file join $::root cells $name $name.spice] $name] ports devices
    set found {}
    foreach device $devices {
        lassign $device id drain gate source bulk model
        if {"Z" in [list $drain $source]} { lappend found [list $model $gate] }
    }
    return [lsort -unique $found]
}

test order-1 {otr_einvn_4: the enable nets gate every device on Z} -body {
    on_z otr_einvn_4
} -result {{sg13_lv_nmos TE} {sg13_lv_pmos TE_B}}

test order-2 {otr_einvn_4: A gates the devices at the rails of the output stack} -body {
    lassign [supply::read_subckt [file join $root cells otr_einvn_4 otr_einvn_4.spice] otr_einvn_4] ports devices
    set found {}
    foreach device $devices {
        lassign $device id drain gate source
        if {$gate ne "TE_B" && ([lsearch -exact {VDD VSS} $drain] >= 0 || [lsearch -exact {VDD VSS} $source] >= 0)} {
            lappend found $gate
        }
    }
    lsort -unique $found
} -result {A}

test order-3 {the sweep's drawn point is the committed schematic's widths} -body {
    lassign [sweep::point otr_einvn_4 drawn] params
    set mine [lmap t [sweep::einvn $params] { lrange $t 1 5 }]
    lassign [supply::read_subckt [file join $root cells otr_einvn_4 otr_einvn_4.spice] otr_einvn_4] ports devices
    set theirs {}
    foreach device $devices {
        lassign $device id drain gate source bulk model params
        regexp {w=([0-9.]+)u} $params - w
        lappend theirs [list $drain $gate $source [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}] [expr {round($w / 0.18)}]]
    }
    expr {[lsort $mine] eq [lsort $theirs]}
} -result 1

test order-4 {the sweep's drawn mux is the committed schematic's widths} -body {
    lassign [sweep::point otr_mux2_2 drawn] params
    set mine [lmap t [sweep::mux $params] { lrange $t 1 5 }]
    lassign [supply::read_subckt [file join $root cells otr_mux2_2 otr_mux2_2.spice] otr_mux2_2] ports devices
    set theirs {}
    foreach device $devices {
        lassign $device id drain gate source bulk model params
        regexp {w=([0-9.]+)u} $params - w
        lappend theirs [list $drain $gate $source [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}] [expr {round($w / 0.18)}]]
    }
    expr {[string tolower [lsort $mine]] eq [string tolower [lsort $theirs]]}
} -result 1

# DESIGNS AND TRANSISTORS

test design-1 {a point that sets an unknown parameter fails} -body {
    sweep::design otr_test -devices sweep::mux -input A0 -base {out_p 13} -points {a {out_q 2} ""}
} -returnCodes error -result {sweep::design otr_test: point a sets unknown 'out_q'}

test design-2 {a point named twice fails} -body {
    sweep::design otr_test -devices sweep::mux -input A0 -base {out_p 13} -points {a {} "" a {} ""}
} -returnCodes error -result {sweep::design otr_test: point a twice}

test design-4 {a step list that is not triples fails} -body {
    sweep::design otr_test -devices sweep::mux -input A0 -base {out_p 13} -points {a {} ""} -steps {out_p "output p"}
} -returnCodes error -result {sweep::design otr_test: -steps is not a list of triples}

test design-5 {each step width is a point after the listed ones} -body {
    list [lrange [sweep::points otr_mux2_2] 4 7] [sweep::point otr_mux2_2 out_p_11]
} -result {{pass_3 out_p_11 out_p_12 out_p_14} {{out_p 11 out_n 9 n1 3 p1 5 inv_p 5 inv_n 3 shape none} {output p 11}}}

test design-6 {a step of an unknown parameter fails} -body {
    sweep::design otr_test -devices sweep::mux -input A0 -base {out_p 13} -points {a {} ""} -steps {out_q "output q" {2}}
} -returnCodes error -result {sweep::design otr_test: point out_q_2 sets unknown 'out_q'}

test design-3 {an unknown point fails} -body {
    sweep::point otr_einvn_4 nowhere
} -returnCodes error -result {otr_einvn_4 has no sweep point 'nowhere'}

test check-1 {a width under two tracks fails} -body {
    sweep::check_transistors {{N1 Z A VSS n 1}}
} -returnCodes error -result {transistor N1: '1' is no width of 2 tracks or more}

test check-2 {a type that is neither n nor p fails} -body {
    sweep::check_transistors {{N1 Z A VSS x 4}}
} -returnCodes error -result {transistor N1: type 'x' is neither n nor p}

test split-1 {tracks move to the new gate and leave the rest} -body {
    sweep::split_gate {{N1 Z A m n 20} {N2 m TE VSS n 20}} N1 8 AL L
} -result {{N1 Z A m n 12} {N1L Z AL m n 8} {N2 m TE VSS n 20}}

test split-2 {moving every track fails} -body {
    sweep::split_gate {{N1 Z A m n 8}} N1 8 AL L
} -returnCodes error -result {N1: 8 of its 8 tracks cannot move to AL}

test split-3 {an unknown transistor fails} -body {
    sweep::split_gate {{N1 Z A m n 8}} N9 4 AL L
} -returnCodes error -result {no transistor N9 to split}

test shape-1 {the transmission gate takes the data device at the rail in the drawn order} -body {
    lassign [sweep::point otr_einvn_4 tg_4] params
    lmap t [sweep::einvn $params] { expr {[string match T* [lindex $t 0]] || [string match *L [lindex $t 0]] ? $t : [continue]} }
} -result {{N2L nmid AL VSS n 4} {TN AL VDD A n 2} {TP AL VSS A p 2}}

test shape-2 {an unknown stack order fails} -body {
    lassign [sweep::point otr_einvn_4 drawn] params
    dict set params p_order middle
    sweep::einvn $params
} -returnCodes error -result {stack order 'middle' is neither data nor enable}

# FOLDING

test fold-1 {the engine's lines are read} -body {
    sweep::read_fold "fold N1 5x4\nfold N2 1x2 4x4\narea 12\nstate optimal" {N1 N2}
} -result {12 {N1 {4 5} N2 {2 1 4 4}}}

test fold-2 {a garbled folding fails} -body {
    sweep::read_fold "fold N1 5y4\narea 12\nstate optimal" {N1}
} -returnCodes error -result {otrfold: cannot read 'fold N1 5y4'}

test fold-3 {no area line fails} -body {
    sweep::read_fold "fold N1 5x4\nstate optimal" {N1}
} -returnCodes error -result {otrfold: no area line}

test fold-4 {a folding that is not proved optimal fails} -body {
    sweep::read_fold "fold N1 5x4\narea 12\nstate limit" {N1}
} -returnCodes error -result {otrfold: state 'limit', not optimal}

test fold-5 {a transistor the engine did not fold fails} -body {
    sweep::read_fold "fold N1 5x4\narea 12\nstate optimal" {N1 N2}
} -returnCodes error -result {otrfold: no folding of N2}

test fold-6 {the engine folds the drawn otr_einvn_4 into its 13 slots} -body {
    lassign [sweep::point otr_einvn_4 drawn] params
    lindex [sweep::fold [sweep::einvn $params] [file join $work fold_drawn]] 0
} -result 13

# NETLIST

test netlist-1 {one device per leg, at the leg's width, and the wiring kept} -body {
    set text [sweep::netlist otr_einvn_4 [file join $cases base.spice] \
        {{N1 Z A nmid n 10} {P1 Z A VDD p 5}} {N1 {4 2 2 1} P1 {5 1}}]
    list [regexp -all -line {^XN1_\d Z A nmid VSS sg13_lv_nmos .* w=0.72u } $text] \
        [regexp -all -line {^XN1_\d Z A nmid VSS sg13_lv_nmos .* w=0.36u } $text] \
        [regexp -all -line {^XP1_0 Z A VDD VDD sg13_lv_pmos .* w=0.9u } $text] \
        [regexp -all -line {^Cw0 A Z 1e-16$} $text] [regexp -all -line {^X0 } $text]
} -result {2 1 1 1 0}

# RESULTS

proc result_text {args} {
    set lines {cell otr_einvn_4 point drawn corner typ_1p20V_25C slots 13 legs {{N1 {4 5}}}}
    set values {rise_40 1.0 fall_40 1.0 delay_40 1.0 vdd_40 1.0 vss_40 1.0 rise_156 1.0 fall_156 1.0 delay_156 1.0 vdd_156 1.0 vss_156 1.0 zcap 1.0}
    set values [dict merge $values $args]
    set text ""
    foreach {key value} [concat $lines $values] {
        if {$value ne "-"} { append text "$key $value\n" }
    }
    return $text
}

test result-1 {a whole result is read} -body {
    write_text [file join $work r1.txt] [result_text]
    dict get [sweep::read_result [file join $work r1.txt] otr_einvn_4] vss_156
} -result 1.0

test result-2 {a missing figure fails} -body {
    write_text [file join $work r2.txt] [result_text zcap -]
    sweep::read_result [file join $work r2.txt] otr_einvn_4
} -returnCodes error -match glob -result {*r2.txt: no zcap}

test result-3 {a figure that is no number fails} -body {
    write_text [file join $work r3.txt] [result_text vdd_40 1.0x]
    sweep::read_result [file join $work r3.txt] otr_einvn_4
} -returnCodes error -match glob -result {*vdd_40 '1.0x' is no number}

test result-4 {a missing file fails} -body {
    sweep::read_result [file join $work none.txt] otr_einvn_4
} -returnCodes error -match glob -result {*none.txt: cannot read}

test result-5 {a result of another cell fails} -body {
    write_text [file join $work r5.txt] [result_text]
    sweep::read_result [file join $work r5.txt] otr_mux2_2
} -returnCodes error -match glob -result {*no rise_20}

# ROWS

proc two_corners {key typ slow} {
    set base {rise_40 0.9 fall_40 0.9 delay_40 0.9 vdd_40 0.9 vss_40 0.9 rise_156 0.9 fall_156 0.9 delay_156 0.9 vdd_156 0.9 vss_156 0.9 zcap 0.9}
    return [dict create typ_1p20V_25C [dict merge $base [list $key $typ]] slow_1p08V_125C [dict merge $base [list $key $slow]]]
}

test worst-1 {the greater corner wins, second} -body {
    sweep_doc::worst otr_einvn_4 [two_corners vss_156 0.95 0.97] vss
} -result {0.97 slow_1p08V_125C 156}

test worst-2 {the greater corner wins, first} -body {
    sweep_doc::worst otr_einvn_4 [two_corners vss_156 0.97 0.95] vss
} -result {0.97 typ_1p20V_25C 156}

test worst-3 {the greater load wins for a supply row} -body {
    set results [two_corners vdd_40 0.99 0.9]
    sweep_doc::worst otr_einvn_4 $results vdd
} -result {0.99 typ_1p20V_25C 40}

test worst-4 {a slew row reads only the 39 fF per unit load} -body {
    sweep_doc::worst otr_einvn_4 [two_corners fall_40 1.2 1.2] fall
} -result {0.9 typ_1p20V_25C 156}

test held-1 {a figure of 1.0 holds its row} -body {
    sweep_doc::held otr_einvn_4 [two_corners fall_156 1.0 0.9]
} -result {rise fall vdd vss zcap}

test held-2 {a figure just past 1.0 misses} -body {
    sweep_doc::held otr_einvn_4 [two_corners fall_156 0.9 1.0005]
} -result {rise vdd vss zcap}

test held-3 {a cell without a three-state output has no Z-capacitance row} -body {
    set base {rise_20 0.9 fall_20 0.9 delay_20 0.9 vdd_20 0.9 vss_20 0.9 rise_78 0.9 fall_78 0.9 delay_78 0.9 vdd_78 0.9 vss_78 1.1}
    sweep_doc::held otr_mux2_2 [dict create typ_1p20V_25C $base slow_1p08V_125C $base]
} -result {rise fall vdd}

test product-1 {the bound is the greater corner's product, second} -body {
    set results [two_corners vss_156 1.0 1.1]
    format %.3f [sweep_doc::product otr_einvn_4 $results]
} -result 0.990

test product-2 {the bound is the greater corner's product, first} -body {
    set results [two_corners vss_156 1.1 1.0]
    format %.3f [sweep_doc::product otr_einvn_4 $results]
} -result 0.990

# SECOND SIMULATION
# The sweep's drawn point against the committed benches on the extracted
# netlist at typ: the sweep's devices carry the diffusion of a shared column,
# the extracted ones their own, so the slew and supply ratios agree within
# 1 % and the Z capacitance, of which the strip ends are a part, within 3 %.

proc bench_figures {deck name corner} {
    set kit [supply::get $name kit]
    set folder [file join $::work bench.[file rootname [file tail $deck]].$corner]
    set f [open $deck r]
    set text [read $f]
    close $f
    set netlists [list [file join $::extracted $name.spice] [file join $::extracted $kit.spice]]
    if {[string first ".control" $text] >= 0} {
        supply::compose $text $corner $netlists $folder
        return [lindex [supply::run $folder] 0]
    }
    # A slew bench prints its .meas results as "name = value" with padding
    supply::compose [string map [list ".end\n" ".control\nrun\nquit\n.endc\n.end\n"] $text] $corner $netlists $folder
    supply::run $folder
    set f [open [file join $folder run.log] r]
    set log [read $f]
    close $f
    set found [dict create]
    foreach name {rise_ratio fall_ratio} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)\\s*\$" $log - value]} { error "$folder: no $name" }
        dict set found $name [list $value]
    }
    return $found
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

set sweep_out [file join $work drawn.typ.txt]
sweep::run_point otr_einvn_4 drawn typ_1p20V_25C $sweep_out
set swept [sweep::read_result $sweep_out otr_einvn_4]
set supply_figures [bench_figures [file join $root benches supply_einvn_4.sp] otr_einvn_4 typ_1p20V_25C]
set zcap_figures [bench_figures [file join $root benches zcap_einvn_4.sp] otr_einvn_4 typ_1p20V_25C]
set slew_figures [bench_figures [file join $root benches slew_einvn_4.sp] otr_einvn_4 typ_1p20V_25C]

test second-1 {VDD and VSS ratios at both loads within 1 %} -body {
    set off {}
    foreach rail {vdd vss} {
        foreach load {40 156} value [dict get $supply_figures ${rail}_ratio] {
            if {![within [dict get $swept ${rail}_$load] $value 0.01]} { lappend off "$rail $load: [dict get $swept ${rail}_$load] against $value" }
        }
    }
    set off
} -result {}

test second-2 {slew ratios at 39 fF per unit of drive within 1 %} -body {
    set off {}
    foreach edge {rise fall} {
        set value [supply::one $slew_figures ${edge}_ratio]
        if {![within [dict get $swept ${edge}_156] $value 0.01]} { lappend off "$edge: [dict get $swept ${edge}_156] against $value" }
    }
    set off
} -result {}

test second-3 {Z capacitance ratio within 3 %} -body {
    within [dict get $swept zcap] [supply::one $zcap_figures ratio] 0.03
} -result 1

cleanupTests
