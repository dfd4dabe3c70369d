upvar 0 otr::T T

otr::outputs Z
otr::gates

# CONTACT COLUMNS
# The enable inverter's strips end at column 1, and slot 2 is empty in both
# rows. From column 2 the stacks share their columns: rails 2 6 10, stack
# nodes 3 5 7 9 11 (and pmid 13), Z 4 8 12.
foreach {c rows} {0 {0 1} 1 {0 1} 2 0 3 0 4 {0 1} 5 0 6 0 7 0 8 {0 1} 9 0 10 0 11 0 12 {0 1}} {
    otr::contacts n $c $rows
}
foreach {c rows} {0 0 1 0 2 1 3 1 4 {0 1} 5 1 6 1 7 1 8 {0 1} 9 1 10 1 11 1 12 {0 1} 13 1} {
    otr::contacts p $c $rows
}
set half [expr {$T(cnt) / 2.0}]
set col_half [expr {$half + $T(m1_end)}]
set n0 [otr::y n0]
set n1 [otr::y n1]
set p0 [otr::y p0]
set p1 [otr::y p1]
set L [otr::y L]
set U [otr::y U]
set y_inv [lindex [otr::contact_rows p 2] 0]

# RAILS
foreach c {1 2 6 10} { otr::col_m1 $c 0 [expr {$n0 + $half}] }
otr::col_m1 1 [expr {$y_inv - $half}] $T(site_h)
foreach c {2 6 10} { otr::col_m1 $c [expr {$p1 - $half}] $T(site_h) }

# STACK NODES
set rail_in [expr {$T(rail_w) / 2.0 + $T(m1_space)}]
set y_nbus [expr {$rail_in + $T(m1_via_end) + $T(via1) / 2.0}]
set y_pbus [expr {$T(site_h) - $y_nbus}]
foreach c {3 5 7 9 11} {
    otr::col_m1 $c $rail_in [expr {$n0 + $half}]
    otr::via1 [otr::cx $c] $y_nbus v h
}
# The last via of the p bus takes its Metal2 end caps up and down, to keep
# the bus a Metal2 space and a half width inside the right edge.
foreach c {3 5 7 9 11 13} {
    otr::col_m1 $c [expr {$p1 - $half}] [expr {$T(site_h) - $rail_in}]
    otr::via1 [otr::cx $c] $y_pbus v [expr {$c == 13 ? "v" : "h"}]
}
set bus_end [expr {$T(via1) / 2.0 + $T(m2_via_end)}]
otr::m2h [expr {[otr::cx 3] - $bus_end}] [expr {[otr::cx 11] + $bus_end}] $y_nbus
otr::m2h [expr {[otr::cx 3] - $bus_end}] [expr {[otr::cx 13] + $T(via1) / 2.0 + $T(m2_via)}] $y_pbus

# OUTPUT
# Z joins its columns above the n contacts and below the p contacts, out to
# slot 13, where it crosses between the rows on Metal2: the gate pads leave
# no Metal1 track between the rows. Its pin is the n row's bar. The p via
# sits 0.03 um below the bar, clear of column 13's Metal1.
set x_z [otr::sx 13]
set hv [expr {$T(via1) / 2.0}]
set z_right [expr {$x_z + $hv + $T(m1_via_end)}]
set z_left [expr {[otr::cx 4] - $col_half}]
otr::m1 $z_left [expr {$n1 - $half}] $z_right [expr {$n1 + $half}]
otr::m1 $z_left [expr {$p0 - $half}] $z_right [expr {$p0 + $half}]
set y_zp [expr {$p0 - 0.03}]
otr::via1 $x_z $n1 h v
otr::via1 $x_z $y_zp h v
otr::m2v $x_z $n1 $y_zp

# TE
# The inverter's output reaches the n enable gates at L on Metal1 and the p
# row on the left-edge strap.
otr::col_m1 0 [expr {$n0 - $half}] [expr {$L + $T(pad_h) / 2.0}]
otr::m1 [expr {[otr::cx 0] - $col_half}] [expr {$L - $T(pad_h) / 2.0}] \
    [expr {[otr::sx 12] + $T(pad_w) / 2.0}] [expr {$L + $T(pad_h) / 2.0}]
otr::left_strap $L $y_inv
# The single contact of the 2-track p strip takes its Metal1 up towards the
# rail for the M1.d area rule.
otr::col_m1 0 [expr {$y_inv - $half}] [expr {$T(site_h) - $rail_in}]

# TE_B
# The slot 1 pad reaches over the empty slot 2. The strap sits just clear of
# the A via pads at U.
foreach {a b} {1 2 4 5 8 9 12 13} { otr::pad_bar $a $b U }
set y_teb [expr {$U + $T(via1) / 2.0 + $T(m2_via_end) + $T(m2_space) + $T(m2_w) / 2.0}]
set teb_vias [list [otr::cx 1] [otr::cx 4] [otr::cx 8] [otr::sx 12]]
foreach x $teb_vias {
    otr::via1 $x $U h v
    otr::m2v $x $U $y_teb
}
otr::m2h [expr {[lindex $teb_vias 0] - $T(m2_w) / 2.0}] [expr {[lindex $teb_vias end] + $T(m2_w) / 2.0}] $y_teb

# A
otr::pad_bar 3 3 U
foreach {a b} {6 7 10 11} { otr::pad_bar $a $b U }
set a_vias [list [otr::sx 3] [otr::cx 6] [otr::cx 10]]
foreach x $a_vias {
    otr::via1 $x $U h v
    otr::m2v $x $U $L
}
otr::m2h [expr {[lindex $a_vias 0] - $T(m2_w) / 2.0}] [expr {[lindex $a_vias end] + $T(m2_w) / 2.0}] $L

# PINS
set w [otr::width]
set r [expr {$T(rail_w) / 2.0}]
otr::pin VSS ground 0 [expr {-$r}] $w $r
otr::pin VDD power 0 [expr {$T(site_h) - $r}] $w [expr {$T(site_h) + $r}]
otr::pin Z signal $z_left [expr {$n1 - $half}] $z_right [expr {$n1 + $half}]
otr::pin A signal [expr {[otr::sx 6] - $T(pad_w) / 2.0}] [expr {$U - $T(pad_h) / 2.0}] \
    [expr {[otr::sx 7] + $T(pad_w) / 2.0}] [expr {$U + $T(pad_h) / 2.0}]
otr::pin TE_B signal [expr {[otr::sx 1] - $T(pad_w) / 2.0}] [expr {$U - $T(pad_h) / 2.0}] \
    [expr {[otr::sx 2] + $T(pad_w) / 2.0}] [expr {$U + $T(pad_h) / 2.0}]
