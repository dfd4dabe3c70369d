set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char cells.tcl]
namespace eval compare { variable cells $otrchar::cells }
source [file join $root char kitref.tcl]

namespace eval compare {
    variable slew 0.0966          ;# ns
    variable load_per_drive 0.039 ;# pF
}

# LIBERTY
# Figures are printed in the library's own units, so every file must state these.

proc compare::library {path} {
    set library [views::library $path]
    set group [dict get $library group]
    foreach {name key factor wanted} {time_unit ps 1000 1ns capacitive_load_unit ff 1000 "1, pf"
        leakage_power_unit nw 0.001 1pW voltage_unit v 1 1V} {
        if {[dict get $library units $key] == $factor} continue
        if {$name eq "capacitive_load_unit"} {
            set unit [join [views::complex $group $name $path] ", "]
        } else {
            set unit [views::optional $group $name]
        }
        error "$path: $name is '$unit', not $wanted"
    }
    return $library
}

# A table at one input slew and load: {value offgrid}. A table between grid
# points is interpolated bilinearly, as timing tools do.
proc compare::figure {library group label slew load} {
    set table [views::table $library $group $label]
    return [list [views::lookup $table $slew $load] [views::off_grid $table $slew $load]]
}

# The greater of two figures, with its own off-grid mark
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
proc compare::timing {library cell output related kind table slew load} {
    set best ""
    foreach timing [views::children [views::pin $library $cell $output] timing] {
        if {[views::optional $timing related_pin] ne $related} continue
        if {[compare::arc_kind [views::optional $timing timing_type]] ne $kind} continue
        foreach group [views::children $timing $table] {
            set label "cell $cell pin $output timing from $related $table"
            set best [compare::greater $best [compare::figure $library $group $label $slew $load]]
        }
    }
    return $best
}

# Energy per output edge from the power groups of one pin without a when
# condition, or of all where each has one; the greatest where several remain.
proc compare::energy {library cell output related edge slew load} {
    set plain {}
    set conditional {}
    foreach power [views::children [views::pin $library $cell $output] internal_power] {
        if {[views::optional $power related_pin] ne $related} continue
        if {[views::optional $power when] eq ""} { lappend plain $power } else { lappend conditional $power }
    }
    set best ""
    foreach power [expr {[llength $plain] ? $plain : $conditional}] {
        foreach group [views::children $power ${edge}_power] {
            set label "cell $cell pin $output internal_power of $related ${edge}_power"
            set best [compare::greater $best [compare::figure $library $group $label $slew $load]]
        }
    }
    return $best
}

proc compare::leakage {library cell} {
    set group [views::cell $library $cell]
    return [list [views::number $group cell_leakage_power [views::where $library $group "cell $cell"]] 0]
}

# A three-state output must state its capacitance; a two-state one that
# states none is returned as "".
proc compare::output_cap {library cell output} {
    set pin [views::pin $library $cell $output]
    if {[views::optional $pin capacitance] eq "" && [views::optional $pin three_state] eq ""} { return "" }
    return [list [views::number $pin capacitance [views::where $library $pin "cell $cell pin $output"]] 0]
}

# ROWS
# One row per figure: {label edge scale ours kitref published}, the last
# three as the figure procedures give them.

proc compare::rows {cell kitcell files slew load {corner ""}} {
    set libraries [lmap path $files { compare::library $path }]
    set cell_names [list $cell $kitcell $kitcell]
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
                foreach library $libraries name $cell_names {
                    lappend figures [compare::timing $library $name $output $pin $kind $table $slew $load]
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
            foreach library $libraries name $cell_names {
                lappend figures [compare::energy $library $name $output $pin $edge $slew $load]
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
    foreach library $libraries name $cell_names {
        lappend figures [compare::leakage $library $name]
    }
    lappend rows [list "Leakage, mean of states (pW)" "" 1.0 {*}$figures]
    set figures {}
    foreach library $libraries name $cell_names {
        lappend figures [compare::output_cap $library $name $output]
    }

    # Our two files hold every figure but a two-state output's capacitance.
    foreach row $rows {
        lassign $row label edge - mine theirs
        foreach figure [list $mine $theirs] library [lrange $libraries 0 1] name [lrange $cell_names 0 1] {
            if {$figure eq ""} { error "[dict get $library path]: $name has no figure for '$label' [string trim $edge]" }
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
    lassign [views::lef_size [file join $root lef $cell.lef] $cell] w h
    lassign [views::lef_size $kitlef $kitcell] kw kh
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
        set revision [views::optional [dict get [compare::library $path] group] revision]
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
        set library [compare::library [lindex $published 0]]
        set group [views::cell $library $kitcell]
        set area [views::number $group area [views::where $library $group "cell $kitcell"]]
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
