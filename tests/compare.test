package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char compare.tcl]
source [file join $root tests liberty.tcl]
set cases [file join $root tests cases compare]
set arcs [file join $cases arcs.lib]
set typical [file join $root lib otr_typ_1p20V_25C.lib]
set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kitlef [file join $stdcell lef sg13g2_stdcell.lef]
set work [file join $root build tests compare]
file delete -force $work
file mkdir $work

# Second reader of a LEF size: the SIZE line after the macro's line
proc lef_size {path macro} {
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line - name]} { set inside [expr {$name eq $macro}] }
        if {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line - w h]} { return [list $w $h] }
    }
    error "$path: no SIZE of $macro"
}

# Second reader of a power table: the rows of one edge of the group without
# a when condition of a related pin, after the cell's output pin
proc power_rows {path cell pin related edge} {
    set text [read_text $path]
    set at [string first "cell ($cell)" $text]
    set at [string first "pin ($pin)" $text $at]
    set end [string first "\n  cell (" $text $at]
    if {$end < 0} { set end [string length $text] }
    foreach {- group} [regexp -all -inline {internal_power \(\) \{(.*?)\n      \}} [string range $text $at $end]] {
        if {[string first "related_pin : \"$related\"" $group] < 0 || [string first "when :" $group] >= 0} continue
        set pattern {_power \([^)]*\) \{\s*values \(([^;]*)\);}
        if {![regexp $edge$pattern $group - body]} continue
        return [lmap {- row} [regexp -all -inline {"([^"]*)"} $body] { lmap v [split $row ,] { string trim $v } }]
    }
    error "$path: no $edge power of $cell from $related"
}

# A figure with its value to six digits
proc shown {figure} {
    if {$figure eq ""} { return "" }
    list [format %.6g [lindex $figure 0]] [lindex $figure 1]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# MISSING AND GARBLED INPUT
test read-1 {a missing Liberty file} -body {
    compare::library [file join $cases nothing.lib]
} -returnCodes error -match glob -result {*nothing.lib: cannot read}
test read-2 {a cell missing from the Liberty} -body {
    compare::leakage [compare::library $arcs] otr_einvn_4
} -returnCodes error -match glob -result {*arcs.lib: no cell otr_einvn_4}
test read-3 {a cell missing from the kit references' file stops the table} -body {
    compare::rows otr_mux2_2 sg13g2_mux2_2 [list $typical $arcs $typical] 0.0966 0.078
} -returnCodes error -match glob -result {*arcs.lib: no cell sg13g2_mux2_2}
test read-4 {an arc missing from our own file} -body {
    compare::rows otr_mux2_2 otr_mux2_2 [list [file join $cases no_arcs.lib] $typical $typical] 0.0966 0.078
} -returnCodes error -match glob -result {*no_arcs.lib: otr_mux2_2 has no figure for 'Delay A0 to X (ps)' rise}
test read-5 {a pin missing from a cell} -body {
    compare::timing [compare::library $arcs] grid Y A combinational cell_rise 0.1 0.01
} -returnCodes error -match glob -result {*arcs.lib:26: cell grid has no pin Y}
test read-6 {a value that is no number} -body {
    compare::timing [compare::library [file join $cases garbled_value.lib]] grid Z A combinational cell_rise 0.1 0.01
} -returnCodes error -match glob -result {*garbled_value.lib:17: cell grid pin Z timing from A cell_rise row 2: '5x' is no number}
test read-7 {a row short of its index} -body {
    compare::timing [compare::library [file join $cases garbled_row.lib]] grid Z A combinational cell_rise 0.1 0.01
} -returnCodes error -match glob -result {*garbled_row.lib:17: cell grid pin Z timing from A cell_rise: row 2 holds 1 values, the index 2 loads}
test read-8 {values without their closing parenthesis} -body {
    compare::library [file join $cases no_paren.lib]
} -returnCodes error -match glob -result {*no_paren.lib:17: ';' in an argument list}
test read-9 {a library in other units} -body {
    compare::library [file join $cases picoseconds.lib]
} -returnCodes error -match glob -result {*picoseconds.lib: time_unit is '1ps', not 1ns}
test read-10 {a three-state output without capacitance} -body {
    compare::output_cap [compare::library $arcs] tristate Z
} -returnCodes error -match glob -result {*arcs.lib:141: cell tristate pin Z states no capacitance}
test read-11 {a two-state output without capacitance has none} -body {
    compare::output_cap [compare::library $arcs] twostate X
} -result {}
test read-12 {a cell without leakage} -body {
    compare::leakage [compare::library $arcs] twostate
} -returnCodes error -match glob -result {*arcs.lib:147: cell twostate states no cell_leakage_power}

# INDEX LIMITS
test index-5 {a point past the table} -body {
    compare::timing [compare::library $arcs] grid Z A combinational cell_rise 0.1 0.0301
} -returnCodes error -match glob -result {*arcs.lib:33: cell grid pin Z timing from A cell_rise: 0.0301 lies outside the loads 0.01 .. 0.03}

# INTERPOLATION
test lookup-1 {a grid point} -body {
    shown [compare::timing [compare::library $arcs] grid Z A combinational cell_rise 0.3 0.01]
} -result {3 0}
test lookup-2 {the middle of a table} -body {
    shown [compare::timing [compare::library $arcs] grid Z A combinational cell_rise 0.2 0.02]
} -result {2.75 1}
test lookup-3 {load along a row, slew on the grid} -body {
    shown [compare::timing [compare::library $arcs] grid Z A combinational cell_rise 0.1 0.015]
} -result {1.25 1}
test lookup-4 {a template with the load as its first variable} -body {
    set library [compare::library $arcs]
    list [shown [compare::timing $library grid Z A combinational cell_fall 0.1 0.015]] \
        [shown [compare::timing $library grid Z A combinational cell_fall 0.3 0.01]]
} -result {{1.25 1} {3 0}}
test lookup-5 {a table's own index before its template's} -body {
    shown [compare::timing [compare::library $arcs] grid Z A combinational rise_transition 0.3 0.01]
} -result {2 1}

# GREATEST OF SEVERAL
test greatest-1 {the slower arc first} -body {
    set library [compare::library $arcs]
    shown [compare::timing $library slow_first Z A combinational cell_rise 0.1 0.01]
} -result {2 0}
test greatest-2 {the slower arc last} -body {
    shown [compare::timing $library slow_last Z A combinational cell_rise 0.1 0.01]
} -result {2 0}
test greatest-3 {an arc of another kind is left out} -body {
    list [shown [compare::timing $library slow_first Z A enable cell_rise 0.1 0.01]] \
        [shown [compare::timing $library slow_last Z A enable cell_rise 0.1 0.01]] \
        [shown [compare::timing $library slow_first Z A disable cell_rise 0.1 0.01]]
} -result {{9 0} {9 0} {}}
test greatest-4 {the heavier plain power group, in both orders, before a conditional one} -body {
    list [shown [compare::energy $library slow_first Z A rise 0.1 0.01]] \
        [shown [compare::energy $library slow_last Z A rise 0.1 0.01]]
} -result {{4 0} {4 0}}
test greatest-5 {the heavier conditional group where all have a condition} -body {
    list [shown [compare::energy $library slow_first Z B rise 0.1 0.01]] \
        [shown [compare::energy $library slow_last Z B rise 0.1 0.01]]
} -result {{6 0} {6 0}}
test greatest-6 {an off-grid mark follows the greater figure} -body {
    list [compare::greater {1.0 0} {2.0 1}] [compare::greater {2.0 1} {1.0 0}] [compare::greater "" {1.0 0}]
} -result {{2.0 1} {2.0 1} {1.0 0}}

# RATIOS
test ratio-1 {ours over the kit cell's} -body {
    compare::ratio {1.5 0} {1.2 1}
} -result 1.250
test ratio-2 {a kit cell figure of zero or less} -body {
    list [compare::ratio {1.5 0} {0 0}] [compare::ratio {1.5 0} {-0.1 0}]
} -result {n/a n/a}
test ratio-3 {an own figure of zero or less} -body {
    compare::ratio {-1.5 0} {1.2 0}
} -result n/a
test ratio-4 {a figure that neither file holds} -body {
    compare::ratio "" ""
} -result n/a

# THE POINT
test point-1 {the comparison's load is a point of every table our characteriser writes} -body {
    lmap name $otrchar::cells {
        expr {[format %.6g [expr {0.039 * [otrchar::get $name drive]}]] in [otrchar::cell_loads $name]}
    }
} -result {1 1 1 1 1 1}
test point-2 {and its slew one of the slews} -body {
    expr {0.0966 in $otrchar::slews}
} -result 1

# SECOND READINGS
# A delay and slew off both grids against OpenSTA's report_dcalc. The edges
# of A0 to X differ by 2 % in delay and 10 % in slew, so the bound of 1e-5 ns
# tells them apart.
proc sta_arcs {lib slew load} {
    set folder [file join $::work sta]
    file mkdir $folder
    set f [open [file join $folder top.v] w]
    puts $f "module top (a0, a1, s, y);\n  input a0, a1, s;\n  output y;\n  otr_mux2_2 u1 (.X(y), .A0(a0), .A1(a1), .S(s));\nendmodule"
    close $f
    set f [open [file join $folder run.tcl] w]
    puts $f [join [list "read_liberty $lib" "read_verilog [file join $folder top.v]" "link_design top" \
        "set_input_transition $slew \[get_ports {a0 a1 s}\]" "set_load $load \[get_ports y\]" \
        "report_dcalc -from \[get_pins u1/A0\] -to \[get_pins u1/X\] -digits 6"] \n]
    close $f
    if {[auto_execok sta] eq ""} { error "sta is not on the PATH" }
    if {[catch {exec sta -no_init -no_splash -exit [file join $folder run.tcl] 2>@1} text]} {
        error "sta failed: $text"
    }
    return $text
}

# {rise_delay rise_slew fall_delay fall_slew} from report_dcalc
proc sta_figures {text} {
    if {![regexp {A0 \^ -> X \^(.*)A0 v -> X v(.*)$} $text - rise fall]} {
        error "sta: no rising and falling arcs of A0 to X"
    }
    set result {}
    foreach part [list $rise $fall] {
        if {![regexp -line {^Delay = ([-0-9.e+]+)$} $part - delay] || ![regexp -line {^Slew = ([-0-9.e+]+)$} $part - slew]} {
            error "sta: an arc without its delay and slew"
        }
        lappend result $delay $slew
    }
    return $result
}

test sta-parse {a report without its arcs} -body {
    sta_figures "Library: x\nDelay = 0.1\n"
} -returnCodes error -result {sta: no rising and falling arcs of A0 to X}

# Our figure of one row of the comparison, with the library standing in for
# both of our files
proc row_figure {cell slew load label edge} {
    set files [list $::typical $::typical $::typical]
    foreach row [compare::rows $cell $cell $files $slew $load] {
        if {[lindex $row 0] eq $label && [lindex $row 1] eq $edge} { return [lindex $row 3] }
    }
    error "no row '$label' $edge"
}

# The kit references' slow Liberty leaves out the rising enable of
# sg13g2_ebufn_8 (char/kitref.tcl); only the corner named there may lack it.
proc left_out {corner} {
    set slow slow_1p08V_125C
    set files [list [file join $::root lib otr_$slow.lib] [file join $::root build kitref kitref_$slow.lib] \
        [file join $::stdcell lib sg13g2_stdcell_$slow.lib]]
    foreach row [compare::rows otr_ebufn_8 sg13g2_ebufn_8 $files 0.0966 0.312 $corner] {
        if {[lindex $row 0] eq "Delay TE_B to Z, enable (ps)" && [lindex $row 1] eq "rise"} { return [lindex $row 4] }
    }
    error "no enable row"
}
test left-out-1 {a table left out at its corner shows as left out} -body {
    left_out slow_1p08V_125C
} -result left_out
test left-out-2 {the same gap at another corner fails} -body {
    left_out typ_1p20V_25C
} -returnCodes error -match glob -result {*sg13g2_ebufn_8 has no figure for 'Delay TE_B to Z, enable (ps)' rise}

test second-delay {delay and slew between grid points against OpenSTA} -body {
    lassign [sta_figures [sta_arcs $typical 0.25 0.1]] rise rise_slew fall fall_slew
    set ours {}
    foreach {label edge} {"Delay A0 to X (ps)" rise "Slew A0 to X (ps)" rise "Delay A0 to X (ps)" fall "Slew A0 to X (ps)" fall} {
        lappend ours [row_figure otr_mux2_2 0.25 0.1 $label $edge]
    }
    puts [format "figure: compare otr_mux2_2 A0 to X at 0.25 ns, 0.1 pF: %.6f %.6f %.6f %.6f; OpenSTA %s %s %s %s" \
        {*}[lmap f $ours { lindex $f 0 }] $rise $rise_slew $fall $fall_slew]
    list {*}[lmap f $ours sta [list $rise $rise_slew $fall $fall_slew] { near [lindex $f 0] $sta 1e-5 }] \
        {*}[lmap f $ours { lindex $f 1 }] \
        [expr {abs($rise - $fall) > 1e-5 && abs($rise_slew - $fall_slew) > 1e-5}]
} -result {1 1 1 1 1 1 1 1 1}

# The comparison's point is index 1 of the slews and index 2 of the loads of
# our tables; the rising energy of A is positive and the falling one negative.
test second-energy {energy at the comparison's point against the Liberty text} -body {
    set j [lsearch -exact -real [otrchar::cell_loads otr_einvn_4] 0.156]
    set rise [lindex [power_rows $typical otr_einvn_4 Z A rise] 1 $j]
    set fall [lindex [power_rows $typical otr_einvn_4 Z A fall] 1 $j]
    set figure [row_figure otr_einvn_4 0.0966 0.156 "Energy A (fJ)" rise]
    list [near [lindex $figure 0] $rise 1e-9] [lindex $figure 1] [expr {abs($rise - $fall) > 1e-3}]
} -result {1 0 1}

test second-capacitance {Z capacitance with the driver off against the pin's own lines} -body {
    set figure [row_figure otr_ebufn_8 0.0966 0.312 "Z capacitance, driver off (fF)" ""]
    near [lindex $figure 0] [pin_number $typical otr_ebufn_8 Z capacitance] 1e-12
} -result 1

test second-area {area ratio against the two LEF files} -body {
    lassign [lef_size [file join $root lef otr_ebufn_8.lef] otr_ebufn_8] w h
    lassign [lef_size $kitlef sg13g2_ebufn_8] kw kh
    set ratio [lindex [compare::area $root otr_ebufn_8 sg13g2_ebufn_8 $kitlef] 4]
    near $ratio [expr {($w * $h) / ($kw * $kh)}] 1e-9
} -result 1

cleanupTests
