package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases fold]
set otrfold [file join $root engine bin otrfold]
lappend auto_path [file join $root engine]
package require otrfold

# otrfold as a command, {code output}
proc run {args} {
    set code [catch {exec [info nameofexecutable] $::otrfold {*}$args 2>@1} output]
    return [list $code $output]
}

proc field {output key} {
    if {![regexp -line "^$key (.*)$" $output - value]} { return "no $key line" }
    return $value
}

# Area against a worked optimum
proc against_optimum {name optimum} {
    lassign [run --case [file join $::cases $name.case]] code output
    if {$code} { return "failed: $output" }
    set area [field $output area]
    if {$area < $optimum} { return "area $area, below the exact optimum $optimum" }
    if {$area > $optimum} { return "area $area, above the exact optimum $optimum" }
    return "exact optimum $optimum, iterations [field $output iterations], [field $output state]"
}

# PAPER CASES
test engine-table1 {Table I, AND2 with the wire term} -body {
    lassign [run --case [file join $cases table1.case]] code output
    list $code [regexp -all -inline -line {^fold .*$} $output] [field $output area] [field $output state]
} -result {0 {{fold p1 2x4} {fold p2 2x4} {fold p3 5x4} {fold n1 2x3} {fold n2 2x3} {fold n3 4x3}} 9 optimal}

test engine-fig4 {Fig. 4, AOI33 pull-down} -body {
    lassign [run --case [file join $cases fig4.case]] code output
    list $code [field $output area] [field $output state]
} -result {0 13 optimal}

# ECC CASES
# Without the ECC term every case would fold below its exact optimum. The
# case files work out both numbers. The trail bound holds the first three in
# one solve, and the fourth splits a cluster, so it needs a correction cut.
test engine-ecc-1 {two Eulerian components of one size} -body {
    against_optimum ecc_pairs 9
} -result {exact optimum 9, iterations 1, optimal}
test engine-ecc-2 {two pairs of parallel legs} -body {
    against_optimum ecc_two_loops 5
} -result {exact optimum 5, iterations 1, optimal}
test engine-ecc-3 {an open chain beside an Eulerian loop} -body {
    against_optimum ecc_odd_and_loop 4
} -result {exact optimum 4, iterations 1, optimal}
test engine-ecc-4 {an underestimate hidden in the row that is not the widest} -body {
    against_optimum two_rows 9
} -result {exact optimum 9, iterations 2, optimal}

# WIRE SOLVE
# At the proved 7 slots the wire term prefers b-c as 3 + 3, whose exact area
# is 8; the wire solve must cut that folding and return 4 + 2.
test engine-wire-1 {the wire solve never returns a folding above the proved area} -body {
    lassign [run --case [file join $cases wire_split.case]] code output
    list $code [regexp -all -inline -line {^fold .*$} $output] [field $output area] \
        [field $output iterations] [field $output state] [field $output wire]
} -result {0 {{fold t1 2x4} {fold t2 1x2 1x4} {fold t3 2x4}} 7 3 optimal optimal}
test engine-wire-2 {the returned folding of wire_split takes exactly 7 slots} -body {
    set problem [otrfold::read_case [file join $cases wire_split.case]]
    set result [otrfold::fold $problem [makeDirectory wire_split]]
    dict get [otrfold::exact $problem [dict get $result legs]] area
} -result 7

# CUTS
# A correction cut holds for every leg vector whose legs stay within the
# pieces found, not only for the one found. Row n: a-b 8 to 12, b-c 6, c-d 8.
# The cut made from a-b 2x4 and c-d 2x4 must also give 3x4 and 2x4 their
# break, and must let b-c join the pieces.
proc flexible_problem {} {
    return [dict create rows n sizes {n {2 4}} same 1 diff 1 budget "" wire 0 \
        transistors [list \
            [dict create name t1 row n source a gate g1 drain b min 8 max 12] \
            [dict create name t2 row n source b gate g2 drain c min 6 max 6] \
            [dict create name t3 row n source c gate g3 drain d min 8 max 8]]]
}
proc breaks_with_cut {legs fixed} {
    set problem [flexible_problem]
    set cuts [otrfold::support_cuts $problem $legs {b_n_4 0} {}]
    set lp [otrfold::model $problem $cuts area]
    set lines {}
    dict for {name value} $fixed { lappend lines " fix_$name: $name = $value" }
    set lp [string map [list "Subject To\n" "Subject To\n[join $lines \n]\n"] $lp]
    lassign [otrfold::solve $lp [makeDirectory cut_[llength $cuts]_[join [dict values $fixed] _]]] status values
    list [llength $cuts] $status [expr {round([dict get $values b_n_4])}] [expr {round([dict get $values area])}]
}
test engine-cut-1 {the cut gives the found vector its exact breaks} -body {
    breaks_with_cut {0 {4 2} 1 {3 2} 2 {4 2}} {l_0_4 2 l_1_4 0 l_2_4 2}
} -result {1 optimal 1 8}
test engine-cut-2 {the same cut holds for another vector of that support} -body {
    breaks_with_cut {0 {4 2} 1 {3 2} 2 {4 2}} {l_0_4 3 l_1_4 0 l_2_4 2}
} -result {1 optimal 1 9}
test engine-cut-3 {a vector of another support is not held by it} -body {
    breaks_with_cut {0 {4 2} 1 {3 2} 2 {4 2}} {l_0_4 2 l_1_4 1 l_2_4 2}
} -result {1 optimal 0 7}

# ITERATION LIMIT
test engine-iterations-1 {a run that reaches the iteration limit says so and is not optimal} -body {
    lassign [run --case [file join $cases two_rows.case] --iterations 1] code output
    list $code [field $output state] [regexp -line {^otrfold: the iteration limit 1 was reached$} $output]
} -result {0 limit 1}
test engine-iterations-3 {two iterations prove the same case} -body {
    lassign [run --case [file join $cases two_rows.case] --iterations 2] code output
    list $code [field $output state] [field $output area]
} -result {0 optimal 9}
test engine-iterations-2 {the limit is a count} -body {
    lassign [run --case [file join $cases two_rows.case] --iterations many] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {otrfold: --iterations takes a value}}

# LIMITS
test engine-nodes-1 {a node-limited solve is never optimal} -body {
    lassign [run --case [file join $cases nodes.case] --nodes 1] code output
    list $code [field $output state]
} -result {0 limit}
test engine-nodes-2 {the same case solves to optimal without the limit} -body {
    lassign [run --case [file join $cases nodes.case]] code output
    list $code [field $output state]
} -result {0 optimal}

# BAD INPUT
proc bad {name} {
    set path [file join $::cases bad $name.case]
    lassign [run --case $path] code output
    return "$code [string map [list $path FILE] [lindex [split $output \n] 0]]"
}
test engine-bad-1 {width that is no whole number of tracks} -body { bad fraction } \
    -result {1 otrfold: FILE:6: width '4.5' is no whole number of tracks}
test engine-bad-2 {interval with min above max} -body { bad min_above_max } \
    -result {1 otrfold: FILE:6: width interval 6 .. 5 has min above max}
test engine-bad-3 {interval below the least leg size} -body { bad below_least } \
    -result {1 otrfold: FILE:6: width interval 1 .. 1 lies below the least leg size 2 of row n}
test engine-bad-4 {unknown row} -body { bad unknown_row } \
    -result {1 otrfold: FILE:6: unknown row 'q'}
test engine-bad-5 {garbled line} -body { bad garbled } \
    -result "1 otrfold: FILE:6: cannot parse 't n1 n a \{g b 4 4'"
test engine-bad-6 {missing field} -body { bad missing_field } \
    -result {1 otrfold: FILE:6: 't' takes 7 fields, not 6}
test engine-bad-7 {missing file} -body {
    lassign [run --case [file join $cases nothing.case]] code output
    list $code [string match "*nothing.case: cannot read the file" [lindex [split $output \n] 0]]
} -result {1 1}
test engine-bad-12 {width with a leading zero, which Tcl would read as octal} -body { bad leading_zero } \
    -result {1 otrfold: FILE:6: width '010' has a leading zero}
test engine-bad-13 {width with a hex prefix} -body { bad hex } \
    -result {1 otrfold: FILE:6: width '0x8' is no whole number of tracks}
test engine-bad-14 {one transistor name twice} -body { bad twice } \
    -result {1 otrfold: FILE:8: transistor n1 is given twice, first at line 6}
test engine-bad-15 {an interval that no legs can meet} -body { bad no_legs } \
    -result {1 otrfold: FILE:6: no legs of 4 to 4 tracks sum to 5 .. 7, so n1 cannot be folded}
test engine-bad-16 {a zero width} -body { bad zero_width } \
    -result {1 otrfold: FILE:6: width interval 0 .. 4 of n1 starts below one track}
test engine-bad-17 {a bridge narrower than a break} -body { bad narrow_bridge } \
    -result {1 otrfold: FILE: gap diff 1 below gap same 2 is not modelled}
test engine-bad-18 {an empty file} -body { bad empty } \
    -result {1 otrfold: FILE: no case in the file, only comments and blank lines}
test engine-bad-19 {a file of comments} -body { bad comments } \
    -result {1 otrfold: FILE: no case in the file, only comments and blank lines}
test engine-bad-20 {a merge of an unknown row} -body { bad merge_unknown } \
    -result {1 otrfold: FILE:6: unknown row 'px'}
test engine-bad-21 {a merge of two n rows} -body { bad merge_n_rows } \
    -result {1 otrfold: FILE:6: row nb is no p row; only p rows merge}
test engine-bad-22 {a row merged twice} -body { bad merge_twice } \
    -result {1 otrfold: FILE:7: a row is merged twice}
test engine-bad-23 {an unknown row in a transistor's row list} -body { bad row_list } \
    -result {1 otrfold: FILE:10: unknown row 'px'}
test engine-bad-24 {a budget over an unknown row} -body { bad budget_row } \
    -result {1 otrfold: FILE:9: unknown row 'pq'}
test engine-bad-25 {a size line for a merged row} -body { bad merge_size } \
    -result {1 otrfold: FILE:7: merged row m takes its sizes from the rows it merges}
test engine-bad-26 {a budget over a merged row} -body { bad budget_merged } \
    -result {1 otrfold: FILE:9: merged row m has no budget of its own}
test engine-bad-27 {a width one track past the limit} -body { bad wide } \
    -result {1 otrfold: FILE:6: width 2001 of n1 is above the limit of 2000 tracks}
test engine-bad-28 {a second size line for one row} -body { bad size_twice } \
    -result {1 otrfold: FILE:3: 'size n' is given twice, first at line 2}
test engine-bad-29 {a row named twice in rows} -body { bad rows_twice } \
    -result {1 otrfold: FILE:1: row n is named twice}
test engine-bad-30 {no slot between strips of one size} -body { bad gap_same_zero } \
    -result {1 otrfold: FILE:3: gap same 0 is below one slot and lets strips on different nets touch}
test engine-bad-31 {no slot between sizes} -body { bad gap_diff_zero } \
    -result {1 otrfold: FILE:4: gap diff 0 is below one slot and lets strips on different nets touch}
test engine-bad-32 {a braced net of two words} -body { bad braced_net } \
    -result {1 otrfold: FILE:6: net 'Z A' is not a plain name (a letter or underscore, then letters, digits and underscores)}
test engine-bad-33 {a braced transistor name} -body { bad braced_name } \
    -result {1 otrfold: FILE:6: transistor 'n 1' is not a plain name (a letter or underscore, then letters, digits and underscores)}
test engine-bad-34 {a braced row name} -body { bad braced_row } \
    -result {1 otrfold: FILE:1: row 'n x' is not a plain name (a letter or underscore, then letters, digits and underscores)}
test engine-bad-35 {a merged row name with a dash} -body { bad merge_name } \
    -result {1 otrfold: FILE:6: row 'm-1' is not a plain name (a letter or underscore, then letters, digits and underscores)}
test engine-bad-36 {a net that starts with a digit} -body { bad digit_net } \
    -result {1 otrfold: FILE:7: net '1a' is not a plain name (a letter or underscore, then letters, digits and underscores)}
test engine-bad-39 {a second rows line} -body { bad rows_line_twice } \
    -result {1 otrfold: FILE:2: 'rows' is given twice, first at line 1}
test engine-bad-40 {a second gap same line} -body { bad gap_twice } \
    -result {1 otrfold: FILE:5: 'gap same' is given twice, first at line 3}
test engine-bad-41 {a second wire line} -body { bad wire_twice } \
    -result {1 otrfold: FILE:6: 'wire' is given twice, first at line 5}
test engine-empty-row-1 {a row without transistors adds nothing} -body {
    lassign [run --case [file join $cases empty_row.case]] code output
    list $code [field $output area] [field $output state] [regexp -line {^row p: $} $output]
} -result {0 2 optimal 1}

test engine-bad-8 {no highs on the PATH} -body {
    set code [catch {exec env PATH=/nonexistent [info nameofexecutable] $otrfold --case [file join $cases table1.case] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {otrfold: highs is not on the PATH}}
test engine-bad-9 {a solver status other than optimal, infeasible or a limit} -body {
    catch {otrfold::read_solution [file join $cases bad unbounded.sol]} message
    string map [list [file join $cases bad] DIR] $message
} -result {DIR/unbounded.sol: solver status 'Unbounded'}
test engine-bad-10 {a solution file that does not parse} -body {
    catch {otrfold::read_solution [file join $cases bad garbled.sol]} message
    string map [list [file join $cases bad] DIR] $message
} -result {DIR/garbled.sol:9: cannot parse 'l_0_2 one'}
test engine-bad-11 {a schematic width off the track grid} -body {
    set dir [makeDirectory cellroot]
    file mkdir [file join $dir layout] [file join $dir cells otr_bad]
    file copy -force [file join $root layout template.tcl] [file join $dir layout]
    file copy -force [file join $cases cellroot cells otr_bad otr_bad.spice] [file join $dir cells otr_bad]
    catch {otrfold::read_cell $dir otr_bad} message
    string map [list $dir ROOT] $message
} -result {ROOT/cells/otr_bad/otr_bad.spice:3: w=0.74u of N0 is no whole number of 0.18 um tracks}

# Schematic of a test cell, read in a root of its own
proc cell_problem {cell} {
    set dir [makeDirectory cellroot_$cell]
    file mkdir [file join $dir layout] [file join $dir cells $cell]
    file copy -force [file join $::root layout template.tcl] [file join $dir layout]
    file copy -force [file join $::cases cellroot cells $cell $cell.spice] [file join $dir cells $cell]
    if {[catch {otrfold::read_cell $dir $cell} result]} { return [string map [list $dir ROOT] $result] }
    return [lmap t [dict get $result transistors] { list [dict get $t name] [dict get $t min] }]
}
test engine-bad-37 {a schematic width one track past the limit} -body { cell_problem otr_wide } \
    -result {ROOT/cells/otr_wide/otr_wide.spice:4: width 2001 of P0 is above the limit of 2000 tracks}
test engine-bad-38 {a schematic net with braces} -body { cell_problem otr_braced } \
    -result {ROOT/cells/otr_braced/otr_braced.spice:3: net 'A{1}' is not a plain name (a letter or underscore, then letters, digits and underscores)}

# INPUT LIMITS
# Values just inside the limits above are accepted. A transistor at the
# width limit, taken as legs of one track, gives the chain builder the most
# legs that one transistor can have.
test engine-limit-1 {a schematic width at the limit} -body { cell_problem otr_broad } \
    -result {{N0 4} {P0 2000}}
test engine-limit-2 {a width at the limit folds to 2000 legs} -body {
    lassign [run --case [file join $cases limits wide.case]] code output
    regexp -line {^row n: (.*)$} $output - slots
    list $code [regexp -all -inline -line {^fold .*$} $output] [field $output area] [field $output state] [llength $slots] [lsort -unique $slots]
} -result {0 {{fold n1 2000x1}} 2000 optimal 2000 n1/1}
test engine-limit-3 {one empty slot between strips} -body {
    lassign [run --case [file join $cases limits gap.case]] code output
    list $code [regexp -line {^row n: n\d/4 \| n\d/4$} $output] [field $output area] [field $output state]
} -result {0 1 3 optimal}

# DOUBLE HEIGHT
# The case files work out each optimum. A merged strip spans pb, pt and the
# zone between them, and both rows keep an empty slot on each side of it.
proc folds {output} {
    return [regexp -all -inline -line {^fold .*$} $output]
}
test engine-double-1 {merging pays: 6x18 across the middle, 8 slots against 9} -body {
    lassign [run --case [file join $cases double pays.case]] code output
    list $code [folds $output] [field $output area] [field $output state]
} -result {0 {{fold p1 m:6x18} {fold n1 2x2} {fold n2 2x2}} 8 optimal}
test engine-double-2 {merging does not pay: the pads would double the width} -body {
    lassign [run --case [file join $cases double loses.case]] code output
    list $code [folds $output] [field $output area] [field $output state]
} -result {0 {{fold p1 pb:2x6 pt:2x6} {fold n1 2x2} {fold n2 2x2}} 2 optimal}
test engine-double-3 {every p leg merged keeps both side slots, 4 slots where the edge would give 2} -body {
    lassign [run --case [file join $cases double all_merged.case]] code output
    list $code [field $output area] [field $output state] \
        [regexp -line {^row pb: \| \| \| \|$} $output] [regexp -line {^row m: \| p1/15 p1/15$} $output]
} -result {0 4 optimal 1 1}
test engine-double-5 {own strips on both sides of the merged block, 6 slots} -body {
    against_optimum double/order_slot 6
} -result {exact optimum 6, iterations 1, optimal}
test engine-double-4 {a merged size needs the greatest legs of both p rows} -body {
    # n1 1x4 would leave pb 5 tracks, and 18 needs 6 + 6
    set problem [otrfold::read_case [file join $cases double pays.case]]
    set lp [otrfold::model $problem {} area]
    list [regexp -line {^ max_m_18: - 12 u_m_18 \+ x_pb \+ x_pt >= 0$} $lp] \
        [regexp -line {^ x_pt <= 6$} $lp] [regexp -line {^ budget_1: x_nb \+ x_pb <= 9$} $lp]
} -result {1 1 1}

# Rows files of a double-height cell
proc rows_error {name} {
    set dir [makeDirectory rows_$name]
    file mkdir [file join $dir layout] [file join $dir cells otr_two]
    file copy -force [file join $::root layout template.tcl] [file join $dir layout]
    file copy -force [file join $::cases cellroot cells otr_two otr_two.spice] [file join $dir cells otr_two]
    file copy -force [file join $::cases cellroot rows $name.rows] [file join $dir cells otr_two otr_two.rows]
    if {![catch {otrfold::read_cell $dir otr_two} message]} { return "no error" }
    string map [list $dir ROOT] $message
}
test engine-rows-1 {an n device in a p row} -body { rows_error n_in_p } \
    -result {ROOT/cells/otr_two/otr_two.rows:2: N0 is a sg13_lv_nmos and cannot take row pb}
test engine-rows-2 {a transistor with no line} -body { rows_error missing } \
    -result {ROOT/cells/otr_two/otr_two.spice:3: N0 has no line in ROOT/cells/otr_two/otr_two.rows}
test engine-rows-3 {a line of no transistor} -body { rows_error stranger } \
    -result {ROOT/cells/otr_two/otr_two.rows:3: N9 is no transistor of otr_two}
test engine-rows-4 {an unknown row} -body { rows_error unknown } \
    -result {ROOT/cells/otr_two/otr_two.rows:1: unknown row 'pm'}
test engine-rows-5 {a good rows file splits a p device over pb, pt and m} -body {
    set dir [makeDirectory rows_good]
    file mkdir [file join $dir layout] [file join $dir cells otr_two]
    file copy -force [file join $root layout template.tcl] [file join $dir layout]
    file copy -force [file join $cases cellroot cells otr_two otr_two.spice] [file join $dir cells otr_two]
    file copy -force [file join $cases cellroot rows good.rows] [file join $dir cells otr_two otr_two.rows]
    set problem [otrfold::read_cell $dir otr_two]
    list [dict get $problem rows] [dict get $problem merges] [dict get $problem sizes m] \
        [lmap t [dict get $problem transistors] { list [dict get $t name] [dict get $t row] }]
} -result {{nb pb pt nt} {{m pb pt 6}} {10 18} {{N0 nb} {P0 pb} {P0 pt} {P0 m}}}

# CHAINS
# Legs placed once, shared nets, exact slots
proc chain_faults {name} {
    set problem [otrfold::read_case [file join $::cases $name.case]]
    set folder [makeDirectory chains_$name]
    set legs [dict get [otrfold::fold $problem $folder] legs]
    set rows [otrfold::chains $problem $legs]
    set exact [dict get [otrfold::exact $problem $legs] rows]
    set faults [merge_faults $problem $rows]
    set placed [dict create]
    dict for {row slots} $rows {
        if {[dict exists $exact $row] && [llength $slots] != [dict get $exact $row]} {
            lappend faults "row $row: [llength $slots] slots, exactly [dict get $exact $row]"
        }
        set last ""
        foreach slot $slots {
            if {[lindex $slot 0] ne "leg"} { set last ""; continue }
            lassign $slot - t size left - right
            if {$last ne "" && $last ne $left} { lappend faults "row $row: $t starts on $left after $last" }
            set last $right
            dict lappend placed $t $size
        }
    }
    set want [dict create]
    set k 0
    foreach t [dict get $problem transistors] {
        foreach {s count} [dict get $legs $k] { dict lappend want [dict get $t name] {*}[lrepeat $count $s] }
        incr k
    }
    dict for {name sizes} $want {
        set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : {}}]
        if {[lsort -integer $sizes] ne [lsort -integer $got]} { lappend faults "$name: legs $got, folded $sizes" }
    }
    return $faults
}

# A merged block keeps a slot of both its rows on each side, and those rows
# are empty under it.
proc merge_faults {problem rows} {
    set faults {}
    foreach m [otrfold::merges $problem] {
        lassign $m merged a b
        if {![dict exists $rows $merged]} continue
        set block [dict get $rows $merged]
        set slots [lsearch -all -index 0 $block leg]
        set first [lindex $slots 0]
        set last [lindex $slots end]
        if {$first < 1} { lappend faults "row $merged: the merged block takes the first slot" }
        foreach row [list $a $b] {
            set own [dict get $rows $row]
            if {[llength $own] <= $last + 1} { lappend faults "row $row: no slot after the merged block" }
            foreach k $slots {
                if {[lindex $own $k 0] ne "break"} { lappend faults "row $row: slot [expr {$k + 1}] under the merged block is no break" }
            }
        }
    }
    return $faults
}
foreach {number name} {1 table1 2 fig4 3 ecc_pairs 4 two_rows 5 wire_split
                        6 double/pays 7 double/loses 8 double/all_merged} {
    test engine-chains-$number "chains of $name" -body [list chain_faults $name] -result {}
}

# EXACT AREA
# The cell is as wide as its widest row. Row n holds x-y of 12 tracks and row
# p x-y of 10.
proc two_row_problem {} {
    return [dict create rows {n p} sizes {n {2 4} p {2 4}} same 1 diff 1 budget "" wire 0 \
        transistors [list \
            [dict create name a row n source x gate g drain y min 12 max 12] \
            [dict create name b row p source x gate g drain y min 10 max 10]]]
}
# Row n takes 3 legs of 4 in one trail (3 slots), row p 5 legs of 2 in one
# trail (5 slots).
test engine-exact-1 {the p row is the widest} -body {
    set e [otrfold::exact [two_row_problem] {0 {4 3} 1 {2 5}}]
    list [dict get $e rows] [dict get $e area]
} -result {{n 3 p 5} 5}
# Row n takes 6 legs of 2 in one closed trail (6 slots), row p 2 legs of 4
# and one of 2 with a bridge (4 slots).
test engine-exact-2 {the n row is the widest} -body {
    set e [otrfold::exact [two_row_problem] {0 {2 6} 1 {2 1 4 2}}]
    list [dict get $e rows] [dict get $e area]
} -result {{n 6 p 4} 6}

# LIBRARY CELLS
# Whether the committed fold files equal the folds made here is left to
# signoff's rebuilt check.
test engine-cells-1 {every library cell folds to state optimal} -body {
    set dir [makeDirectory folds]
    set result {}
    foreach cell {otr_einvn_4 otr_mux2_2 otr_ebufn_8} {
        lassign [run $cell --out $dir] code output
        lappend result $code [regexp {state optimal} $output] [file exists [file join $dir $cell.fold]]
    }
    set result
} -result {0 1 1 0 1 1 0 1 1}

# SOLVER LOG
test engine-log-1 {the solver log stays in the run folder} -setup {
    set folder [makeDirectory log_run]
    set caller [pwd]
    cd [makeDirectory log_caller]
} -body {
    otrfold::fold [otrfold::read_case [file join $cases ecc_two_loops.case]] $folder
    list [file exists HiGHS.log] [file exists [file join $folder iteration1 solver.log]]
} -cleanup {
    cd $caller
} -result {0 1}

cleanupTests
