package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char datasheet.tcl]
source [file join $root tests liberty.tcl]
set cases [file join $root tests cases datasheet]
set work [file join $root build tests datasheet]
file delete -force $work
file mkdir $work

set typical [file join $root lib otr_typ_1p20V_25C.lib]
set slow [file join $root lib otr_slow_1p08V_125C.lib]

# Sources of one cell's page: the committed views and the fixture report.
proc sources {cell args} {
    set sources [datasheet::sources $::root]
    dict set sources lef [file join $::root lef $cell.lef]
    dict set sources report [file join $::cases report.json]
    foreach {key value} $args { dict set sources $key $value }
    return $sources
}

proc fixture {name} { file join $::cases $name }

proc both {path} { dict create typ_1p20V_25C $path slow_1p08V_125C $path }

# Fields of the first table row of a page whose leading fields are these.
proc row {page leading} {
    foreach line [split $page \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 [llength $leading]-1] eq $leading} { return [lrange $words [llength $leading] end] }
    }
    error "no row [join $leading { }]"
}

# PAGES
test page-1 {every cell's page names its script on the first line} -body {
    lmap cell $otrchar::cells {
        lindex [split [datasheet::page $cell [sources $cell]] \n] 0
    }
} -match glob -result [lrepeat 3 {.. Written by char/datasheet.tcl *}]
test page-2 {the tri-state truth table holds Z while TE_B is high} -body {
    set page [datasheet::page otr_einvn_4 [sources otr_einvn_4]]
    list [row $page {0 0}] [row $page {0 1}] [row $page {1 0}] [row $page {1 1}]
} -result {1 Z 0 Z}
test page-3 {only the double-height cell has the strap rule} -body {
    lmap cell $otrchar::cells {
        string match "*may sit under a*VDD strap*" [datasheet::page $cell [sources $cell]]
    }
} -result {0 0 1}

# MISSING AND GARBLED INPUT
test missing-cell {a cell missing from a Liberty file} -body {
    datasheet::page otr_mux2_2 [sources otr_mux2_2 corners [both [fixture einvn_only.lib]]]
} -returnCodes error -match glob -result {*einvn_only.lib: no cell otr_mux2_2}
test garbled-row {a table row short of a value} -body {
    datasheet::page otr_einvn_4 [sources otr_einvn_4 corners [both [fixture short_row.lib]]]
} -returnCodes error -match glob -result {*short_row.lib:41: cell otr_einvn_4 pin Z timing from A (combinational) cell_rise: row 3 holds 6 values, the index 7 loads}
test garbled-value {a table entry that is no number} -body {
    datasheet::page otr_einvn_4 [sources otr_einvn_4 corners [both [fixture garbled_value.lib]]]
} -returnCodes error -match glob -result {*garbled_value.lib:41: cell otr_einvn_4 pin Z timing from A (combinational) cell_rise row 3: '0.42x3954' is no number}
test garbled-syntax {a table whose values are not closed} -body {
    datasheet::library [fixture unclosed_values.lib]
} -returnCodes error -match glob -result {*unclosed_values.lib:50: ';' in an argument list}
test missing-liberty {a Liberty file that is not there} -body {
    datasheet::library [file join $work nothing.lib]
} -returnCodes error -match glob -result {*nothing.lib: cannot read}
test missing-figure {a report without a slew row's figure} -body {
    datasheet::page otr_ebufn_8 [sources otr_ebufn_8 report [fixture no_figure.json]]
} -returnCodes error -match glob -result {*no_figure.json: no figure spec.slew_ebufn_8_rise}
test blank-figure {a blank figure is no number} -body {
    datasheet::page otr_ebufn_8 [sources otr_ebufn_8 report [fixture blank_figure.json]]
} -returnCodes error -match glob -result {*blank_figure.json: figure spec.slew_ebufn_8_rise '' is no number}
test garbled-report {a report cut short} -body {
    datasheet::read_figures [fixture garbled.json]
} -returnCodes error -match glob -result {*garbled.json: not JSON *}
test missing-report {no report of a signoff run} -body {
    datasheet::page otr_ebufn_8 [sources otr_ebufn_8 report [file join $work report.json]]
} -returnCodes error -match glob -result {*report.json: cannot read}
test blank-field {a table never takes a blank field} -body {
    datasheet::rst_table {Pin Capacitance} {{A 1.00} {B " "}}
} -returnCodes error -result {a blank field under 'Capacitance'}

# LEF
test lef-layer-1 {the top layer of a pin, lower layer first} -body {
    dict get [datasheet::macro [fixture layers.lef] up] pins A layer
} -result Metal2
test lef-layer-2 {the top layer of a pin, upper layer first} -body {
    dict get [datasheet::macro [fixture layers.lef] down] pins A layer
} -result Metal2
test lef-layer-3 {a layer outside the stack} -body {
    datasheet::macro [fixture layers.lef] unknown
} -returnCodes error -match glob -result {*layers.lef: unknown pin A on unknown layer Metal9}
test lef-site {a macro without a site} -body {
    datasheet::macro [fixture layers.lef] no_site
} -returnCodes error -match glob -result {*layers.lef: MACRO no_site names no SITE}
test lef-macro {a cell missing from the LEF} -body {
    datasheet::macro [fixture layers.lef] otr_mux2_2
} -returnCodes error -match glob -result {*layers.lef: no MACRO otr_mux2_2}

# LIMITS
test area-1 {Liberty and LEF areas just inside the rounding} -body {
    datasheet::same_area 54.43209 54.4320
} -result 1
test area-2 {Liberty and LEF areas just past the rounding} -body {
    datasheet::same_area 54.43211 54.4320
} -result 0
test ratio-1 {a slew ratio at the kit's} -body {
    datasheet::ratio_text 1.0
} -result {at or below the kit}
test ratio-2 {a slew ratio just above the kit's} -body {
    datasheet::ratio_text 1.0005
} -result {above the kit}
test lookup-1 {the last load of a table is inside it} -body {
    set table [dict get [datasheet::cell_view [datasheet::library $slow] otr_ebufn_8] arcs {A combinational} tables cell_rise]
    expr {[datasheet::lookup $table 2.5074 2.4] == [lindex [dict get $table values] end end]}
} -result 1
test lookup-2 {a load just past the table} -body {
    datasheet::lookup $table 0.174 2.4001
} -returnCodes error -result {2.4001 lies outside the loads 0.001 .. 2.4}
test lookup-3 {a slew just short of the table} -body {
    datasheet::lookup $table 0.0185 0.1
} -returnCodes error -result {0.0185 lies outside the slews 0.0186 .. 2.5074}
test digits-1 {three significant digits across the decades} -body {
    lmap value {999.6 26.70 0.0802 -3.175} { datasheet::digits $value }
} -result {1000 26.7 0.0802 -3.17}

# SECOND READINGS
# OpenSTA adds Z's own capacitance to the port's load, so the table is read
# at the load plus that capacitance. A swapped edge would differ by more than
# a tenth, and the tolerance is a thousandth.
proc sta_delays {lib slew load} {
    set folder [file join $::work sta]
    file mkdir $folder
    set f [open [file join $folder top.v] w]
    puts $f [join [list "module top (a, te_b, z);" "  input a, te_b;" "  output z;" \
        "  otr_ebufn_8 u1 (.Z(z), .A(a), .TE_B(te_b));" "endmodule"] \n]
    close $f
    set f [open [file join $folder run.tcl] w]
    puts $f [join [list "read_liberty $lib" "read_verilog [file join $folder top.v]" "link_design top" \
        "set_input_transition $slew \[get_ports {a te_b}\]" "set_load $load \[get_ports z\]" \
        "report_dcalc -from \[get_pins u1/A\] -to \[get_pins u1/Z\] -digits 6"] \n]
    close $f
    if {[auto_execok sta] eq ""} { error "sta is not on the PATH" }
    if {[catch {exec sta -no_init -no_splash -exit [file join $folder run.tcl] 2>@1} text]} {
        error "sta failed: $text"
    }
    if {![regexp {A \^ -> Z \^.*?\nDelay = ([-0-9.e+]+)\n.*A v -> Z v.*?\nDelay = ([-0-9.e+]+)\n} $text - rise fall]} {
        error "sta: no rise and fall delays of A to Z in\n$text"
    }
    return [list $rise $fall]
}

test sta-1 {an off-grid delay of A to Z against OpenSTA on both edges} -body {
    set slew 0.25
    set load 0.3
    set zcap [pin_number $slow otr_ebufn_8 Z capacitance]
    set tables [dict get [datasheet::cell_view [datasheet::library $slow] otr_ebufn_8] arcs {A combinational} tables]
    set ours [lmap kind {cell_rise cell_fall} {
        datasheet::lookup [dict get $tables $kind] $slew [expr {$load + $zcap}]
    }]
    set theirs [sta_delays $slow $slew $load]
    puts [format "figure: datasheet A to Z at %.2f ns and %.3f pF: rise %.6f fall %.6f ns, OpenSTA %.6f %.6f ns" \
        $slew $load {*}$ours {*}$theirs]
    lassign $ours rise fall
    list [expr {abs($rise - $fall) > 0.1 * $fall}] \
        {*}[lmap a $ours b $theirs { expr {abs($a - $b) <= 1e-3 * $b} }]
} -result {1 1 1}

# A figure of the page within its rounding of three digits
proc close_to {text value} {
    expr {abs($text - $value) <= 0.005 * abs($value)}
}

test energy-1 {TE_B to Z falling energy of otr_einvn_4 at the middle point, typical corner} -body {
    set text [read_text $typical]
    set at [string first "cell (otr_einvn_4)" $text]
    regexp -start $at -indices {internal_power \(\) \{\s*related_pin : "TE_B";} $text found
    regexp -start [lindex $found 1] {fall_power \([^)]*\) \{\s*values \(([^;]*)\);} $text - body
    set rows [regexp -all -inline {"[^"]*"} $body]
    set direct [expr {[string trim [lindex [split [string trim [lindex $rows 3] \"] ,] 3]] * 1000}]
    set page [datasheet::page otr_einvn_4 [sources otr_einvn_4]]
    set shown [lindex [row $page {TE_B default fall}] 1]
    list $shown [close_to $shown $direct] [close_to $shown [expr {2 * $direct}]]
} -result {27.4 1 0}
test capacitance-1 {Z of otr_ebufn_8 with the driver off, slow corner} -body {
    set direct [expr {[pin_number $slow otr_ebufn_8 Z capacitance] * 1000}]
    set shown [lindex [row [datasheet::page otr_ebufn_8 [sources otr_ebufn_8]] {Z output}] 2]
    list $shown [close_to $shown $direct]
} -result {26.7 1}
test capacitance-2 {A of otr_ebufn_8 at both corners, in order} -body {
    set shown [lrange [row [datasheet::page otr_ebufn_8 [sources otr_ebufn_8]] {A input}] 1 2]
    list {*}$shown [close_to [lindex $shown 0] [expr {[pin_number $typical otr_ebufn_8 A capacitance] * 1000}]] \
        [close_to [lindex $shown 1] [expr {[pin_number $slow otr_ebufn_8 A capacitance] * 1000}]]
} -result {6.18 5.97 1 1}
test area-lef {the area of otr_ebufn_8 and of its kit cell against their LEFs} -body {
    set page [datasheet::page otr_ebufn_8 [sources otr_ebufn_8]]
    set ours [otrchar::lef_area [file join $root lef otr_ebufn_8.lef]]
    set text [read_text [dict get [sources otr_ebufn_8] kit_lef]]
    set at [string first "MACRO sg13g2_ebufn_8\n" $text]
    regexp -start $at {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text - width height
    set shown [row $page {Area (um2)}]
    list {*}$shown [expr {[lindex $shown 0] eq [format %.2f $ours]}] \
        [expr {[lindex $shown 1] eq [format %.2f [expr {$width * $height}]]}]
} -result {54.43 45.36 1 1}

cleanupTests
