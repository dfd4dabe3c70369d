set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char cells.tcl]

set slew_index 2                ;# 0.174 ns
set load_point 0.039            ;# pF per unit of drive
set typical typ_1p20V_25C

proc read_tables {root corner} {
    set path [file join $root build char $corner tables.tcl]
    if {![file readable $path]} { error "$path is missing: characterise $corner first" }
    set tables ""
    source $path
    return $tables
}

# A cell with load points of its own keeps the same point by value.
proc entry {cell table} {
    set grid [otrchar::cell_loads $cell]
    set load [expr {$::load_point * [otrchar::get $cell drive]}]
    set j [lsearch -exact -real $grid $load]
    if {$j < 0} { error "cell $cell: no load point at $load pF" }
    if {[llength $table] != [llength $otrchar::slews] || [llength [lindex $table 0]] != [llength $grid]} {
        error "cell $cell: table of [llength $table] by [llength [lindex $table 0]] against its index"
    }
    return [lindex $table $::slew_index $j]
}

proc span {table} {
    set all [concat {*}$table]
    return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}

proc delays {cell pin kind data} {
    foreach {arc tables} [dict get $data $cell arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc kind] eq $kind} {
            return [list [entry $cell [dict get $tables rise delay]] [entry $cell [dict get $tables fall delay]]]
        }
    }
    error "$cell: no $kind arc from $pin"
}

proc check_ranges {cell value pin kind edge corners} {
    foreach {corner data} $corners {
        foreach {arc tables} [dict get $data $cell arcs] {
            if {[dict get $arc pin] ne $pin || [dict get $arc kind] ne $kind} continue
            lassign [span [dict get $tables $edge delay]] low high
            if {$value < $low || $value > $high} {
                error "$cell $pin $kind $edge: $value ns lies outside $low .. $high at $corner"
            }
        }
    }
}

proc write_cell {root cell corners} {
    set data [dict get $corners $::typical]
    set ports [otrchar::ports [file join $root cells $cell $cell.spice] $cell]
    set signals [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    set output [otrchar::get $cell output]
    set inputs [otrchar::get $cell inputs]
    set enable [otrchar::get $cell three_state]
    set lines [list "// [otrchar::get $cell title]" \
        "// Written by char/verilog.tcl; the specify delays come from the $::typical tables." \
        "`timescale 1ns / 1ps" "`celldefine" "" \
        "module $cell ([join $signals {, }]);" \
        "  output $output;" "  input [join $inputs {, }];" "" \
        "  [otrchar::get $cell verilog]" "" "  specify"]
    foreach pin $inputs {
        if {$pin in $enable} {
            lassign [delays $cell $pin enable $data] zr zf
            lassign [delays $cell $pin disable $data] rz fz
            foreach {value kind edge} [list $zr enable rise $zf enable fall $rz disable rise $fz disable fall] {
                check_ranges $cell $value $pin $kind $edge $corners
            }
            set six [lmap v [list $zr $zf $rz $zr $fz $zf] { format %.4f $v }]
            lappend lines "    ($pin => $output) = ([join $six {, }]);"
        } else {
            lassign [delays $cell $pin combinational $data] rise fall
            check_ranges $cell $rise $pin combinational rise $corners
            check_ranges $cell $fall $pin combinational fall $corners
            lappend lines [format "    (%s => %s) = (%.4f, %.4f);" $pin $output $rise $fall]
        }
    }
    lappend lines "  endspecify" "endmodule" "" "`endcelldefine"
    file mkdir [file join $root build verilog]
    set f [open [file join $root build verilog $cell.v] w]
    puts $f [join $lines \n]
    close $f
}

proc main {root} {
    set corners [dict create]
    foreach corner [dict keys [otrchar::read_corners [file join $root signoff otr.limits.toml]]] {
        dict set corners $corner [read_tables $root $corner]
    }
    foreach cell $otrchar::cells {
        write_cell $root $cell $corners
    }
}

if {[info script] eq $::argv0} {
    if {[catch {main $root} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
