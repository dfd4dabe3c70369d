upvar 0 otr::T T

otr::outputs Z

# GATES
# An crosses the middle on the P3 lines of slots 5, 6, 9 and 10, and TE_B on
# the P2 lines: slots 4 and 11 carry it from the bottom zone to the top one.
otr::tall_gates {
    1  {nb L  pb U}
    2  {nb U  pt UT}
    3  {nb U  nt UT}
    4  {nb L  m {U UT}  nt LT}
    5  {nb U}
    6  {nb U}
    7  {nb L  m UT  nt LT}
    8  {nb L  m UT  nt LT}
    9  {nb U}
    10 {nb {U UT}}
    11 {nb L  m {U UT}  nt LT}
    12 {nb L  nt LT}
    13 {nb L  pb U  nt LT}
}

# CONTACT COLUMNS
# nb: tel 0, rails 1 3 7 11, An 2, nmidl 4 6 8 10 12, Z 5 9 13. pb: VDD 0 2
# 13, An 1, tel 12. Merged: VDD 3 7 11, pmid 4 6 8 10, Z 5 9. pt: VDD 1, teu
# 2. nt: teu 2, rails 3 7 11, nmidu 4 6 8 10 12, Z 5 9 13. Columns under a
# Z, pmid or An bar keep to the rows clear of it. Column 1 of nb is narrow
# to leave room for the An via beside it.
foreach {c rows} {0 {0 1} 2 {0 1} 3 {0 1} 4 0 5 {0 1} 6 0 7 0 8 0 9 {0 1} 10 0 11 0 12 0 13 {0 1}} {
    otr::contacts nb $c $rows
}
otr::contacts nb 1 0 -narrow
foreach {c rows} {0 {0 1} 1 {0 1} 2 1 12 1 13 1} { otr::contacts pb $c $rows }
foreach {c rows} {3 {0 1 2 3 4} 4 1 5 {0 3 4} 6 1 7 {2 3} 8 1 9 {0 3 4} 10 1 11 {0 1 2 3 4}} {
    otr::contacts m $c $rows
}
foreach {c rows} {1 {0 1} 2 {0 1}} { otr::contacts pt $c $rows }
foreach {c rows} {2 {0 1} 3 {0 1} 4 1 5 {0 1} 6 1 7 1 8 1 9 {0 1} 10 1 11 1 12 1 13 {0 1}} {
    otr::contacts nt $c $rows
}

set half [expr {$T(cnt) / 2.0}]
set col_half [expr {$half + $T(m1_end)}]
set pad_w2 [expr {$T(pad_w) / 2.0}]
set pad_h2 [expr {$T(pad_h) / 2.0}]
set via_m1 [expr {$T(via1) / 2.0 + $T(m1_via)}]
set via_m2 [expr {$T(via1) / 2.0 + $T(m2_via_end)}]
# Via1 cuts of two nets side by side stay more than 0.22 um apart: Magic's
# GDS reader joins cuts at that spacing into one via array, which shorts the
# nets in extraction.
set m2_pitch [expr {$T(m2_w) + $T(m2_space) + $otr::grid}]
set top [otr::y top]
set mid [otr::y vdd]
foreach name {nb0 nb1 pb0 pb1 m0 m1 m4 pt0 pt1 nt0 nt1 L U LT UT} { set $name [otr::y $name] }

# A and TE_B each get a vertical Metal2 landing of the least area, because
# the An strap crosses the A pads and the router needs a place for its via.
set landing [expr {ceil($T(m2_area) / $T(m2_w) / $otr::grid - 1e-6) * $otr::grid}]

# RAILS
foreach c {3 7 11} { otr::col_m1 $c 0 [expr {$nb0 + $half}] }
otr::m1 [expr {[otr::cx 1] - $half}] 0 [expr {[otr::cx 1] + $half}] [expr {$nb0 + $half + $T(m1_end)}]
foreach c {0 2 13} { otr::col_m1 $c [expr {$pb1 - $half}] $mid }
otr::col_m1 1 $mid [expr {$pt0 + $half}]
foreach c {3 7 11} { otr::col_m1 $c [expr {$nt1 - $half}] $top }

# STACK NODES
# The bus via of column 4 sits off the column, a Metal2 space right of the
# tel riser.
set rail_in [expr {$T(rail_w) / 2.0 + $T(m1_space)}]
set y_nbus [expr {$rail_in + $T(m1_via_end) + $T(via1) / 2.0}]
set y_tbus [expr {$top - $y_nbus}]
set x_tel [expr {[otr::sx 3] + $pad_w2 + $T(m1_space) + $via_m1}]
set x_tel [expr {ceil($x_tel / $otr::grid - 1e-6) * $otr::grid}]
set x_bus [expr {$x_tel + $m2_pitch}]
foreach c {4 6 8 10 12} { otr::col_m1 $c $rail_in [expr {$nb0 + $half}] }
otr::via1 $x_bus $y_nbus v v
foreach c {6 8 10 12} { otr::via1 [otr::cx $c] $y_nbus v h }
otr::m2h [expr {$x_bus - $T(m2_w) / 2.0}] [expr {[otr::cx 12] + $via_m2}] $y_nbus
foreach c {4 6 8 10 12} {
    otr::col_m1 $c [expr {$nt1 - $half}] [expr {$top - $rail_in}]
    otr::via1 [otr::cx $c] $y_tbus v h
}
otr::m2h [expr {[otr::cx 4] - $via_m2}] [expr {[otr::cx 12] + $via_m2}] $y_tbus
otr::m1 [expr {[otr::cx 4] - $col_half}] [expr {$m1 - $half}] [expr {[otr::cx 10] + $col_half}] [expr {$m1 + $half}]

# OUTPUT
# Each half joins its Z columns on Metal1 bars and reaches the merged strip on
# Metal2, whose columns join the halves through the diffusion under the rail.
set y_track [expr {$U + $pad_h2 + $T(m1_space) + $half}]
foreach {y a b} [list $nb1 5 13 $m0 5 9 $m4 5 9 $nt0 5 13] {
    otr::m1 [expr {[otr::cx $a] - $col_half}] [expr {$y - $half}] [expr {[otr::cx $b] + $col_half}] [expr {$y + $half}]
}
set y_zn [expr {$L - $pad_h2 - $T(m1_space) - $via_m1}]
set y_zm [expr {$y_track + $half + $T(m1_space) + $via_m1}]
foreach c {5 9} {
    otr::via1 [otr::cx $c] $y_zn h v
    otr::via1 [otr::cx $c] $y_zm h v
    otr::m2v [otr::cx $c] $y_zn $y_zm
}
set y_zt [expr {$LT + $pad_h2 + $T(m1_space) + $via_m1}]
otr::via1 [otr::cx 5] $m4 h v
otr::via1 [otr::cx 5] $y_zt h v
otr::m2v [otr::cx 5] $m4 $y_zt

# TEL
# tel leaves column 0 under the An via on Metal2 beside the rail and rises
# to the stack gates at L; its p leg at the right end takes a second riser.
set x_left [expr {$T(m2_space) + $T(m2_w) / 2.0}]
otr::col_m1 0 [expr {$y_nbus - $via_m2}] $nb1
otr::via1 $x_left $y_nbus v v
otr::m2h [expr {$x_left - $T(m2_w) / 2.0}] [expr {$x_tel + $T(m2_w) / 2.0}] $y_nbus
otr::m2v $x_tel $y_nbus $L
otr::via1 $x_tel $L v v
otr::pad_bar 4 12 L
otr::via1 [otr::sx 12] $L v v
otr::via1 [otr::cx 12] $pb1 v v
# The lone pb contact runs up towards the rail to meet the M1.d area rule.
otr::col_m1 12 $pb1 [expr {$mid - $T(rail_w) / 2.0 - $T(m1_space)}]
otr::m2 [expr {[otr::sx 12] - $T(m2_w) / 2.0}] [expr {$L - $via_m2}] [expr {[otr::cx 12] + $T(m2_w) / 2.0}] [expr {$L + $via_m2}]
otr::m2v [otr::cx 12] $L $pb1

# TEU
otr::col_m1 2 $LT $nt1
otr::m1 [expr {[otr::cx 2] - $col_half}] [expr {$LT - $pad_h2}] [expr {[otr::sx 12] + $pad_w2}] [expr {$LT + $pad_h2}]
set y_pteu [expr {($pt0 + $pt1) / 2.0}]
otr::via1 [otr::cx 2] $y_pteu v v
otr::via1 [otr::cx 2] $LT v v
otr::m2v [otr::cx 2] $y_pteu $LT

# TE_B
# Slot 1 joins the slot 4 line on a Metal2 jog over the A pads, and the pb
# leg of slot 13 takes TE_B from the slot 11 line; the top zone joins the
# P2 lines and the top inverter.
set x_teb [expr {$x_tel - $m2_pitch}]
otr::pad_bar 1 3 L
otr::via1 $x_teb $L v v
otr::m2v $x_teb [expr {$U - $T(m2_w) / 2.0 - $landing}] $U
otr::m2h [expr {$x_teb - $T(m2_w) / 2.0}] [expr {[otr::sx 4] + $T(m2_w) / 2.0}] $U
otr::via1 [otr::sx 4] $U v v
otr::pad_bar 11 13 U
otr::pad_bar 2 8 UT
set y_tebt [expr {$UT - $via_m2 - $T(m2_space) - $T(m2_w) / 2.0}]
foreach slot {8 11} {
    otr::via1 [otr::sx $slot] $UT v v
    otr::m2v [otr::sx $slot] $y_tebt $UT
}
otr::m2h [expr {[otr::sx 8] - $T(m2_w) / 2.0}] [expr {[otr::sx 11] + $T(m2_w) / 2.0}] $y_tebt

# A
otr::pad_bar 1 3 U
otr::via1 [otr::sx 1] $U v v
otr::m2v [otr::sx 1] [expr {$U - $landing / 2.0}] [expr {$U + $landing / 2.0}]

# AN
# The An drains meet on a Metal1 track over the U pads. The nb drain climbs on
# Metal2 as far left as the slot 1 and 2 contacts allow, a Metal2 pitch left
# of the TE_B jog; the fifth N2 leg of each half is reached on Metal2.
set x_an [expr {$x_teb - $m2_pitch}]
set y_an [expr {$y_nbus + $T(m2_w) / 2.0 + $T(m2_space) + $via_m2}]
set y_pan [expr {($pb0 + $pb1) / 2.0}]
otr::via1 $x_an $y_an v v
otr::via1 [otr::cx 1] $y_pan v h
otr::m2v $x_an $y_an [expr {$y_pan + $T(m2_w) / 2.0}]
otr::m2h [otr::cx 1] [expr {$x_an + $T(m2_w) / 2.0}] $y_pan
set x_anr [expr {[otr::cx 12] + $m2_pitch}]
set y_anr [expr {$U + $pad_h2 + $T(m1_space) + $via_m1}]
otr::m1 [expr {[otr::cx 1] - $col_half}] [expr {$y_track - $half}] [expr {$x_anr + $via_m2}] [expr {$y_track + $half}]
foreach {a b} {5 6 9 10} {
    otr::m1 [expr {[otr::sx $a] - $pad_w2}] [expr {$U - $pad_h2}] [expr {[otr::sx $b] + $pad_w2}] $y_track
}
otr::via1 $x_anr $y_anr h v
otr::via1 $x_anr $L v v
otr::m2v $x_anr $L $y_anr
otr::via1 [otr::sx 10] $UT v v
otr::via1 [otr::sx 13] $LT v v
otr::m2v [otr::sx 10] $UT $LT
otr::m2h [expr {[otr::sx 10] - $T(m2_w) / 2.0}] [expr {[otr::sx 13] + $T(m2_w) / 2.0}] $LT

# PINS
set w [otr::width]
set r [expr {$T(rail_w) / 2.0}]
otr::pin VSS ground 0 [expr {-$r}] $w $r
otr::pin VSS ground 0 [expr {$top - $r}] $w [expr {$top + $r}]
otr::pin VDD power 0 [expr {$mid - $r}] $w [expr {$mid + $r}]
otr::pin Z signal [expr {[otr::cx 5] - $col_half}] [expr {$nb1 - $half}] [expr {[otr::cx 13] + $col_half}] [expr {$nb1 + $half}]
otr::pin A signal [expr {[otr::sx 1] - $pad_w2}] [expr {$U - $pad_h2}] [expr {[otr::sx 3] + $pad_w2}] [expr {$U + $pad_h2}]
otr::pin TE_B signal [expr {[otr::sx 1] - $pad_w2}] [expr {$L - $pad_h2}] [expr {[otr::sx 3] + $pad_w2}] [expr {$L + $pad_h2}]
