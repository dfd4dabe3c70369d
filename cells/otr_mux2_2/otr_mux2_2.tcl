upvar 0 otr::T T

otr::outputs X
otr::gates {3 L 4 L}

set half [expr {$T(cnt) / 2.0}]
set col_half [expr {$half + $T(m1_end)}]
set pad_w2 [expr {$T(pad_w) / 2.0}]
set pad_h2 [expr {$T(pad_h) / 2.0}]
set n0 [otr::y n0]
lassign [otr::contact_rows p 5] a0 a1
set c0 [lindex [otr::contact_rows p 3] 0]
set L [otr::y L]
set U [otr::y U]

# CONTACT COLUMNS
# The columns carry Sb (0), the rails (1, 5, 7, 9), the stack nodes (2, 4),
# xb (3) and X (6, 8). The output p device is 5 + 5 + 3 tracks; its 3-track
# leg has a strip of its own in slot 9, and slot 8 is empty in both rows.
# The p columns from 1 to 5 keep their lowest contact row free for the Sb
# track.
foreach c {0 1 2 3 4 5 6 7 8 9} { otr::contacts n $c 0 }
foreach {c rows} {0 {0 1} 1 1 2 1 3 1 4 1 5 1 6 {0 1} 7 1 8 0 9 0} {
    otr::contacts p $c $rows
}

# RAILS
set rail_in [expr {$T(rail_w) / 2.0 + $T(m1_space)}]
foreach c {1 5 7 9} { otr::col_m1 $c 0 [expr {$n0 + $half}] }
foreach c {1 5 7} { otr::col_m1 $c [expr {$a1 - $half}] $T(site_h) }
otr::col_m1 9 [expr {$c0 - $half}] $T(site_h)

# STACK NODES
# A stack node has a single contact, and its Metal1 is drawn towards the
# rail to meet the M1.d area rule.
foreach c {2 4} {
    otr::col_m1 $c $rail_in [expr {$n0 + $half}]
    otr::col_m1 $c [expr {$a1 - $half}] [expr {$T(site_h) - $rail_in}]
}

# OUTPUT
# X joins its columns above the n contacts and below the p contacts, and
# crosses between the rows on Metal1 in slot 8, which is empty in both rows.
# Column 8 reaches up to the 3-track leg's contact. The crossing is X's pin.
set x_track [expr {$n0 + $half + $T(m1_space) + $T(cnt) / 2.0}]
foreach c {6 8} { otr::col_m1 $c [expr {$n0 - $half}] [expr {$x_track + $half}] }
otr::m1 [expr {[otr::cx 6] - $col_half}] [expr {$x_track - $half}] \
    [expr {[otr::cx 8] + $col_half}] [expr {$x_track + $half}]
otr::m1 [expr {[otr::cx 6] - $col_half}] [expr {$a0 - $half}] \
    [expr {[otr::cx 8] + $col_half}] [expr {$a0 + $half}]
otr::col_m1 8 [expr {$a0 - $half}] [expr {$c0 + $half}]
set x_left [expr {[otr::sx 8] - $half}]
set x_right [expr {[otr::sx 8] + $half}]
otr::m1 $x_left [expr {$x_track - $half}] $x_right [expr {$a0 + $half}]

# SB
# The select inverter's output joins its rows on the left-edge strap, reaches
# the slot 2 n gate at L, and runs along the lowest p contact row to slot 5,
# where it drops to the p gate at U.
otr::col_m1 0 [expr {$n0 - $half}] [expr {$L + $pad_h2}]
otr::m1 [expr {[otr::cx 0] - $col_half}] [expr {$L - $pad_h2}] [expr {[otr::sx 2] + $pad_w2}] [expr {$L + $pad_h2}]
otr::m1 [expr {[otr::cx 0] - $col_half}] [expr {$a0 - $half}] [expr {[otr::sx 5] + $half}] [expr {$a0 + $half}]
otr::m1 [expr {[otr::sx 5] - $half}] $U [expr {[otr::sx 5] + $half}] $a0
otr::left_strap $L [expr {($a0 + $a1) / 2.0}]

# S
# Select joins its shared line in slot 1 and the p gate of slot 2 on one pad
# bar at U, and reaches the n gate of slot 5 on Metal2 at U.
otr::pad_bar 1 2 U
otr::via1 [otr::sx 2] $U h h
otr::via1 [otr::sx 5] $L h v
otr::m2h [otr::sx 2] [otr::sx 5] $U
otr::m2v [otr::sx 5] $L [expr {$U + $T(m2_w) / 2.0}]

# XB
# The inverted output node leaves column 3 on Metal2 below the n contacts and
# above the p contacts, and meets the output gates at slots 7 and 9.
set y_nbus [expr {$rail_in + $T(m1_via_end) + $T(via1) / 2.0}]
set y_pbus [expr {$T(site_h) - $y_nbus}]
otr::col_m1 3 $rail_in [expr {$n0 + $half}]
otr::col_m1 3 [expr {$a1 - $half}] [expr {$T(site_h) - $rail_in}]
otr::via1 [otr::cx 3] $y_nbus v h
otr::via1 [otr::cx 3] $y_pbus v h
otr::pad_bar 6 7 U
otr::via1 [otr::sx 7] $U h v
otr::via1 [otr::sx 9] $U h v
set bus_end [expr {[otr::cx 3] - $T(via1) / 2.0 - $T(m2_via_end)}]
otr::m2h $bus_end [otr::sx 9] $y_nbus
otr::m2h $bus_end [otr::sx 9] $y_pbus
otr::m2v [otr::sx 9] [expr {$y_nbus - $T(m2_w) / 2.0}] [expr {$y_pbus + $T(m2_w) / 2.0}]
otr::m2v [otr::sx 7] $U [expr {$y_pbus + $T(m2_w) / 2.0}]

# PIN ACCESS
# A0 and A1 sit between the xb strap below and the S strap above, 0.895 um
# apart, which leaves a router's Metal2 landing room. Each pad still gets its
# own Metal2 of the minimum area over a Via1, in its own PORT: without them
# the pin-access sweep took 112 CPU s in R0, with them 47 s.
set m2_bottom [expr {$y_nbus + $T(m2_w) / 2.0 + $T(m2_space)}]
set m2_top [expr {$U - $T(m2_w) / 2.0 - $T(m2_space)}]
set m2_half [expr {max($T(m2_w) / 2.0, ceil($T(m2_area) / ($m2_top - $m2_bottom) / 2.0 / $otr::grid - 1e-6) * $otr::grid)}]
foreach slot {3 4} {
    otr::via1 [otr::sx $slot] $L h v
    otr::m2 [expr {[otr::sx $slot] - $m2_half}] $m2_bottom [expr {[otr::sx $slot] + $m2_half}] $m2_top
}

# PINS
set w [otr::width]
set r [expr {$T(rail_w) / 2.0}]
otr::pin VSS ground 0 [expr {-$r}] $w $r
otr::pin VDD power 0 [expr {$T(site_h) - $r}] $w [expr {$T(site_h) + $r}]
otr::pin X signal $x_left [expr {$x_track - $half}] $x_right [expr {$a0 + $half}]
foreach {name slot level} {S 1 U A0 3 L A1 4 L} {
    set y [otr::y $level]
    otr::pin $name signal [expr {[otr::sx $slot] - $pad_w2}] [expr {$y - $pad_h2}] \
        [expr {[otr::sx $slot] + $pad_w2}] [expr {$y + $pad_h2}]
}
