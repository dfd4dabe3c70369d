package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char supply_doc.tcl]
source [file join $root char views.tcl]
set cases [file join $root tests cases supply]
set extracted [file join $root build extracted]
set work [file join $root build tests supply]
file delete -force $work
file mkdir $work

proc write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

proc bench_run {deck corner name} {
    set kit [supply::get $name kit]
    set folder [file join $::work $name.[file rootname [file tail $deck]].$corner]
    set f [open $deck r]
    set text [read $f]
    close $f
    supply::compose $text $corner [list [file join $::extracted $name.spice] [file join $::extracted $kit.spice]] $folder
    return [lindex [supply::run $folder] 0]
}

# HAND CHECKS
# The load step of 116 fF between the two loads of otr_einvn_4 must take
# 116 fF x 1.2 V more charge from VDD on a rising Z.

set typical [bench_run [file join $root benches supply_einvn_4.sp] typ_1p20V_25C otr_einvn_4]

test charge-step-1 {VDD charge difference between the loads on a rising edge is C V} -body {
    set high [supply::one $typical ours39_a_fall_vdd_q]
    set low [supply::one $typical ours10_a_fall_vdd_q]
    set step [expr {(39 - 10) * 4 * 1.2}]
    list [within [expr {$high - $low}] $step 0.02] [expr {$high > $low}]
} -result {1 1}

test charge-step-2 {the same step on the kit reference} -body {
    set high [supply::one $typical kit39_a_fall_vdd_q]
    set low [supply::one $typical kit10_a_fall_vdd_q]
    within [expr {$high - $low}] [expr {116 * 1.2}] 0.02
} -result 1

# An ideal 0.161 ns ramp of 1.2 V into 100 fF draws C dV/dt = 745.3 uA.
# The VDD source ramps up into its capacitor in the first window and down in
# the second; a capacitor from a ramping node into the VSS source carries
# the same current into that source.
proc ramp_figures {} {
    set lines [list "* ideal ramps into capacitors" \
        "vdd_t vdd_t 0 pwl(0 0 0.5n 0 0.661n 1.2 3.5n 1.2 3.661n 0)" \
        "cdd vdd_t 0 100f" \
        "vr r 0 pwl(0 0 0.5n 0 0.661n 1.2 3.5n 1.2 3.661n 0)" \
        "css r vss_t 100f" \
        "vss_t vss_t 0 0" \
        ".control" "tran 1p 6.25n 0 4.9p"]
    lappend lines {*}[supply::measures up vdd_t vss_t 0 3] {*}[supply::measures down vdd_t vss_t 3 6]
    lappend lines {*}[supply::echo {up_vdd_pk up_vdd_rev up_vdd_q up_vss_pk up_vss_rev up_vss_q \
        down_vdd_pk down_vdd_rev down_vss_pk down_vss_rev}] "quit" ".endc" ".end"
    set folder [file join $::work ramp]
    supply::compose [join $lines \n] typ_1p20V_25C {} $folder
    return [lindex [supply::run $folder] 0]
}
set ramps [ramp_figures]
set cdvdt [expr {100e-15 * 1.2 / 0.161e-9 * 1e6}]

test ramp-1 {rising VDD ramp: forward peak is C dV/dt} -body {
    within [supply::one $ramps up_vdd_pk] $cdvdt 0.02
} -result 1

test ramp-2 {rising VDD ramp: no reverse current} -body {
    expr {[supply::one $ramps up_vdd_rev] < 0.01 * $cdvdt}
} -result 1

test ramp-3 {falling VDD ramp: the current is reverse, never a peak} -body {
    list [within [supply::one $ramps down_vdd_rev] $cdvdt 0.02] [expr {[supply::one $ramps down_vdd_pk] < 0.01 * $cdvdt}]
} -result {1 1}

test ramp-4 {current into VSS is a forward peak} -body {
    list [within [supply::one $ramps up_vss_pk] $cdvdt 0.02] [expr {[supply::one $ramps up_vss_rev] < 0.01 * $cdvdt}]
} -result {1 1}

test ramp-5 {current out of VSS is reverse} -body {
    list [within [supply::one $ramps down_vss_rev] $cdvdt 0.02] [expr {[supply::one $ramps down_vss_pk] < 0.01 * $cdvdt}]
} -result {1 1}

test ramp-6 {charge of the step is C V, forward on both rails} -body {
    list [within [supply::one $ramps up_vdd_q] 120.0 0.02] [within [supply::one $ramps up_vss_q] 120.0 0.02]
} -result {1 1}

# Z CAPACITANCE AGAINST THE LIBERTY
foreach name {otr_einvn_4 otr_ebufn_8} {
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        test zcap-$name-$corner "$name Z capacitance of the bench against the Liberty, $corner" -body {
            set figures [bench_run [file join $root benches zcap_[supply::short $name].sp] $corner $name]
            set liberty [expr {1000 * [views::pin_number [views::library [file join $root lib otr_$corner.lib]] $name Z capacitance]}]
            set bench [supply::one $figures ours_ff]
            if {![within $bench $liberty 0.02]} { error "bench $bench fF, Liberty $liberty fF" }
            return ok
        } -result ok
    }
}

# LARGEST AND CAUSE
proc edge_table {a b} {
    return [dict create 10 [dict create ours [dict create e1 [dict create vdd_pk $a] e2 [dict create vdd_pk $b]]]]
}

test largest-1 {the larger second value wins} -body {
    supply::largest [edge_table 5.0 7.0] 10 ours vdd_pk
} -result {e2 7.0}

test largest-2 {the larger first value wins} -body {
    supply::largest [edge_table 7.0 5.0] 10 ours vdd_pk
} -result {e1 7.0}

test cause-1 {the group of larger excess is named, second} -body {
    supply_doc::cause [dict create groups {{output stack} 500 {enable inverter} 140} wiring 1] \
        [dict create groups {{output stack} 480 {enable inverter} 110} wiring 1]
} -result {{enable inverter} 30}

test cause-2 {the group of larger excess is named, first} -body {
    supply_doc::cause [dict create groups {{output stack} 520 {enable inverter} 120} wiring 1] \
        [dict create groups {{output stack} 480 {enable inverter} 110} wiring 1]
} -result {{output stack} 40}

test cause-3 {a group the kit lacks counts in full} -body {
    supply_doc::cause [dict create groups {{output stack} 480 predriver 30} wiring 0] \
        [dict create groups {{output stack} 480} wiring 0]
} -result {predriver 30.0}

# READERS
test figures-1 {a figure that is no number fails} -body {
    supply::figures "ours10_a_rise_vdd_pk = nan\n"
} -returnCodes error -result {figure ours10_a_rise_vdd_pk: 'nan' is no number}

test figures-2 {a figure printed twice keeps both values} -body {
    supply::figures "vdd_ratio = 1.1\nother line\nvdd_ratio = 1.2\n"
} -result {vdd_ratio {1.1 1.2}}

test one-1 {a figure printed twice is refused where one is expected} -body {
    supply::one [dict create x {1 2}] x
} -returnCodes error -result {figure x printed 2 times}

test values-1 {a missing values.csv fails} -body {
    supply::read_values [file join $work none.csv]
} -returnCodes error -match glob -result {*none.csv: cannot read*}

test values-2 {a garbled value fails with its line} -body {
    write_text [file join $work garbled.csv] "row,where,value,unit,netlist\nsupply_einvn_4_vdd,typ_1p20V_25C,1.13,,layout\nsupply_einvn_4_vdd,typ_1p20V_25C,1.1x,,layout\n"
    supply::read_values [file join $work garbled.csv]
} -returnCodes error -match glob -result {*line 3 is garbled*}

test values-3 {a file of another header fails} -body {
    write_text [file join $work header.csv] "row,value\nsupply_einvn_4_vdd,1.13\n"
    supply::read_values [file join $work header.csv]
} -returnCodes error -match glob -result {*unexpected header*}

test columns-1 {a wrdata row of the wrong width fails} -body {
    write_text [file join $work short.txt] "time i(vdd)\n0 1\n1e-9\n"
    supply::read_columns [file join $work short.txt]
} -returnCodes error -match glob -result {*row 3 has 1 columns*}

test columns-2 {a wrdata file without names fails} -body {
    write_text [file join $work bare.txt] "0 1\n"
    supply::read_columns [file join $work bare.txt]
} -returnCodes error -match glob -result {*no header of vector names*}

# GATHER
# A small run of otr_einvn_4 made up here: every edge figure, values.csv and
# split files that agree, then one input at a time broken.

proc fake_run {folder {ratio_scale 1.0} {split_scale 1.0} {drop ""}} {
    set name otr_einvn_4
    set rows "row,where,value,unit,netlist\n"
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set lines {}
        set largest [dict create]
        foreach load {10 39} {
            foreach who {ours kit} {
                set k 0
                foreach {edge description} [supply::edges $name] {
                    incr k
                    foreach quantity [supply::quantities] {
                        set value [expr {($who eq "ours" ? 110.0 : 100.0) * $k + $load}]
                        set figure $who${load}_${edge}_$quantity
                        if {$figure ne $drop} { lappend lines "$figure = $value" }
                        if {$quantity in {vdd_pk vss_pk}} { dict set largest $who$load$quantity $value }
                    }
                }
            }
        }
        write_text [file join $folder build signoff otr spec supply_einvn_4 $corner run.log] [join $lines \n]\n
        foreach rail {vdd vss} {
            foreach load {10 39} {
                set ratio [expr {$ratio_scale * [dict get $largest ours$load${rail}_pk] / [dict get $largest kit$load${rail}_pk]}]
                append rows "supply_einvn_4_$rail,$corner,[format %.6g $ratio],,layout\n"
            }
        }
        append rows "zcap_einvn_4,$corner,1.25,,layout\n"
        write_text [file join $folder build signoff otr spec zcap_einvn_4 $corner run.log] "ours_ff = 15.0\nkit_ff = 12.0\n"
        set split [list [list cell $name corner $corner cpu 1.0]]
        foreach who {ours kit} {
            foreach load {10 39} {
                foreach rail {vdd vss} {
                    set total [expr {$split_scale * [dict get $largest $who$load${rail}_pk]}]
                    lappend split [dict create who $who load $load rail $rail edge te_b_fall_z1 time 21.661 \
                        total $total groups [list {output stack} [expr {$total - 10}] {enable inverter} 10.0] wiring 0.0]
                }
            }
        }
        write_text [file join $folder build supply $name.$corner.split] [join $split \n]\n
    }
    write_text [file join $folder build signoff otr spec values.csv] $rows
}

proc fake_gather {folder} {
    set values [supply::read_values [file join $folder build signoff otr spec values.csv]]
    set splits [dict create]
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        dict set splits $corner [supply_doc::read_split [file join $folder build supply otr_einvn_4.$corner.split] otr_einvn_4]
    }
    return [supply_doc::gather $folder $values otr_einvn_4 $splits]
}

test gather-1 {a consistent run is read} -body {
    fake_run [file join $work good]
    set data [fake_gather [file join $work good]]
    lindex [dict get $data typ_1p20V_25C peaks 39 vdd] 0
} -result te_b_fall_z1

test gather-2 {a ratio 0.05 % off the edge figures passes} -body {
    fake_run [file join $work inside] 1.0005
    llength [dict keys [fake_gather [file join $work inside]]]
} -result 2

test gather-3 {a ratio 0.15 % off the edge figures fails} -body {
    fake_run [file join $work past] 1.0015
    fake_gather [file join $work past]
} -returnCodes error -match glob -result {*ratio * in values.csv, but the edges give*}

test gather-4 {a split 0.4 % off the bench passes} -body {
    fake_run [file join $work split_inside] 1.0 1.004
    llength [dict keys [fake_gather [file join $work split_inside]]]
} -result 2

test gather-5 {a split 0.6 % off the bench fails} -body {
    fake_run [file join $work split_past] 1.0 1.006
    fake_gather [file join $work split_past]
} -returnCodes error -match glob -result {*the split's * peak on * is *, the bench's *}

test gather-6 {an edge figure missing from the log fails and is named} -body {
    fake_run [file join $work missing] 1.0 1.0 kit39_a_fall_vss_q
    fake_gather [file join $work missing]
} -returnCodes error -match glob -result {*no figure kit39_a_fall_vss_q*}

test gather-7 {a missing row fails} -body {
    fake_run [file join $work norow]
    set path [file join $work norow build signoff otr spec values.csv]
    set f [open $path r]
    set text [read $f]
    close $f
    write_text $path [regsub -all -line {^zcap_einvn_4,slow.*\n} $text {}]
    fake_gather [file join $work norow]
} -returnCodes error -match glob -result {*no zcap_einvn_4 at slow_1p08V_125C*}

test gather-8 {a missing log fails} -body {
    fake_run [file join $work nolog]
    file delete [file join $work nolog build signoff otr spec supply_einvn_4 typ_1p20V_25C run.log]
    fake_gather [file join $work nolog]
} -returnCodes error -match glob -result {*run.log: cannot read*}

test gather-9 {a missing split fails} -body {
    supply_doc::read_split [file join $work none.split] otr_einvn_4
} -returnCodes error -match glob -result {*cannot read; make supply-split writes it}

# GROUPS
test groups-1 {otr_einvn_4's schematic groups} -body {
    lassign [supply::read_subckt [file join $root cells otr_einvn_4 otr_einvn_4.spice] otr_einvn_4] ports devices
    supply::groups otr_einvn_4 $ports $devices
} -result {{enable inverter} {enable inverter} {output stack} {output stack} {output stack} {output stack}}

test groups-2 {otr_mux2_2's schematic groups} -body {
    lassign [supply::read_subckt [file join $root cells otr_mux2_2 otr_mux2_2.spice] otr_mux2_2] ports devices
    lsort -unique [supply::groups otr_mux2_2 $ports $devices]
} -result {{first stage} {output stage} {select inverter}}

test groups-3 {a set gated by nothing known fails} -body {
    lassign [supply::read_subckt [file join $cases odd_gate.spice] otr_einvn_4] ports devices
    supply::groups otr_einvn_4 $ports $devices
} -returnCodes error -result {otr_einvn_4: no group for devices gated by {B}}

test groups-4 {a device of another model fails} -body {
    supply::read_subckt [file join $cases odd_model.spice] otr_einvn_4
} -returnCodes error -match glob -result {*device 'X1' of unknown model 'sg13_hv_nmos'}

test groups-5 {a line that is neither device nor capacitor fails} -body {
    supply::read_subckt [file join $cases odd_line.spice] otr_einvn_4
} -returnCodes error -match glob -result {*unparsed line 'R1 Z A 10'}

test groups-6 {a subcircuit not in the file fails} -body {
    supply::read_subckt [file join $cases odd_line.spice] otr_mux2_2
} -returnCodes error -match glob -result {*no subcircuit otr_mux2_2}

# The groups' currents at a peak, read from their own sources, must add up
# to the current of the cell's supply source, measured apart from them. What
# is left is the rail's wiring capacitance, a few fF, under 3 % of a peak.
lassign [supply::split_run otr_einvn_4 typ_1p20V_25C $extracted [file join $work split]] split_peaks

test split-1 {otr_einvn_4 at typ: the groups add up to each peak} -body {
    set off {}
    foreach peak $split_peaks {
        set total [dict get $peak total]
        set sum 0.0
        foreach {group current} [dict get $peak groups] { set sum [expr {$sum + $current}] }
        if {abs($total - $sum) > 0.03 * $total} { lappend off "[dict get $peak who][dict get $peak load] [dict get $peak rail]: $sum of $total" }
    }
    return $off
} -result {}

test split-2 {the split run prints the bench's own cell peaks} -body {
    set off {}
    foreach peak $split_peaks {
        set name [dict get $peak who][dict get $peak load]_[dict get $peak rail]_pk
        set bench [supply::one $typical $name]
        if {![within [dict get $peak total] $bench 0.001]} { lappend off "$name: [dict get $peak total] against $bench" }
    }
    return $off
} -result {}

# DECKS
test deck-1 {a reference of two kit cells shares its supply sources and load} -body {
    supply::cell otr_test_4 -kit sg13g2_einvn_2 -parallel 2 -drive 4 \
        -ports {Z A TE_B VDD VSS} -start {A 0 TE_B 0} -enable TE_B -steps {a_rise {A 1} "A rises"}
    set deck [supply::deck otr_test_4]
    dict unset supply::cells otr_test_4
    regexp -all -inline -line {^xkit10\S* .*$} $deck
} -result {{xkit10_1 z_kit10 a te_b vdd_kit10 vss_kit10 sg13g2_einvn_2} {xkit10_2 z_kit10 a te_b vdd_kit10 vss_kit10 sg13g2_einvn_2}}

test deck-2 {a step list that is not triples fails} -body {
    supply::cell otr_test_4 -kit sg13g2_einvn_4 -ports {Z A TE_B VDD VSS} -steps {a_rise {A 1}}
} -returnCodes error -result {supply::cell otr_test_4: -steps is not a list of triples}

# NUMBERS AND TABLES
test number-1 {three figures at every size} -body {
    lmap value {1234.4 123.45 12.345 1.2345 0.12345 -45.67} { supply_doc::number $value }
} -result {1234 123 12.3 1.23 0.123 -45.7}

test table-1 {a row that does not fit its header fails} -body {
    rst::table {A B} {{1 2 3}}
} -returnCodes error -result {a row of 3 fields under 2 headings}

cleanupTests
