package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char views.tcl]
set cases [file join $root tests cases views]
set slow [file join $root lib otr_slow_1p08V_125C.lib]
set kitlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

proc fixture {name} { file join $::cases $name }

# A library of one cell whose pin Z states these lines
proc one_pin {name lines} {
    makeFile [join [list "library (one) \{" "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" \
        "  leakage_power_unit : \"1pW\";" "  capacitive_load_unit (1, pf);" "  cell (k) \{" "    pin (Z) \{" \
        {*}[lmap line $lines { string cat "      " $line }] "    \}" "  \}" "\}"] \n] $name
}

# LIBERTY
test syntax-1 {a table whose values are not closed} -body {
    views::library [fixture unclosed_values.lib]
} -returnCodes error -match glob -result {*unclosed_values.lib:50: ';' in an argument list}
test syntax-2 {a Liberty file that is not there} -body {
    views::library [fixture nothing.lib]
} -returnCodes error -match glob -result {*nothing.lib: cannot read}
test syntax-3 {a simple attribute twice in one group} -body {
    views::library [one_pin twice.lib {"capacitance : 0.01;" "capacitance : 0.02;"}]
} -returnCodes error -match glob -result {*twice.lib:9: capacitance twice in one group}
test pin-1 {a number that a pin states} -body {
    views::pin_number [views::library [one_pin plain.lib {"capacitance : 0.01;"}]] k Z capacitance
} -result 0.01
test pin-2 {a pin that states no such number} -body {
    views::pin_number [views::library [one_pin bare.lib {"direction : output;"}]] k Z capacitance
} -returnCodes error -match glob -result {*bare.lib:7: cell k pin Z states no capacitance}
test pin-3 {a pin the cell lacks} -body {
    views::pin_number [views::library [one_pin plain.lib {"capacitance : 0.01;"}]] k A capacitance
} -returnCodes error -match glob -result {*plain.lib:6: cell k has no pin A}
test reread-1 {a file that changes is read again} -body {
    set first [views::pin_number [views::library [one_pin changed.lib {"capacitance : 0.01;"}]] k Z capacitance]
    set second [views::pin_number [views::library [one_pin changed.lib {"capacitance : 0.02;"}]] k Z capacitance]
    list $first $second
} -result {0.01 0.02}

# INDEX EDGES
# A point within the tolerance of an index end or entry reads as that entry.
test place-1 {the last point of an index} -body {
    lmap v [views::place {0.1 0.2 0.4} 0.4 loads] { format %.6g $v }
} -result {1 1}
test place-2 {just past the last point} -body {
    views::place {0.1 0.2 0.4} 0.4001 loads
} -returnCodes error -result {0.4001 lies outside the loads 0.1 .. 0.4}
test place-3 {just short of the first point} -body {
    views::place {0.1 0.2 0.4} 0.0999 slews
} -returnCodes error -result {0.0999 lies outside the slews 0.1 .. 0.4}
test place-4 {a point between} -body {
    lmap v [views::place {0.1 0.2 0.4} 0.3 loads] { format %.6g $v }
} -result {1 0.5}
test place-5 {a rounding error past the end or beside an entry} -body {
    list [views::place {0.1 0.3} [expr {0.3 + 1e-12}] loads] [views::place {0.1 0.3 0.5} [expr {3 * 0.1}] loads]
} -result {{0 1.0} {1 0.0}}

# LOOKUP
test lookup-1 {the last load of a table is inside it} -body {
    set table [views::arc_table [views::library $slow] otr_ebufn_8 Z A combinational cell_rise]
    expr {[views::lookup $table 2.5074 2.4] == [lindex [dict get $table values] end end]}
} -result 1
test lookup-2 {a load just past the table} -body {
    views::lookup $table 0.174 2.4001
} -returnCodes error -match glob -result {*otr_slow_1p08V_125C.lib:*: cell otr_ebufn_8 pin Z timing from A (combinational) cell_rise: 2.4001 lies outside the loads 0.001 .. 2.4}
test lookup-3 {a slew just short of the table} -body {
    views::lookup $table 0.0185 0.1
} -returnCodes error -match glob -result {*: 0.0185 lies outside the slews 0.0186 .. 2.5074}
test lookup-4 {the interpolation of a plane is exact} -body {
    views::lookup [dict create where plane slews {0 1 2} loads {0 10 20} values {{0 10 20} {1 11 21} {2 12 22}}] 1.5 15
} -result 16.5
test lookup-5 {a grid point is on the grid, a point between is not} -body {
    list [views::off_grid $table 0.174 0.312] [views::off_grid $table 0.174 0.3]
} -result {0 1}

# LEF
test lef-layer-1 {the top layer of a pin, lower layer first} -body {
    dict get [views::macro [fixture layers.lef] up] pins A layer
} -result Metal2
test lef-layer-2 {the top layer of a pin, upper layer first} -body {
    dict get [views::macro [fixture layers.lef] down] pins A layer
} -result Metal2
test lef-layer-3 {a layer outside the stack} -body {
    views::macro [fixture layers.lef] unknown
} -returnCodes error -match glob -result {*layers.lef: unknown pin A on unknown layer Metal9}
test lef-site {a macro without a site} -body {
    views::macro [fixture layers.lef] no_site
} -returnCodes error -match glob -result {*layers.lef: MACRO no_site names no SITE}
test lef-macro {a cell missing from the LEF} -body {
    views::macro [fixture layers.lef] otr_mux2_2
} -returnCodes error -match glob -result {*layers.lef: no MACRO otr_mux2_2}
test lef-size-1 {one macro of the kit's LEF} -body {
    list [views::lef_size $kitlef sg13g2_ebufn_8] [views::lef_size $kitlef sg13g2_einvn_4]
} -result {{12 3.78} {6.24 3.78}}
test lef-size-2 {a macro that the LEF lacks} -body {
    views::lef_size $kitlef sg13g2_einvn_3
} -returnCodes error -match glob -result {*sg13g2_stdcell.lef: no MACRO sg13g2_einvn_3}
test lef-size-3 {a macro without SIZE} -body {
    views::lef_size [fixture no_size.lef] x
} -returnCodes error -match glob -result {*no_size.lef: MACRO x has no SIZE}
test lef-size-4 {a LEF file that is not there} -body {
    views::lef_size [fixture nothing.lef] x
} -returnCodes error -match glob -result {*nothing.lef: cannot read}

cleanupTests
