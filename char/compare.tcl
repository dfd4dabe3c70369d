set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char cells.tcl]
namespace eval compare { variable cells $otrchar::cells }
source [file join $root char kitref.tcl]

namespace eval compare {
    variable slew 0.0966          ;# ns
    variable load_per_drive 0.039 ;# pF
    variable texts
    variable heads
    variable parsed
}

proc compare::read_text {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# LIBERTY
# Statements become {attr NAME VALUE}, {complex NAME ARGS} or
# {group NAME ARGS STATEMENTS}, with the quotes taken off.

proc compare::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t]*\r?\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
}

proc compare::parse {text} {
    set tokens [compare::tokens $text]
    set at 0
    set items [compare::statements $tokens at]
    if {$at < [llength $tokens]} { error "unexpected '[lindex $tokens $at]'" }
    return $items
}

proc compare::statements {tokens at_name} {
    upvar 1 $at_name at
    set count [llength $tokens]
    set items {}
    while {$at < $count} {
        set name [lindex $tokens $at]
        if {$name eq "\}"} break
        if {$name in {( ) \{ : ; ,}} { error "unexpected '$name'" }
        incr at
        set next [lindex $tokens $at]
        if {$next eq ":"} {
            incr at
            set value {}
            while {$at < $count && [lindex $tokens $at] ni {; \{ \}}} {
                lappend value [lindex $tokens $at]
                incr at
            }
            if {[lindex $tokens $at] ne ";" || [llength $value] != 1} {
                error "cannot parse attribute $name"
            }
            incr at
            lappend items [list attr $name [string trim [lindex $value 0] \"]]
        } elseif {$next eq "("} {
            incr at
            set arguments {}
            while {$at < $count && [lindex $tokens $at] ni {) ; \{ \}}} {
                set token [lindex $tokens $at]
                if {$token ne ","} { lappend arguments [string trim $token \"] }
                incr at
            }
            if {[lindex $tokens $at] ne ")"} { error "$name has no ')'" }
            incr at
            if {[lindex $tokens $at] eq "\{"} {
                incr at
                set body [compare::statements $tokens at]
                if {[lindex $tokens $at] ne "\}"} { error "group $name ([join $arguments ,]) is not closed" }
                incr at
                lappend items [list group $name $arguments $body]
            } else {
                if {[lindex $tokens $at] eq ";"} { incr at }
                lappend items [list complex $name $arguments]
            }
        } else {
            error "cannot parse '$name $next'"
        }
    }
    return $items
}

proc compare::attr {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} { return [lindex $item 2] }
    }
    return ""
}

proc compare::complex {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} { return [lindex $item 2] }
    }
    return ""
}

proc compare::groups {items name} {
    set found {}
    foreach item $items {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $name} { lappend found $item }
    }
    return $found
}

# Library head: the statements before the first cell, read once per file.
# The units must be those the figures are printed in.
proc compare::head {path} {
    variable texts
    variable heads
    if {[info exists heads($path)]} { return $heads($path) }
    set text [compare::read_text $path]
    if {![regexp -indices {library\s*\([^)]*\)\s*\{} $text open]} { error "$path: no library group" }
    set start [expr {[lindex $open 1] + 1}]
    if {[regexp -indices -start $start {\mcell\s*\(} $text first]} {
        set end [expr {[lindex $first 0] - 1}]
    } else {
        set end [expr {[string last "\}" $text] - 1}]
    }
    if {[catch {compare::parse [string range $text $start $end]} items]} {
        error "$path: library head: $items"
    }
    foreach {name wanted} {time_unit 1ns leakage_power_unit 1pW voltage_unit 1V} {
        if {[set unit [compare::attr $items $name]] ne $wanted} {
            error "$path: $name is '$unit', not $wanted"
        }
    }
    if {[string tolower [compare::complex $items capacitive_load_unit]] ne {1 pf}} {
        error "$path: capacitive_load_unit is not (1, pf)"
    }
    set texts($path) $text
    set heads($path) $items
    return $items
}

# Statements of one cell, read once per file
proc compare::cell {path name} {
    variable texts
    variable parsed
    if {[info exists parsed($path,$name)]} { return $parsed($path,$name) }
    compare::head $path
    set text $texts($path)
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)\\s*\\\{" $text open]} {
        error "$path: no cell $name"
    }
    set at [lindex $open 1]
    set depth 0
    while {[regexp -indices -start $at {[{}]} $text brace]} {
        set at [lindex $brace 0]
        incr depth [expr {[string index $text $at] eq "\{" ? 1 : -1}]
        incr at
        if {$depth == 0} break
    }
    if {$depth != 0} { error "$path: cell $name is not closed" }
    if {[catch {compare::parse [string range $text [expr {[lindex $open 1] + 1}] [expr {$at - 2}]]} items]} {
        error "$path: cell $name: $items"
    }
    set parsed($path,$name) $items
    return $items
}

proc compare::pin {path cell pin} {
    foreach group [compare::groups [compare::cell $path $cell] pin] {
        if {[lindex $group 2] eq [list $pin]} { return [lindex $group 3] }
    }
    error "$path: cell $cell has no pin $pin"
}

# TABLES

proc compare::numbers {path what text} {
    set result {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} { error "$path: $what: '$word' is no number" }
        lappend result $word
    }
    return $result
}

# Place of x on an index: {i share}, x = (1 - share) index(i) + share index(i+1)
proc compare::bracket {index x} {
    set last [expr {[llength $index] - 1}]
    if {$last == 0} { return {0 0.0} }
    set tolerance 1e-9
    if {$x < [lindex $index 0] - $tolerance || $x > [lindex $index end] + $tolerance} {
        error "$x lies outside [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$x <= [lindex $index [expr {$i + 1}]]} break
    }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    set share [expr {($x - $low) / double($high - $low)}]
    if {abs($share) < $tolerance} { set share 0.0 }
    if {abs($share - 1) < $tolerance} { set share 1.0 }
    return [list $i $share]
}

# A table group at one input slew and load: {value offgrid}. A table
# between grid points is interpolated bilinearly, as timing tools do.
proc compare::lookup {path group slew load} {
    lassign $group - table arguments items
    set what "$table table"
    set template [lindex $arguments 0]
    set rows [compare::complex $items values]
    if {$rows eq ""} { error "$path: $what has no values" }
    set values [lmap row $rows { compare::numbers $path $what $row }]
    if {$template eq "scalar"} {
        if {[llength $values] != 1 || [llength [lindex $values 0]] != 1} {
            error "$path: scalar $what holds more than one value"
        }
        return [list [lindex $values 0 0] 0]
    }
    set found ""
    foreach name {lu_table_template power_lut_template} {
        foreach candidate [compare::groups [compare::head $path] $name] {
            if {[lindex $candidate 2] eq [list $template]} { set found [lindex $candidate 3] }
        }
    }
    if {$found eq ""} { error "$path: $what names template '$template', which the library lacks" }
    set axes {}
    foreach number {1 2} {
        set variable [compare::attr $found variable_$number]
        switch -- $variable {
            input_net_transition - input_transition_time { set x $slew }
            total_output_net_capacitance { set x $load }
            default { error "$path: template $template has variable_$number '$variable'" }
        }
        set index [compare::complex $items index_$number]
        if {$index eq ""} { set index [compare::complex $found index_$number] }
        if {[llength $index] != 1} { error "$path: $what has no index_$number" }
        lappend axes [compare::numbers $path "$what index_$number" [lindex $index 0]] $x
    }
    lassign $axes index1 x1 index2 x2
    if {[llength $values] != [llength $index1]} {
        error "$path: $what has [llength $values] rows for [llength $index1] points of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            error "$path: $what has a row of [llength $row] values for [llength $index2] points of index_2"
        }
    }
    if {[catch {compare::bracket $index1 $x1} place1] || [catch {compare::bracket $index2 $x2} place2]} {
        error "$path: $what: the point ($x1, $x2) lies outside its index"
    }
    lassign $place1 i s
    lassign $place2 j t
    set i1 [expr {min($i + 1, [llength $index1] - 1)}]
    set j1 [expr {min($j + 1, [llength $index2] - 1)}]
    set value [expr {(1 - $s) * (1 - $t) * [lindex $values $i $j] + $s * (1 - $t) * [lindex $values $i1 $j]
        + (1 - $s) * $t * [lindex $values $i $j1] + $s * $t * [lindex $values $i1 $j1]}]
    set offgrid [expr {!($s in {0.0 1.0} && $t in {0.0 1.0})}]
    return [list $value $offgrid]
}

# The greater of two lookups, with its own off-grid mark
proc compare::greater {best next} {
    if {$best eq "" || [lindex $next 0] > [lindex $best 0]} { return $next }
    return $best
}

# FIGURES
# Each returns {value offgrid}, or "" where the library holds no such
# figure; a cell or pin that is missing, or a garbled table, is an error.

proc compare::arc_kind {type} {
    switch -glob -- $type {
        "" - combinational* { return combinational }
        three_state_enable* { return enable }
        three_state_disable* { return disable }
    }
    return ""
}

# Greatest value of one table over the arcs of one kind from one pin, as the
# kit gives several arcs for a select pin, one per side state.
proc compare::timing {path cell output related kind table slew load} {
    set best ""
    foreach group [compare::groups [compare::pin $path $cell $output] timing] {
        set items [lindex $group 3]
        if {[compare::attr $items related_pin] ne $related} continue
        if {[compare::arc_kind [compare::attr $items timing_type]] ne $kind} continue
        foreach found [compare::groups $items $table] {
            set best [compare::greater $best [compare::lookup $path $found $slew $load]]
        }
    }
    return $best
}

# Energy per output edge from the power groups of one pin without a when
# condition, or of all where each has one; the greatest where several remain.
proc compare::energy {path cell output related edge slew load} {
    set plain {}
    set conditional {}
    foreach group [compare::groups [compare::pin $path $cell $output] internal_power] {
        set items [lindex $group 3]
        if {[compare::attr $items related_pin] ne $related} continue
        if {[compare::attr $items when] eq ""} { lappend plain $items } else { lappend conditional $items }
    }
    set best ""
    foreach items [expr {[llength $plain] ? $plain : $conditional}] {
        foreach found [compare::groups $items ${edge}_power] {
            set best [compare::greater $best [compare::lookup $path $found $slew $load]]
        }
    }
    return $best
}

proc compare::leakage {path cell} {
    set value [compare::attr [compare::cell $path $cell] cell_leakage_power]
    if {![string is double -strict $value]} {
        error "$path: cell $cell has no cell_leakage_power"
    }
    return [list $value 0]
}

# A three-state output must state its capacitance; a two-state one that
# states none is returned as "".
proc compare::output_cap {path cell output} {
    set items [compare::pin $path $cell $output]
    set value [compare::attr $items capacitance]
    if {$value eq ""} {
        if {[compare::attr $items three_state] ne ""} {
            error "$path: three-state pin $output of $cell has no capacitance"
        }
        return ""
    }
    if {![string is double -strict $value]} {
        error "$path: capacitance '$value' of $cell $output is no number"
    }
    return [list $value 0]
}

# ROWS
# One row per figure: {label edge scale ours kitref published}, the last
# three as the figure procedures give them.

proc compare::rows {cell kitcell files slew load {corner ""}} {
    lassign $files ours kitref published
    set output [otrchar::get $cell output]
    set rows {}
    set names {combinational "" enable ", enable" disable ", disable"}
    foreach quantity {delay slew} {
        foreach arc [otrchar::arcs $cell] {
            set pin [dict get $arc pin]
            set kind [dict get $arc kind]
            set label "[string totitle $quantity] $pin to $output[dict get $names $kind] (ps)"
            foreach edge {rise fall} {
                set table [expr {$quantity eq "delay" ? "cell_$edge" : "${edge}_transition"}]
                set figures {}
                foreach path [list $ours $kitref $published] name [list $cell $kitcell $kitcell] {
                    lappend figures [compare::timing $path $name $output $pin $kind $table $slew $load]
                }
                # A table that char/kitref.tcl leaves out of a corner shows as such.
                if {[lindex $figures 1] eq "" && [otrchar::omitted $kitcell $corner $kind $edge]} {
                    lset figures 1 left_out
                }
                lappend rows [list $label $edge 1000.0 {*}$figures]
            }
        }
    }
    foreach arc [otrchar::arcs $cell] {
        if {[dict get $arc kind] eq "disable"} continue
        set pin [dict get $arc pin]
        set edges {}
        foreach edge {rise fall} {
            set figures {}
            foreach path [list $ours $kitref $published] name [list $cell $kitcell $kitcell] {
                lappend figures [compare::energy $path $name $output $pin $edge $slew $load]
            }
            lappend rows [list "Energy $pin (fJ)" $edge 1000.0 {*}$figures]
            lappend edges $figures
        }
        set sums {}
        foreach rise [lindex $edges 0] fall [lindex $edges 1] {
            if {$rise eq "" || $fall eq ""} {
                lappend sums ""
            } else {
                lappend sums [list [expr {[lindex $rise 0] + [lindex $fall 0]}] \
                    [expr {[lindex $rise 1] || [lindex $fall 1]}]]
            }
        }
        lappend rows [list "Energy $pin (fJ)" "rise + fall" 1000.0 {*}$sums]
    }
    set figures {}
    foreach path [list $ours $kitref $published] name [list $cell $kitcell $kitcell] {
        lappend figures [compare::leakage $path $name]
    }
    lappend rows [list "Leakage, mean of states (pW)" "" 1.0 {*}$figures]
    set figures {}
    foreach path [list $ours $kitref $published] name [list $cell $kitcell $kitcell] {
        lappend figures [compare::output_cap $path $name $output]
    }

    # Our two files hold every figure but a two-state output's capacitance.
    foreach row $rows {
        lassign $row label edge - mine theirs
        foreach figure [list $mine $theirs] path [list $ours $kitref] name [list $cell $kitcell] {
            if {$figure eq ""} { error "$path: $name has no figure for '$label' [string trim $edge]" }
        }
    }
    set label [expr {[otrchar::get $cell three_state] ne "" ? "$output capacitance, driver off (fF)" : "$output capacitance (fF)"}]
    lappend rows [list $label "" 1000.0 {*}$figures]
    return $rows
}

# An energy can be negative where an edge returns charge to the supply;
# such a figure gets no ratio.
proc compare::ratio {ours kitref} {
    if {$ours eq "" || $kitref eq "left_out"} { return "n/a" }
    if {[lindex $ours 0] <= 0 || [lindex $kitref 0] <= 0} { return "n/a" }
    return [format %.3f [expr {[lindex $ours 0] / [lindex $kitref 0]}]]
}

proc compare::show {figure scale} {
    if {$figure eq ""} { return "none" }
    if {$figure eq "left_out"} { return "left out" }
    lassign $figure value offgrid
    set value [expr {$value * $scale}]
    set magnitude [expr {abs($value)}]
    set digits [expr {$magnitude >= 100 ? 1 : $magnitude >= 10 ? 2 : 3}]
    set text [format %.${digits}f $value]
    if {$offgrid} { append text " *" }
    return $text
}

# Sizes from the LEFs: {width height kit_width kit_height ratio}
proc compare::area {root cell kitcell kitlef} {
    lassign [otrchar::lef_size [file join $root lef $cell.lef]] w h
    lassign [otrchar::lef_size $kitlef $kitcell] kw kh
    return [list $w $h $kw $kh [expr {$w * $h / ($kw * $kh)}]]
}

# DOCUMENT

proc compare::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string match %* $word]} {
            append line " $word"
        } elseif {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

proc compare::list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            set line [expr {$first ? "   * -" : "     -"}]
            if {$cell ne ""} { append line " $cell" }
            lappend lines $line
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc compare::document {root corners} {
    variable slew
    variable load_per_drive
    set pdk_lib {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib}
    set kitlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set published {}
    foreach cname $corners {
        lappend published [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$cname.lib]
    }
    variable cells

    set lines [list ".. Written by make compare (char/compare.tcl); make check fails where it differs from a new run." "" \
        "Comparison with the kit" "=======================" ""]
    lappend lines {*}[compare::wrap {
Each cell is set against its kit reference, the sg13g2_stdcell cell of equal
drive. Both are characterised by our characteriser (char/char.tcl), ours on
the netlists that signoff extract writes from our layouts and the kit's on
those that it writes from the kit's layouts with capacitance, so the ratios
compare circuits and not characterisers. signoff's reference check holds our
tables of the kit cells to the kit's own, with a median error of at most
10 %. The kit's published figure stands beside each for reference only,
because signoff's arcs check finds the kit's tables of sg13g2_mux2_2 5 to 9 %
slower than ngspice on the kit's own extracted layout.
}] ""

    lappend lines "Run" "---" ""
    set rows {}
    foreach cname $corners path $published {
        set revision [compare::attr [compare::head $path] revision]
        regexp {\$Revision:\s*(\S+)\s*\$} $revision - revision
        if {$revision eq ""} { error "$path: no revision" }
        lappend rows [list $cname lib/otr_$cname.lib build/kitref/kitref_$cname.lib \
            "$pdk_lib/sg13g2_stdcell_$cname.lib, revision $revision"]
    }
    lappend lines {*}[compare::list_table "Liberty files" {Corner otter-fold "Kit cells, our tables" "Kit's tables"} $rows]
    lappend lines {*}[compare::wrap {
Sizes are those of our LEF files in lef/ and of the kit's sg13g2_stdcell.lef.
}] ""

    lappend lines "Method" "------" ""
    lappend lines {*}[compare::wrap [format {
Every figure is read at an input slew of %s ns and a load of %s pF per unit
of drive, from the tables of the output pin. Where the kit gives one arc per
side state, the greatest is taken, and energy comes from the power group
without a when condition. A table is interpolated bilinearly between grid
points, as timing tools do, and such a figure is marked with an asterisk.
The load falls on a grid point of every table our characteriser writes,
because its loads scale with drive. The kit's tables of three-state cells add
the output's own capacitance to the load index, so its figures of those cells
are interpolated.
} $slew $load_per_drive]] ""
    lappend lines {*}[compare::wrap {
Output edges are named as in Liberty: the rising entry of a disable arc is
the output going from 0 to high impedance, and our characteriser gives a
disable arc its delay as its slew. An edge on which a cell returns charge to
the supply has a negative energy and gets no ratio (n/a), as does a figure
that neither of our files holds; the rise + fall
row is the pin's energy over a whole cycle, which signoff's arcs check also
compares. The kit's energies follow its own characteriser's definitions (it
gives TE_B of sg13g2_einvn_4 a falling energy of 0), so they are the least
comparable of its figures. Leakage is Liberty's cell_leakage_power, which our
characteriser writes as the mean over all input states. A two-state output
has no capacitance in any of the three files. "none" marks a figure that a
Liberty file does not hold. Every ratio is ours over the kit cell's, both
from our tables.
}] ""

    # AREA
    lappend lines "Area" "----" ""
    set rows {}
    foreach cell $cells {
        lassign [otrchar::get $cell kit] kitcell
        lassign [compare::area $root $cell $kitcell $kitlef] w h kw kh ratio
        set area [compare::attr [compare::cell [lindex $published 0] $kitcell] area]
        if {![string is double -strict $area]} { error "[lindex $published 0]: cell $kitcell has no area" }
        lappend rows [list $cell [format "%.2f x %.2f" $w $h] $kitcell [format "%.2f x %.2f" $kw $kh] \
            [format %.3f $ratio] [format %.2f $area]]
    }
    lappend lines {*}[compare::list_table "LEF sizes (um) and the kit's Liberty area (um2)" \
        {Cell Size "Kit cell" "Kit size" "Area ratio" "Kit's Liberty area"} $rows]

    # CELLS
    foreach cell $cells {
        lassign [otrchar::get $cell kit] kitcell
        if {[otrchar::get $cell drive] != [otrchar::get $kitcell drive]} {
            error "$cell and $kitcell differ in drive"
        }
        set load [expr {$load_per_drive * [otrchar::get $cell drive]}]
        set title "$cell against $kitcell"
        lappend lines $title [string repeat - [string length $title]] ""
        foreach cname $corners path $published {
            set files [list [file join $root lib otr_$cname.lib] \
                [file join $root build kitref kitref_$cname.lib] $path]
            set rows {}
            foreach row [compare::rows $cell $kitcell $files $slew $load $cname] {
                lassign $row label edge scale mine theirs kit
                lappend rows [list $label $edge [compare::show $mine $scale] \
                    [compare::show $theirs $scale] [compare::ratio $mine $theirs] [compare::show $kit $scale]]
            }
            lappend lines {*}[compare::list_table \
                "$cname, $slew ns and [format %.3f $load] pF: lib/otr_$cname.lib against build/kitref/kitref_$cname.lib" \
                [list Figure Edge $cell "$kitcell, our tables" Ratio "$kitcell, kit's tables"] $rows]
        }
    }
    return [join $lines \n]
}

proc compare::main {root argv} {
    if {[llength $argv] != 1} { error "usage: compare.tcl OUTPUT.rst" }
    set corners [dict keys [otrchar::read_corners [file join $root signoff otr.limits.toml]]]
    set text [compare::document $root $corners]
    set path [lindex $argv 0]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    puts "compare: wrote $path"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $root $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
