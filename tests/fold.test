package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout template.tcl]
source [file join $root layout fold.tcl]
set cases [file join $root tests cases fold_reader]

proc fold_error {name} {
    set path [file join $::cases $name.fold]
    if {![catch {otr::read_fold $path} message]} {
        return "no error"
    }
    return [string map [list $path FILE] $message]
}

# GOOD FILES
test fold-good-1 {two legs per row, one strip each} -body {
    set fold [otr::read_fold [file join $cases good.fold]]
    list [dict get $fold cell] [otr::fold_slots $fold] [otr::fold_slot $fold n 2] [dict get $fold max]
} -result {inv 2 {leg N1 3 Y A VSS} {n 3 p 6}}

test fold-good-2 {a break separates legs of two sizes} -body {
    set fold [otr::read_fold [file join $cases break.fold]]
    list [otr::fold_slots $fold] [otr::fold_slot $fold n 2] [otr::fold_slot $fold p 3]
} -result {3 break {}}

test fold-good-2b {the slot count is the longer row, here p} -body {
    otr::fold_slots [otr::read_fold [file join $cases p_wider.fold]]
} -result 4

test fold-good-3 {the committed cells read} -body {
    lmap cell {otr_einvn_4 otr_mux2_2} {
        otr::fold_slots [otr::read_fold [file join $root cells $cell $cell.fold]]
    }
} -result {13 9}

# BAD FILES
test fold-bad-1 {missing file} -body { fold_error nothing_here } -result {FILE: cannot read the fold file}
test fold-bad-2 {legs of a strip must meet on one net} -body { fold_error open_chain } \
    -result {FILE:6: leg N1 starts on Q but N1 ends on Y}
test fold-bad-3 {two sizes in one strip} -body { fold_error two_sizes } \
    -result {FILE:6: legs N1 and N2 of sizes 2 and 4 share a strip}
test fold-bad-4 {leg one track past the row maximum} -body { fold_error over_max } \
    -result {FILE:5: leg N1 of size 4 outside 2 .. 3}
test fold-bad-5 {leg one track under the least size} -body { fold_error under_min } \
    -result {FILE:5: leg N1 of size 1 outside 2 .. 3}
test fold-bad-6 {size that is no whole number of tracks} -body { fold_error fraction } \
    -result {FILE:5: '2.5' is no whole number of tracks}
test fold-bad-7 {leg line with a field missing} -body { fold_error short_leg } \
    -result {FILE:5: 'leg' takes 5 fields, not 4}
test fold-bad-8 {unknown row} -body { fold_error unknown_row } -result {FILE:4: unknown row 'q'}
test fold-bad-9 {garbled line} -body { fold_error garbled } -result "FILE:5: cannot parse 'leg N1 3 VSS \{A Y'"
test fold-bad-10 {unknown line} -body { fold_error unknown_line } -result {FILE:5: unknown line 'finger'}
test fold-bad-11 {Sn + Sp one track over the budget} -body { fold_error over_budget } \
    -result {Sn + Sp = 10 is over the budget of 9 tracks}
test fold-bad-12 {row without its max line} -body { fold_error no_max_p } \
    -result {FILE: no max line for row p}

# DOUBLE HEIGHT
test fold-double-1 {one merged leg between breaks of both p rows} -body {
    set fold [otr::read_fold [file join $cases double.fold]]
    list [otr::fold_slots $fold] [otr::fold_slot $fold m 2] [otr::fold_slot $fold pt 2] [dict get $fold max]
} -result {3 {leg P1 13 VDD A Y} break {nb 3 pb 5 pt 4 nt 3}}
test fold-double-2 {the slot order of otr_ebufn_8 reads} -body {
    otr::fold_slots [otr::read_fold [file join $root cells otr_ebufn_8 otr_ebufn_8.order]]
} -result 13
test fold-double-bad-1 {merged leg in the first slot} -body { fold_error merged_first } \
    -result {FILE: merged leg P1 takes slot 1, the first of the cell}
test fold-double-bad-2 {row pb ends with the merged block} -body { fold_error merged_no_after } \
    -result {FILE: row pb holds no slot after the merged block at slot 2}
test fold-double-bad-3 {a p leg under the merged leg} -body { fold_error merged_on_leg } \
    -result {FILE: row pb holds leg P0 at merged slot 2}
test fold-double-bad-4 {merged leg one track past both p rows and the zone} -body { fold_error merged_size } \
    -result {FILE:16: leg P1 of size 16 outside 10 .. 15}
test fold-double-bad-5 {Snb + Spb one track over the budget} -body { fold_error double_budget } \
    -result {Sn + Sp = 10 is over the budget of 9 tracks}
test fold-double-bad-6 {unknown row} -body { fold_error double_unknown_row } \
    -result {FILE:14: unknown row 'pm'}

cleanupTests
