upvar 0 otr::T T

otr::outputs X
otr::gates {2 U 8 L 9 L}

set half [expr {$T(cnt) / 2.0}]
set col_half [expr {$half + $T(m1_end)}]
set pad_w2 [expr {$T(pad_w) / 2.0}]
set pad_h2 [expr {$T(pad_h) / 2.0}]
set n0 [otr::y n0]
lassign [otr::contact_rows p 5] a0 a1
lassign [otr::contact_rows p 6] b0 b1 b2
set c0 [lindex [otr::contact_rows p 3] 0]
set L [otr::y L]
set U [otr::y U]

# CONTACT COLUMNS
# The columns carry X (1, 3), the rails (2, 4, 6, 10 and p 0), Sb (5), the
# stack nodes (7, 9) and xb (8). The output p device is 5 + 5 + 3 tracks;
# its 3-track leg has a strip of its own in slot 1, and slot 1 of the n row
# and slot 2 of the p row are empty. The p stack keeps its lowest contact
# row free for the Sb track.
foreach c {1 2 3 4 5 7 8 9 10} { otr::contacts n $c 0 }
otr::contacts n 6 0 -narrow
foreach {c rows} {0 0 1 0 2 1 3 {0 1} 4 1 5 {0 1} 6 {1 2} 7 {1 2} 8 {1 2} 9 {1 2} 10 {1 2}} {
    otr::contacts p $c $rows
}

# RAILS
foreach c {2 4 10} { otr::col_m1 $c 0 [expr {$n0 + $half}] }
otr::m1 [expr {[otr::cx 6] - $half}] 0 [expr {[otr::cx 6] + $half}] [expr {$n0 + $half + $T(m1_end)}]
otr::col_m1 0 [expr {$c0 - $half}] $T(site_h)
foreach c {2 4} { otr::col_m1 $c [expr {$a1 - $half}] $T(site_h) }
foreach c {6 10} { otr::col_m1 $c [expr {$b1 - $half}] $T(site_h) }

# STACK NODES
# An n stack node has a single contact, and its Metal1 is drawn down towards
# the rail to meet the M1.d area rule.
set rail_in [expr {$T(rail_w) / 2.0 + $T(m1_space)}]
foreach c {7 9} { otr::col_m1 $c $rail_in [expr {$n0 + $half}] }

# OUTPUT
# X joins its columns above the n contacts and below the p contacts, and
# crosses between the rows on Metal2 at column 0. In the p row the bar runs
# under the single contact of column 0 (VDD), and column 1 reaches up to the
# 3-track leg's contact. The strap's p via sits 0.06 um below the bar, clear
# of column 0's Metal1.
set x_track [expr {$n0 + $half + $T(m1_space) + $T(cnt) / 2.0}]
foreach c {1 3} { otr::col_m1 $c [expr {$n0 - $half}] [expr {$x_track + $half}] }
otr::m1 [expr {[otr::cx 0] - $col_half}] [expr {$x_track - $half}] \
    [expr {[otr::cx 3] + $col_half}] [expr {$x_track + $half}]
otr::m1 [expr {[otr::cx 0] - $col_half}] [expr {$a0 - $half}] \
    [expr {[otr::cx 3] + $col_half}] [expr {$a0 + $half}]
otr::col_m1 1 [expr {$a0 - $half}] [expr {$c0 + $half}]
set y_xn [expr {($n0 + $x_track) / 2.0}]
set y_xp [expr {$a0 - 0.06}]
otr::left_strap $y_xn $y_xp

# SB
# Slot 6 is the break between the output strips and the 6-track p stack. The
# select inverter's output runs up through it, clear of the slot 5 gate pad,
# then right at L to the slot 7 n gate and along the lowest p contact row of
# the stack to the slot 10 p gate.
set sb_left [expr {[otr::sx 5] + $pad_w2 + $T(m1_space)}]
set sb_left [expr {ceil($sb_left / $otr::grid - 1e-6) * $otr::grid}]
set sb_right [expr {$sb_left + $T(cnt)}]
otr::m1 $sb_left [expr {$n0 - $half}] $sb_right [expr {$b0 + $half}]
otr::m1 $sb_left [expr {$L - $pad_h2}] [expr {[otr::sx 7] - $pad_w2}] [expr {$L + $pad_h2}]
otr::col_m1 5 [expr {$b0 - $half}] [expr {$a0 + $half}]
otr::m1 [expr {[otr::cx 5] - $col_half}] [expr {$b0 - $half}] \
    [expr {[otr::sx 10] + $half}] [expr {$b0 + $half}]
otr::m1 [expr {[otr::sx 10] - $half}] $U [expr {[otr::sx 10] + $half}] $b0

# XB
# The inverted output node leaves column 8 on Metal2 below the n contacts and
# above the p contacts, and meets the output gates at slot 2.
set y_nbus [expr {$rail_in + $T(m1_via_end) + $T(via1) / 2.0}]
set y_pbus [expr {$T(site_h) - $y_nbus}]
otr::col_m1 8 $rail_in [expr {$n0 + $half}]
otr::col_m1 8 [expr {$b1 - $half}] [expr {$T(site_h) - $rail_in}]
otr::via1 [otr::cx 8] $y_nbus v h
otr::via1 [otr::cx 8] $y_pbus v h
otr::pad_bar 1 4 U
otr::via1 [otr::sx 2] $U h v
otr::m2h [otr::sx 2] [otr::cx 8] $y_nbus
otr::m2h [otr::sx 2] [otr::cx 8] $y_pbus
otr::m2v [otr::sx 2] [expr {$y_nbus - $T(m2_w) / 2.0}] [expr {$y_pbus + $T(m2_w) / 2.0}]

# S
# Select reaches the p gate of slot 7 and the n gate of slot 10 on Metal2 at U.
otr::via1 [otr::sx 5] $U h h
otr::via1 [otr::sx 7] $U h h
otr::via1 [otr::sx 10] $L h v
otr::m2h [otr::sx 5] [otr::sx 10] $U
otr::m2v [otr::sx 10] $L [expr {$U + $T(m2_w) / 2.0}]

# PIN ACCESS
# A0 and A1 sit between the xb strap below and the S strap above, 0.715 um
# apart, which is too short for a router's Metal2 patch of the minimum area.
# Each pad gets its own Metal2 of that area, to be reached from Metal3.
set m2_bottom [expr {$y_nbus + $T(m2_w) / 2.0 + $T(m2_space)}]
set m2_top [expr {$U - $T(m2_w) / 2.0 - $T(m2_space)}]
set m2_half [expr {ceil($T(m2_area) / ($m2_top - $m2_bottom) / 2.0 / $otr::grid - 1e-6) * $otr::grid}]
foreach slot {8 9} {
    otr::via1 [otr::sx $slot] $L h v
    otr::m2 [expr {[otr::sx $slot] - $m2_half}] $m2_bottom [expr {[otr::sx $slot] + $m2_half}] $m2_top
}

# PINS
set w [otr::width]
set r [expr {$T(rail_w) / 2.0}]
otr::pin VSS ground 0 [expr {-$r}] $w $r
otr::pin VDD power 0 [expr {$T(site_h) - $r}] $w [expr {$T(site_h) + $r}]
otr::pin X signal [expr {[otr::cx 0] - $col_half}] [expr {$a0 - $half}] \
    [expr {[otr::cx 3] + $col_half}] [expr {$a0 + $half}]
foreach {name slot level} {S 5 U A0 8 L A1 9 L} {
    set y [otr::y $level]
    otr::pin $name signal [expr {[otr::sx $slot] - $pad_w2}] [expr {$y - $pad_h2}] \
        [expr {[otr::sx $slot] + $pad_w2}] [expr {$y + $pad_h2}]
}
