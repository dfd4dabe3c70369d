upvar 0 otr::T T

otr::outputs Z
otr::gates

# CONTACT COLUMNS
# TE 0, rails 1 5 9, stack nodes 2 4 6 8 10 and pmid 12, Z 3 7 11
foreach {c rows} {0 {0 1} 1 {0 1} 2 0 3 {0 1} 4 0 5 0 6 0 7 {0 1} 8 0 9 0 10 0 11 {0 1}} {
    otr::contacts n $c $rows
}
foreach {c rows} {0 {0 1} 1 {0 1} 2 1 3 {0 1} 4 1 5 1 6 1 7 {0 1} 8 1 9 1 10 1 11 {0 1} 12 1} {
    otr::contacts p $c $rows
}
set half [expr {$T(cnt) / 2.0}]
set n0 [otr::y n0]
set n1 [otr::y n1]
set p0 [otr::y p0]
set p1 [otr::y p1]
set L [otr::y L]
set U [otr::y U]

# RAILS
foreach c {1 5 9} {
    otr::col_m1 $c 0 [expr {$n0 + $half}]
    otr::col_m1 $c [expr {$p1 - $half}] $T(site_h)
}

# STACK NODES
set rail_in [expr {$T(rail_w) / 2.0 + $T(m1_space)}]
set y_nbus [expr {$rail_in + $T(m1_via_end) + $T(via1) / 2.0}]
set y_pbus [expr {$T(site_h) - $y_nbus}]
foreach c {2 4 6 8 10} {
    otr::col_m1 $c $rail_in [expr {$n0 + $half}]
    otr::via1 [otr::cx $c] $y_nbus v h
}
# The last via of the p bus takes its Metal2 end caps up and down, to keep
# the bus a Metal2 space and a half width inside the right edge.
foreach c {2 4 6 8 10 12} {
    otr::col_m1 $c [expr {$p1 - $half}] [expr {$T(site_h) - $rail_in}]
    otr::via1 [otr::cx $c] $y_pbus v [expr {$c == 12 ? "v" : "h"}]
}
set bus_end [expr {$T(via1) / 2.0 + $T(m2_via_end)}]
otr::m2h [expr {[otr::cx 2] - $bus_end}] [expr {[otr::cx 10] + $bus_end}] $y_nbus
otr::m2h [expr {[otr::cx 2] - $bus_end}] [expr {[otr::cx 12] + $T(via1) / 2.0 + $T(m2_via)}] $y_pbus

# OUTPUT
# Z runs on Metal1 along the right side, clear of the slot 12 gate pad, and
# reaches the p row under the single contact of column 12.
set z_left [expr {[otr::sx 12] + $T(pad_w) / 2.0 + $T(m1_space)}]
set z_left [expr {ceil($z_left / $otr::grid - 1e-6) * $otr::grid}]
set z_right [expr {$z_left + $T(cnt)}]
set col_half [expr {$half + $T(m1_end)}]
otr::m1 [expr {[otr::cx 3] - $col_half}] [expr {$n1 - $half}] $z_right [expr {$n1 + $half}]
otr::m1 [expr {[otr::cx 3] - $col_half}] [expr {$p0 - $half}] $z_right [expr {$p0 + $half}]
otr::pin Z signal $z_left [expr {$n1 - $half}] $z_right [expr {$p0 + $half}]

# TE
otr::col_m1 0 [expr {$n0 - $half}] [expr {$L + $T(pad_h) / 2.0}]
otr::m1 [expr {[otr::cx 0] - $col_half}] [expr {$L - $T(pad_h) / 2.0}] \
    [expr {[otr::sx 10] + $T(pad_w) / 2.0}] [expr {$L + $T(pad_h) / 2.0}]
set y_pte [expr {($p0 + $p1) / 2.0}]
otr::left_strap $L $y_pte

# TE_B
foreach {a b} {1 2 5 6 9 10} { otr::pad_bar $a $b U }
# The TE_B strap sits just clear of the A via pads at U, as far from the pmid
# bus as it can, because pmid joins Z through the p A legs while A is low and
# every fF on it loads the bus when the driver is off.
set y_teb [expr {$U + $T(via1) / 2.0 + $T(m2_via_end) + $T(m2_space) + $T(m2_w) / 2.0}]
foreach c {1 5 9} {
    otr::via1 [otr::cx $c] $U h v
    otr::m2v [otr::cx $c] $U $y_teb
}
otr::m2h [expr {[otr::cx 1] - $T(m2_w) / 2.0}] [expr {[otr::cx 9] + $T(m2_w) / 2.0}] $y_teb

# A
foreach {a b} {3 4 7 8 11 12} { otr::pad_bar $a $b U }
foreach c {3 7 11} {
    otr::via1 [otr::cx $c] $U h v
    otr::m2v [otr::cx $c] $U $L
}
otr::m2h [expr {[otr::cx 3] - $T(m2_w) / 2.0}] [expr {[otr::cx 11] + $T(m2_w) / 2.0}] $L

# PINS
set w [otr::width]
set r [expr {$T(rail_w) / 2.0}]
otr::pin VSS ground 0 [expr {-$r}] $w $r
otr::pin VDD power 0 [expr {$T(site_h) - $r}] $w [expr {$T(site_h) + $r}]
otr::pin A signal [expr {[otr::sx 3] - $T(pad_w) / 2.0}] [expr {$U - $T(pad_h) / 2.0}] \
    [expr {[otr::sx 4] + $T(pad_w) / 2.0}] [expr {$U + $T(pad_h) / 2.0}]
otr::pin TE_B signal [expr {[otr::sx 1] - $T(pad_w) / 2.0}] [expr {$U - $T(pad_h) / 2.0}] \
    [expr {[otr::sx 2] + $T(pad_w) / 2.0}] [expr {$U + $T(pad_h) / 2.0}]
