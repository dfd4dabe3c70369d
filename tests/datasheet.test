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

# The typical supply logs of a signoff run, laid out as signoff leaves them.
# The logs are kept as .txt, because *.log is not committed, and they must be
# renewed with report.json when the benches change.
proc supply_log {run cell} {
    supply::run_log $run supply_[supply::short $cell] $datasheet::supply_corner
}

proc lay_out_run {run {edit {}}} {
    foreach cell $otrchar::cells {
        set text [read_text [file join $::root tests fixtures datasheet supply_[supply::short $cell]_typ.txt]]
        if {$edit ne ""} { set text [{*}$edit $cell $text] }
        set path [supply_log $run $cell]
        file mkdir [file dirname $path]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
    }
}
set run [file join $work run]
lay_out_run $run

# Sources of one cell's page: the committed views, the fixture report and
# the fixture supply logs.
proc sources {cell args} {
    set sources [datasheet::sources $::root]
    dict set sources lef [file join $::root lef $cell.lef]
    dict set sources report [file join $::cases report.json]
    dict set sources run $::run
    foreach {key value} $args { dict set sources $key $value }
    return $sources
}

proc fixture {name} { file join $::cases $name }

proc both {path} { dict create typ_1p20V_25C $path slow_1p08V_125C $path }

# Fields of the first table row of a page whose leading fields are these.
# A line of = after text is a heading's underline, not a border.
proc row {page leading} {
    set borders 0
    set previous ""
    foreach line [split $page \n] {
        if {[regexp {^=+( +=+)*$} $line] && ($borders || $previous eq "")} {
            set borders [expr {($borders + 1) % 3}]
            set previous $line
            continue
        }
        set previous $line
        if {!$borders} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 [llength $leading]-1] eq $leading} { return [lrange $words [llength $leading] end] }
    }
    error "no row [join $leading { }]"
}

# A figure of the page within its rounding of three digits
proc close_to {text value} {
    expr {abs($text - $value) <= 0.005 * abs($value)}
}

# RENDERED LINES
# A table row counts one line, a heading one, and a paragraph one per started
# 100 characters of its text joined on one line. Blank lines, underlines,
# table borders and comments count nothing. Indented text, a stray underline
# or a table left open is an error.
set page_lines 60

proc paragraph_lines {lines} {
    expr {([string length [join $lines " "]] + 99) / 100}
}

proc rendered_lines {text} {
    set count 0
    set paragraph {}
    set borders 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$borders} {
            if {[regexp {^=+( +=+)*$} $line]} {
                if {[incr borders] == 3} { set borders 0 }
            } elseif {$line eq ""} {
                error "line $number: a blank line inside a table"
            } else {
                incr count
            }
            continue
        }
        if {$line eq ""} {
            incr count [paragraph_lines $paragraph]
            set paragraph {}
        } elseif {![llength $paragraph] && [string match ..* $line]} {
            continue
        } elseif {![llength $paragraph] && [regexp {^=+( +=+)*$} $line]} {
            set borders 1
        } elseif {[regexp {^([-=~^"'`#*+])\1*$} $line]} {
            if {[llength $paragraph] != 1 || [string length $line] < [string length [lindex $paragraph 0]]} {
                error "line $number: '$line' underlines no heading"
            }
            incr count
            set paragraph {}
        } elseif {[regexp {^\s} $line]} {
            error "line $number: indented text is not counted"
        } else {
            lappend paragraph $line
        }
    }
    if {$borders} { error "the text ends inside a table" }
    incr count [paragraph_lines $paragraph]
    if {!$count} { error "no text" }
    return $count
}

proc fits_page {text} {
    expr {[rendered_lines $text] <= $::page_lines}
}

# A page of a heading, a table of a header and rows, and a paragraph
proc page_of {rows} {
    set lines [list Title ===== "" "=  =" "A  Z" "=  ="]
    for {set k 0} {$k < $rows} {incr k} { lappend lines "0  1" }
    lappend lines "=  =" "" "One short paragraph."
    join $lines \n
}

# PAGES
test page-1 {every cell's page names its script on the first line} -body {
    lmap cell $otrchar::cells {
        lindex [split [datasheet::page $cell [sources $cell]] \n] 0
    }
} -match glob -result [lrepeat 3 {.. Written by char/datasheet.tcl *}]
test page-2 {the tri-state truth table holds Z while TE_B is high} -body {
    set page [datasheet::page otr_einvn_4 [sources otr_einvn_4]]
    list [row $page {0 0}] [row $page {1 0}] [row $page {x 1}]
} -result {1 0 Z}
test page-3 {only the double-height cell has the strap rule} -body {
    lmap cell $otrchar::cells {
        string match "*may sit under a*VDD strap*" [datasheet::page $cell [sources $cell]]
    }
} -result {0 0 1}
test page-4 {every cell's truth table gives its function of char/cells.tcl in every state} -body {
    lmap cell $otrchar::cells {
        set inputs [otrchar::get $cell inputs]
        set function [otrchar::get $cell function]
        set three_state [otrchar::get $cell three_state]
        set page [datasheet::page $cell [sources $cell]]
        set lines [lrange [split $page \n] [lsearch -exact [split $page \n] Function]+3 end]
        set rows {}
        foreach line [lrange $lines 0 [lsearch -exact $lines ""]-1] {
            if {[regexp {^=} $line]} continue
            lappend rows [regexp -all -inline {\S+} $line]
        }
        set rows [lrange $rows 1 end]
        set right 1
        foreach state [otrchar::states $inputs] {
            if {$three_state ne "" && [otrchar::evaluate $three_state $state]} {
                set expected Z
            } else {
                set expected [otrchar::evaluate $function $state]
            }
            set found {}
            foreach row $rows {
                set hit 1
                foreach value [lrange $row 0 end-1] level [dict values $state] {
                    if {$value ne "x" && $value ne $level} { set hit 0 }
                }
                if {$hit} { lappend found [lindex $row end] }
            }
            if {$found eq "" || [lsort -unique $found] ne [list $expected]} { set right 0 }
        }
        list [llength $rows] $right
    }
} -result {{3 1} {4 1} {3 1}}

# PAGE LENGTH
test lines-1 {a page of exactly 60 lines fits} -body {
    set text [page_of 57]
    list [rendered_lines $text] [fits_page $text]
} -result {60 1}
test lines-2 {a page of 61 lines does not} -body {
    set text [page_of 58]
    list [rendered_lines $text] [fits_page $text]
} -result {61 0}
test lines-3 {a paragraph of 100 characters, joined on one line, is one line} -body {
    rendered_lines "[string repeat a 50]\n[string repeat b 49]"
} -result 1
test lines-4 {a paragraph of 101 characters is two} -body {
    rendered_lines "[string repeat a 50]\n[string repeat b 50]"
} -result 2
test lines-5 {a table row counts one line, its borders none} -body {
    list [rendered_lines "=  =\nA  Z\n=  =\n0  1\n=  ="] [rendered_lines "=  =\nA  Z\n=  =\n0  1\n1  0\n=  ="]
} -result {2 3}
test lines-6 {a heading counts one line, its underline and a comment none} -body {
    rendered_lines ".. Written by hand\n\nPins\n----"
} -result 1
test lines-7 {a table that is not closed} -body {
    rendered_lines "=  =\nA  Z\n=  =\n0  1"
} -returnCodes error -result {the text ends inside a table}
test lines-8 {an indented line is not counted but refused} -body {
    rendered_lines "Pins\n----\n\n   quoted"
} -returnCodes error -result {line 4: indented text is not counted}
test lines-9 {an empty page} -body {
    rendered_lines "\n\n"
} -returnCodes error -result {no text}
test lines-10 {an underline shorter than its heading} -body {
    rendered_lines "Supply current\n----"
} -returnCodes error -result {line 2: '----' underlines no heading}
test fit-1 {every page the writer builds fits one page} -body {
    lmap cell $otrchar::cells {
        set text [datasheet::page $cell [sources $cell]]
        puts "figure: $cell page of [rendered_lines $text] lines"
        fits_page $text
    }
} -result {1 1 1}
test fit-2 {every committed datasheet fits one page} -body {
    lmap cell $otrchar::cells {
        fits_page [read_text [file join $root doc datasheets $cell.rst]]
    }
} -result {1 1 1}

# SUPPLY FIGURES
# The log is read again here, without the supply procedures, and one edge of
# each cell is compared in full. The charge on the rail that drives the edge
# grows with load, so it shows that the row is read at 39 fF per unit of
# drive and not at 10.
proc log_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} { dict set figures $name $value }
    }
    return $figures
}

test supply-1 {one edge of each cell against a second reading of its log} -body {
    lmap {cell edge rail description} {
        otr_einvn_4 te_b_fall_z0 vss {TE_B falls, Z falls}
        otr_mux2_2 s_rise_01 vdd {S rises with A0 = 0 and A1 = 1, X rises}
        otr_ebufn_8 a_fall vss {A falls, Z falls}
    } {
        set figures [log_figures [supply_log $run $cell]]
        set shown [row [datasheet::page $cell [sources $cell]] $description]
        set right {}
        foreach value $shown quantity {vdd_pk vdd_pk vss_pk vss_pk vdd_q vdd_q vss_q vss_q} who {ours kit ours kit ours kit ours kit} {
            lappend right [close_to $value [dict get $figures ${who}39_${edge}_$quantity]]
        }
        set charge [lindex $shown [expr {$rail eq "vdd" ? 4 : 6}]]
        list [llength $shown] [lsort -unique $right] [close_to $charge [dict get $figures ours10_${edge}_${rail}_q]]
    }
} -result {{8 1 0} {8 1 0} {8 1 0}}
test supply-2 {the spec rows of the supply and Z capacitance, worst over both corners} -body {
    set page [datasheet::page otr_ebufn_8 [sources otr_ebufn_8]]
    list [row $page supply_ebufn_8_vdd] [row $page supply_ebufn_8_vss] [row $page zcap_ebufn_8]
} -result {{1.13 1.0 above the kit} {1.16 1.0 above the kit} {1.20 1.0 above the kit}}
test supply-3 {only the tri-state cells have a Z capacitance row} -body {
    lmap cell $otrchar::cells {
        string match "*zcap_*" [datasheet::page $cell [sources $cell]]
    }
} -result {1 0 1}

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
test missing-liberty {a Liberty file that is not there} -body {
    datasheet::page otr_mux2_2 [sources otr_mux2_2 corners [both [file join $work nothing.lib]]]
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
test missing-supply-row {a report without a supply row's figure} -body {
    set path [file join $work no_supply.json]
    set f [open $path w]
    puts $f [regsub {\n\s*"spec.supply_mux2_2_vss": [^\n]*} [read_text [file join $cases report.json]] ""]
    close $f
    datasheet::page otr_mux2_2 [sources otr_mux2_2 report $path]
} -returnCodes error -match glob -result {*no_supply.json: no figure spec.supply_mux2_2_vss}
test missing-supply-log {no supply log of a signoff run} -body {
    datasheet::page otr_mux2_2 [sources otr_mux2_2 run [file join $work nothing]]
} -returnCodes error -match glob -result {*/supply_mux2_2/typ_1p20V_25C/run.log: cannot read; make signoff writes it}
test missing-edge-figure {a supply log short of one edge figure} -body {
    set garbled [file join $work garbled]
    lay_out_run $garbled {apply {{cell text} { regsub -line {^ours39_a_rise_vss_q = .*\n} $text "" }}}
    datasheet::page otr_einvn_4 [sources otr_einvn_4 run $garbled]
} -returnCodes error -match glob -result {*/supply_einvn_4/typ_1p20V_25C/run.log: no figure ours39_a_rise_vss_q}
test garbled-edge-figure {a supply figure that is no number} -body {
    set garbled [file join $work garbled_value]
    lay_out_run $garbled {apply {{cell text} { regsub -line {^(kit39_a_fall_vdd_pk = ).*$} $text {\1nan} }}}
    datasheet::page otr_ebufn_8 [sources otr_ebufn_8 run $garbled]
} -returnCodes error -match glob -result {*/supply_ebufn_8/typ_1p20V_25C/run.log: figure kit39_a_fall_vdd_pk: 'nan' is no number}
test blank-field {a table never takes a blank field} -body {
    datasheet::rst_table {Pin Capacitance} {{A 1.00} {B " "}}
} -returnCodes error -result {a blank field under 'Capacitance'}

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
    set view [datasheet::cell_view [views::library $slow] otr_ebufn_8]
    set zcap [dict get $view pins Z capacitance]
    set tables [dict get $view arcs {A combinational} tables]
    set ours [lmap kind {cell_rise cell_fall} {
        views::lookup [dict get $tables $kind] $slew [expr {$load + $zcap}]
    }]
    set theirs [sta_delays $slow $slew $load]
    puts [format "figure: datasheet A to Z at %.2f ns and %.3f pF: rise %.6f fall %.6f ns, OpenSTA %.6f %.6f ns" \
        $slew $load {*}$ours {*}$theirs]
    lassign $ours rise fall
    list [expr {abs($rise - $fall) > 0.1 * $fall}] \
        {*}[lmap a $ours b $theirs { expr {abs($a - $b) <= 1e-3 * $b} }]
} -result {1 1 1}

test energy-1 {TE_B to Z falling energy of otr_einvn_4 at the middle point, typical corner} -body {
    set text [read_text $typical]
    set at [string first "cell (otr_einvn_4)" $text]
    regexp -start $at -indices {internal_power \(\) \{\s*related_pin : "TE_B";} $text found
    regexp -start [lindex $found 1] {fall_power \([^)]*\) \{\s*values \(([^;]*)\);} $text - body
    set rows [regexp -all -inline {"[^"]*"} $body]
    set middle [split [string trim [lindex $rows [expr {[llength $rows] / 2}]] \"] ,]
    set direct [expr {[string trim [lindex $middle [expr {[llength $middle] / 2}]]] * 1000}]
    set page [datasheet::page otr_einvn_4 [sources otr_einvn_4]]
    set shown [lindex [row $page {TE_B default}] 1]
    list $shown [close_to $shown $direct] [close_to $shown [expr {2 * $direct}]]
} -result {23.1 1 0}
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
    set areas {}
    foreach path [list [file join $root lef otr_ebufn_8.lef] [dict get [sources otr_ebufn_8] kit_lef]] \
        cell {otr_ebufn_8 sg13g2_ebufn_8} {
        set text [read_text $path]
        set at [string first "MACRO $cell\n" $text]
        regexp -start $at {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text - width height
        lappend areas [format %.2f [expr {$width * $height}]]
    }
    set shown [list [lindex [row $page otr_ebufn_8] end] [lindex [row $page {sg13g2_ebufn_8 (kit)}] end]]
    list {*}$shown [expr {$shown eq $areas}]
} -result {54.43 45.36 1}

# The second reader of a pin's number refuses missing and garbled input.
test pin-number-1 {a pin without the attribute} -setup {
    set path [makeFile "cell (k) \{\n pin (Z) \{\n capacitance : 0.01;\n timing () \{\n\}\n\}\n\}\n" k.lib]
} -body {
    pin_number $path k Z max_capacitance
} -returnCodes error -match glob -result {*k.lib: k Z states no max_capacitance}
test pin-number-2 {a garbled attribute} -setup {
    set path [makeFile "cell (k) \{\n pin (Z) \{\n max_capacitance : 1.2pf;\n timing () \{\n\}\n\}\n\}\n" k2.lib]
} -body {
    pin_number $path k Z max_capacitance
} -returnCodes error -match glob -result {*k2.lib: k Z max_capacitance '1.2pf' is no positive number}
test pin-number-3 {a Liberty file that is not there} -body {
    pin_number [file join $work nothing.lib] otr_ebufn_8 Z capacitance
} -returnCodes error -match glob -result {*nothing.lib: cannot read}

cleanupTests
