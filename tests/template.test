package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout template.tcl]

# CELL WIDTH
# N slots need (N + 1) P in whole sites of 0.48 um. 11 slots need 6.12 um and
# take 13 sites, while 12 slots need 6.63 um, just past 13 sites (6.24 um).
test width-1 {11 slots fit 13 sites} -body { otr::cell_width 11 } -result 6.240
test width-2 {12 slots need 14 sites} -body { otr::cell_width 12 } -result 6.720
test width-3 {(N + 1) P exactly on a site edge takes no extra site} -body {
    # 15 slots: 16 x 0.51 = 8.16 = 17 x 0.48
    otr::width_sites 15
} -result 17

# ROW MAXIMA
test sizes-1 {Sn 4 and Sp 5 fit} -body { otr::check_sizes 4 5 } -result {}
test sizes-2 {Sn 3 and Sp 6 fit} -body { otr::check_sizes 3 6 } -result {}
test sizes-3 {Sn 5 is past Sn max} -body { otr::check_sizes 5 4 } -returnCodes error \
    -result {n row maximum 5 outside 2 .. 4}
test sizes-4 {Sp 7 is past Sp max} -body { otr::check_sizes 2 7 } -returnCodes error \
    -result {p row maximum 7 outside 2 .. 6}
test sizes-5 {Sn + Sp 10 is over the budget} -body { otr::check_sizes 4 6 } -returnCodes error \
    -result {Sn + Sp = 10 is over the budget of 9 tracks}
test sizes-6 {Sn 1 is under the least leg} -body { otr::check_sizes 1 6 } -returnCodes error \
    -result {n row maximum 1 outside 2 .. 4}

# STRIPS AND CONTACTS
test strip-1 {4-track n strip from the n edge} -body { otr::strip_y n 4 } -result {0.590 1.310}
test strip-2 {5-track p strip down from the p edge} -body { otr::strip_y p 5 } -result {2.280 3.180}
test strip-3 {unknown row} -body { otr::strip_y x 4 } -returnCodes error -result {unknown row 'x'}
test contacts-1 {two contact rows in a 4-track strip} -body { otr::contact_rows n 4 } -result {0.780 1.120}
test contacts-2 {one contact row in a 2-track strip} -body { otr::contact_rows n 2 } -result 0.770
test contacts-3 {three contact rows in a 6-track strip} -body { otr::contact_rows p 6 } -result {2.300 2.640 2.980}

# GATE CONTACTS
# Between a 4-track n strip and a 5-track p strip the stacked contacts keep
# Cnt.e to both strips and leave 0.23 um of poly and Metal1 between them.
test pads-1 {L contact 0.22 um above the n strip} -body { otr::pad_y L 4 5 } -result 1.530
test pads-2 {U contact 0.22 um below the p strip} -body { otr::pad_y U 4 5 } -result 2.060
test pads-3 {stacked pads clear Gat.b and M1.b at the budget} -body {
    variable otr::T
    set gap [expr {[otr::pad_y U 4 5] - [otr::pad_y L 4 5] - $otr::T(pad_h)}]
    expr {$gap >= 0.18 - 1e-9}
} -result 1

# DOUBLE HEIGHT
# Rows nb, pb, pt and nt take their edges at 0.59, 3.24, 4.32 and 6.97 um. A
# merged leg fills the 6-track zone and splits the rest between the p rows,
# the lower row taking the larger half.
test double-strip-1 {each row of the double template from its edge} -body {
    lmap {row size} {nb 4 pb 5 pt 5 nt 4} { otr::strip_y $row $size }
} -result {{0.590 1.310} {2.340 3.240} {4.320 5.220} {6.250 6.970}}
test double-strip-2 {merged leg of 13 tracks with p rows of 5} -body {
    otr::strip_y m 13 5 5
} -result {2.520 4.860}
test double-strip-3 {a merged strip needs both p maxima} -body { otr::strip_y m 13 } -returnCodes error \
    -result {a merged strip needs the greatest sizes of rows pb and pt}
test merged-split-1 {13 tracks with p rows of 5: 4 below the zone, 3 above} -body {
    otr::merged_split 13 5 5
} -result {4 3}
test merged-split-2 {a short upper row takes no more than its maximum} -body {
    otr::merged_split 14 6 2
} -result {6 2}
test merged-split-3 {one track past both p rows and the zone} -body { otr::merged_split 17 5 5 } \
    -returnCodes error -result {merged leg of size 17 outside 10 .. 16}
test merged-split-4 {one track under two least legs and the zone} -body { otr::merged_split 9 5 5 } \
    -returnCodes error -result {merged leg of size 9 outside 10 .. 16}
test merged-rows-1 {two rows each side of the rail, 0.22 um clear of its Metal1, one under it} -body {
    otr::contact_rows m 13 5 5
} -result {2.920 3.260 3.780 4.300 4.640}
test double-pads-1 {gate contacts 0.22 um from the strip beside them} -body {
    lmap {row size} {nb 4 pb 5 pt 5 nt 4} { otr::pad_beside $row $size }
} -result {1.530 2.120 5.440 6.030}

# GATE LINES
# otr::gates picks each slot's lines and levels; otr::gate is replaced by a
# recorder, so no layout is drawn.
source [file join $root layout fold.tcl]
proc gate_calls {fold levels} {
    set ::calls {}
    rename otr::gate otr::gate_drawn
    proc otr::gate {row slot level} { lappend ::calls [list $row $slot $level] }
    set otr::C(fold) $fold
    set otr::C(nslots) [otr::fold_slots $fold]
    set code [catch {otr::gates $levels} message]
    rename otr::gate {}
    rename otr::gate_drawn otr::gate
    if {$code} { error $message }
    return $::calls
}
set gate_fold [dict create rows [dict create \
    n {{leg N1 3 X xb VSS} {leg N2 3 VSS S Sb} {leg N3 3 VSS xb X} {}} \
    p {{leg P1 5 X xb VDD} {leg P2 5 VDD Sb pb} {break} {leg P3 5 VDD xb X}}]]
test gates-1 {shared lines at U, n lines at L and p lines at U} -body {
    gate_calls $gate_fold {}
} -result {{np 1 U} {n 2 L} {p 2 U} {n 3 L} {p 4 U}}
test gates-2 {a level moves a shared line} -body {
    gate_calls $gate_fold {1 L}
} -result {{np 1 L} {n 2 L} {p 2 U} {n 3 L} {p 4 U}}
test gates-3 {a slot with two gate lines takes no level} -body {
    gate_calls $gate_fold {2 U}
} -returnCodes error -result {slot 2 has no shared gate line and takes no level}
test gates-4 {a slot with a line in one row takes no level} -body {
    gate_calls $gate_fold {3 U}
} -returnCodes error -result {slot 3 has no shared gate line and takes no level}

cleanupTests
