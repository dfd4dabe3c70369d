namespace eval otr {
    variable T

    # TEMPLATE
    # The folding engine, layout/sites.tcl and the tests source this file in a
    # plain tclsh, so it must load without Magic. The gridded rules deck cannot
    # source it and keeps copies of the numbers it checks, which
    # tests/gridcheck.test holds to the values here.
    array set T {
        site_w      0.48
        site_h      3.78
        site        CoreSite
        pitch       0.51
        track       0.18
        gate_l      0.13
        leg_min     2
        sn_max      4
        sp_max      6
        s_budget    9
        strip_half  0.15
        break_slots 1
        n_edge      0.59
        p_edge      3.18
        rail_w      0.44
        tie_h       0.30
        nwell_lo    1.75
        nwell_hi    4.17
        nwell_ext   0.24
        psd_lo      1.76
        psd_hi      3.60
        psd_ext     0.07
        pad_w       0.315
        pad_h       0.30
    }

    # DOUBLE HEIGHT
    # Rows nb, pb, pt and nt from the bottom, VSS on both outer rails and VDD
    # on the middle one. A merged p strip crosses the zone between the p rows.
    array set T {
        double_site otr_DoubleSite
        pb_edge     3.24
        zone        6
        tap_clear   0.21
    }
    set T(double_h) [expr {2 * $T(site_h)}]

    # Metal1 window that otr::clear_columns wipes around a contact column
    set T(wipe_half)     0.20   ;# covers the generator's Metal1, 0.13 um either side
    set T(wipe_overhang) 0.10   ;# past the strip, where that Metal1 ends 0.07 um inside

    # KIT RULES USED FOR PLACEMENT
    array set T {
        cnt         0.16
        cnt_space   0.18
        act_cnt     0.07
        poly_cnt    0.07
        pcnt_act    0.14
        gate_ext    0.18
        m1_end      0.05
        m1_space    0.18
        m1_wide     0.22
        via1        0.19
        m1_via      0.01
        m1_via_end  0.05
        m2_via      0.005
        m2_via_end  0.05
        m2_w        0.20
        m2_space    0.21
        m2_area     0.144
    }

    variable grid 0.005
}

# GEOMETRY

proc otr::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc otr::fmt {value} {
    return [format %.3f [otr::snap $value]]
}

# Sites for N slots and both end columns
proc otr::width_sites {nslots} {
    variable T
    set need [expr {($nslots + 1) * $T(pitch)}]
    return [expr {int(ceil($need / $T(site_w) - 1e-9))}]
}

proc otr::cell_width {nslots} {
    variable T
    return [otr::fmt [expr {[otr::width_sites $nslots] * $T(site_w)}]]
}

proc otr::slot_x {k} {
    variable T
    return [otr::fmt [expr {$k * $T(pitch)}]]
}

proc otr::col_x {c} {
    variable T
    return [otr::fmt [expr {($c + 0.5) * $T(pitch)}]]
}

# Strip {bottom top} for legs of size s. A merged strip (row m) also needs the
# greatest sizes of rows pb and pt.
proc otr::strip_y {row size args} {
    variable T
    set h [expr {$size * $T(track)}]
    set pt_edge [expr {$T(pb_edge) + $T(zone) * $T(track)}]
    set nt_edge [expr {$T(double_h) - $T(n_edge)}]
    switch -- $row {
        n - nb { return [list [otr::fmt $T(n_edge)] [otr::fmt [expr {$T(n_edge) + $h}]]] }
        p  { return [list [otr::fmt [expr {$T(p_edge) - $h}]] [otr::fmt $T(p_edge)]] }
        pb { return [list [otr::fmt [expr {$T(pb_edge) - $h}]] [otr::fmt $T(pb_edge)]] }
        pt { return [list [otr::fmt $pt_edge] [otr::fmt [expr {$pt_edge + $h}]]] }
        nt { return [list [otr::fmt [expr {$nt_edge - $h}]] [otr::fmt $nt_edge]] }
        m {
            if {[llength $args] != 2} { error "a merged strip needs the greatest sizes of rows pb and pt" }
            lassign [otr::merged_split $size {*}$args] below above
            return [list [otr::fmt [expr {$T(pb_edge) - $below * $T(track)}]] \
                [otr::fmt [expr {$pt_edge + $above * $T(track)}]]]
        }
    }
    error "unknown row '$row'"
}

# Tracks {a b} that a merged leg of size s takes below the zone (into pb) and
# above it (into pt)
proc otr::merged_split {size pb pt} {
    variable T
    set need [expr {$size - $T(zone)}]
    set least [expr {2 * $T(leg_min)}]
    if {$need < $least || $need > $pb + $pt} {
        error "merged leg of size $size outside [expr {$least + $T(zone)}] .. [expr {$pb + $T(zone) + $pt}]"
    }
    set below [expr {min($pb, max($need - $pt, ($need + 1) / 2))}]
    return [list $below [expr {$need - $below}]]
}

proc otr::n_row {row} {
    return [expr {$row in {n nb nt}}]
}

# Contact rows of a strip, bottom first. The rows of a merged strip are the
# run below the middle rail, one row under the rail for a VDD column, and the
# run above it; otr::merged_runs tells them apart.
proc otr::contact_rows {row size args} {
    variable T
    if {$row eq "m"} {
        return [concat {*}[otr::merged_runs $size {*}$args]]
    }
    lassign [otr::strip_y $row $size] y0 y1
    set room [expr {$y1 - $y0 - 2 * $T(act_cnt)}]
    set pitch [expr {$T(cnt) + $T(cnt_space)}]
    set count [expr {int(floor(($room + $T(cnt_space)) / $pitch + 1e-9))}]
    set span [expr {$count * $T(cnt) + ($count - 1) * $T(cnt_space)}]
    set first [expr {($y0 + $y1 - $span) / 2.0 + $T(cnt) / 2.0}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [otr::fmt [expr {$first + $i * $pitch}]]
    }
    return $rows
}

# Contact rows {below rail above} of a merged strip. Each run packs against
# the rail, kept 0.22 um from it rather than 0.18 (M1.e beside a line wider
# than 0.3 um), so that a bar along a run may be longer than 1 um.
proc otr::merged_runs {size pb pt} {
    variable T
    lassign [otr::strip_y m $size $pb $pt] y0 y1
    set pitch [expr {$T(cnt) + $T(cnt_space)}]
    set hc [expr {$T(cnt) / 2.0}]
    set reach [expr {$T(rail_w) / 2.0 + $T(m1_wide) + $hc}]
    set mid $T(site_h)
    set below {}
    for {set y [expr {$mid - $reach}]} {$y - $hc >= $y0 + $T(act_cnt) - 1e-9} {set y [expr {$y - $pitch}]} {
        set below [linsert $below 0 [otr::fmt $y]]
    }
    set above {}
    for {set y [expr {$mid + $reach}]} {$y + $hc <= $y1 - $T(act_cnt) + 1e-9} {set y [expr {$y + $pitch}]} {
        lappend above [otr::fmt $y]
    }
    return [list $below [otr::fmt $mid] $above]
}

# Gate contact beside a strip, on the side of its gate zone
proc otr::pad_beside {row size} {
    variable T
    set off [expr {$T(pcnt_act) + $T(cnt) / 2.0}]
    lassign [otr::strip_y $row $size] y0 y1
    switch -- $row {
        n - nb - pt { return [otr::fmt [expr {$y1 + $off}]] }
        p - pb - nt { return [otr::fmt [expr {$y0 - $off}]] }
    }
    error "row '$row' has no gate zone beside it"
}

# Gate contact levels L (n) and U (p)
proc otr::pad_y {level sn sp} {
    switch -- $level {
        L { return [otr::pad_beside n $sn] }
        U { return [otr::pad_beside p $sp] }
    }
    error "unknown pad level '$level'"
}

proc otr::check_sizes {sn sp} {
    variable T
    if {$sn < $T(leg_min) || $sn > $T(sn_max)} {
        error "n row maximum $sn outside $T(leg_min) .. $T(sn_max)"
    }
    if {$sp < $T(leg_min) || $sp > $T(sp_max)} {
        error "p row maximum $sp outside $T(leg_min) .. $T(sp_max)"
    }
    if {$sn + $sp > $T(s_budget)} {
        error "Sn + Sp = [expr {$sn + $sp}] is over the budget of $T(s_budget) tracks"
    }
}

# MAGIC DRAWING
# Everything below runs inside Magic. Coordinates are in microns from the
# lower-left corner of the cell and are snapped to the 5 nm grid.

proc otr::setbox {x0 y0 x1 y1} {
    box [otr::fmt $x0]um [otr::fmt $y0]um [otr::fmt $x1]um [otr::fmt $y1]um
}

proc otr::rect {type x0 y0 x1 y1} {
    otr::setbox $x0 $y0 $x1 $y1
    paint $type
}

proc otr::wipe {type x0 y0 x1 y1} {
    otr::setbox $x0 $y0 $x1 $y1
    erase $type
}

proc otr::begin {fold} {
    variable T
    variable C
    set name [dict get $fold cell]
    set nslots [otr::fold_slots $fold]
    set max [dict get $fold max]
    set double [dict exists $max nb]
    if {$double} {
        otr::check_sizes [dict get $max nb] [dict get $max pb]
        otr::check_sizes [dict get $max nt] [dict get $max pt]
    } else {
        otr::check_sizes [dict get $max n] [dict get $max p]
    }
    array unset C
    array set C [list name $name nslots $nslots fold $fold double $double \
        width [otr::cell_width $nslots] legs {} outputs {}]
    dict for {row size} $max { set C(s$row) $size }
    if {$double} {
        set C(height) $T(double_h)
        set C(site) $T(double_site)
        set C(rows) {nb pb m pt nt}
        set C(sm) 0
        if {[dict exists $fold rows m]} {
            foreach slot [dict get $fold rows m] {
                if {[lindex $slot 0] eq "leg"} { set C(sm) [expr {max($C(sm), [lindex $slot 2])}] }
            }
        }
    } else {
        set C(height) $T(site_h)
        set C(site) $T(site)
        set C(rows) {n p}
    }
    units microns
    load ${name}_legs -silent
    box 0um 0um 0um 0um
}

# Strip {bottom top} of a leg of this cell
proc otr::leg_y {row size} {
    variable C
    if {$row eq "m"} { return [otr::strip_y m $size $C(spb) $C(spt)] }
    return [otr::strip_y $row $size]
}

# Contact rows of a leg of this cell
proc otr::leg_rows {row size} {
    variable C
    if {$row eq "m"} { return [otr::contact_rows m $size $C(spb) $C(spt)] }
    return [otr::contact_rows $row $size]
}

# Flatten legs, clear columns
proc otr::place_legs {} {
    variable C
    set name $C(name)
    select top cell
    flatten $name
    load $name -silent
    cellname delete ${name}_legs
    select clear
    otr::clear_columns
}

proc otr::width {} {
    variable C
    return $C(width)
}

# Rails, ties and well
proc otr::frame {} {
    variable C
    if {$C(double)} {
        otr::double_frame
    } else {
        otr::single_frame
    }
}

proc otr::single_frame {} {
    variable T
    variable C
    set w $C(width)
    set h $T(site_h)
    set r [expr {$T(rail_w) / 2.0}]
    set t [expr {$T(tie_h) / 2.0}]

    otr::rect psd 0 [expr {-$t}] $w $t
    otr::rect nsd 0 [expr {$h - $t}] $w [expr {$h + $t}]
    set sites [expr {int(round($w / $T(site_w)))}]
    set c [expr {$T(cnt) / 2.0}]
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {($i + 0.5) * $T(site_w)}]
        otr::rect psc [expr {$x - $c}] [expr {-$c}] [expr {$x + $c}] $c
        otr::rect nsc [expr {$x - $c}] [expr {$h - $c}] [expr {$x + $c}] [expr {$h + $c}]
    }
    otr::rect m1 0 [expr {-$r}] $w $r
    otr::rect m1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    otr::rect nwell [expr {-$T(nwell_ext)}] $T(nwell_lo) [expr {$w + $T(nwell_ext)}] $T(nwell_hi)
    set C(psd) [list [expr {-$T(psd_ext)}] $T(psd_lo) [expr {$w + $T(psd_ext)}] $T(psd_hi)]
}

# VSS rails with ptap strips at both outer edges, VDD in the middle over an
# ntap strip, and one NWell over both p rows. The ntap strip stops a tap
# clearance short of every merged strip, which passes under the rail there.
proc otr::double_frame {} {
    variable T
    variable C
    set w $C(width)
    set h $C(height)
    set mid $T(site_h)
    set r [expr {$T(rail_w) / 2.0}]
    set t [expr {$T(tie_h) / 2.0}]
    set c [expr {$T(cnt) / 2.0}]
    set sites [expr {int(round($w / $T(site_w)))}]

    # ptap strips and VSS rails
    foreach y [list 0 $h] {
        otr::rect psd 0 [expr {$y - $t}] $w [expr {$y + $t}]
        for {set i 0} {$i < $sites} {incr i} {
            set x [expr {($i + 0.5) * $T(site_w)}]
            otr::rect psc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
        otr::rect m1 0 [expr {$y - $r}] $w [expr {$y + $r}]
    }

    # ntap pieces between merged strips
    set cuts {}
    foreach leg $C(legs) {
        lassign $leg row slot size
        if {$row ne "m"} continue
        lappend cuts [expr {[otr::col_x [expr {$slot - 1}]] - $T(strip_half) - $T(tap_clear)}] \
            [expr {[otr::col_x $slot] + $T(strip_half) + $T(tap_clear)}]
    }
    set pieces [otr::uncovered 0 $w $cuts]
    set hints [list [expr {-$T(psd_ext)}] $T(psd_lo) [expr {$w + $T(psd_ext)}] $T(psd_hi) \
        [expr {-$T(psd_ext)}] [expr {$h - $T(psd_hi)}] [expr {$w + $T(psd_ext)}] [expr {$h - $T(psd_lo)}]]
    foreach {x0 x1} $pieces {
        otr::rect nsd $x0 [expr {$mid - $t}] $x1 [expr {$mid + $t}]
        for {set i 0} {$i < $sites} {incr i} {
            set x [expr {($i + 0.5) * $T(site_w)}]
            if {$x - $c < $x0 + $T(act_cnt) - 1e-9 || $x + $c > $x1 - $T(act_cnt) + 1e-9} continue
            otr::rect nsc [expr {$x - $c}] [expr {$mid - $c}] [expr {$x + $c}] [expr {$mid + $c}]
        }
    }
    foreach {x0 x1} [otr::uncovered 0 $w $pieces] {
        lappend hints [expr {$x0 + $T(tap_clear) - $T(psd_ext)}] $T(psd_hi) \
            [expr {$x1 - $T(tap_clear) + $T(psd_ext)}] [expr {$h - $T(psd_hi)}]
    }
    otr::rect m1 0 [expr {$mid - $r}] $w [expr {$mid + $r}]
    otr::rect nwell [expr {-$T(nwell_ext)}] $T(nwell_lo) [expr {$w + $T(nwell_ext)}] [expr {$h - $T(nwell_lo)}]
    set C(psd) $hints
}

# Parts of x0 .. x1 outside the given spans {a0 a1 b0 b1 ..}
proc otr::uncovered {x0 x1 spans} {
    set free {}
    set at $x0
    foreach {a b} [lsort -real -stride 2 -index 0 $spans] {
        if {$a > $at} { lappend free $at [expr {min($a, $x1)}] }
        set at [expr {max($at, $b)}]
    }
    if {$at < $x1} { lappend free $at $x1 }
    return $free
}

# Legs come from the kit's generator, but their source and drain contacts are
# taken out again in otr::clear_columns. The generator's Metal1 reaches too
# close to the gate contacts, so the template draws every contact column itself.
proc otr::leg {row slot size} {
    variable T
    variable C
    set device [expr {[otr::n_row $row] ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set w [otr::fmt [expr {$size * $T(track)}]]
    set inst leg_${row}$slot
    box 0um 0um 0um 0um
    magic::gencell $device $inst w $w l $T(gate_l) nf 1 m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    lassign [otr::leg_y $row $size] sy0 sy1
    set cx [otr::slot_x $slot]
    set cy [expr {($sy0 + $sy1) / 2.0}]
    set lx [expr {$cx - ($x1 - $x0) / 2.0}]
    set ly [expr {$cy - ($y1 - $y0) / 2.0}]
    move to [otr::fmt $lx]um [otr::fmt $ly]um
    select clear
    lappend C(legs) [list $row $slot $size]
}

# Gate line and contact (row np for both rows)
proc otr::gate {row slot level} {
    variable T
    variable C
    set x [otr::slot_x $slot]
    set yc [otr::pad_y $level $C(sn) $C(sp)]
    set hl [expr {$T(gate_l) / 2.0}]

    # The generator's poly already covers each strip and its end caps. This
    # line only carries the gate from the row edge to its contact.
    switch -- $row {
        n  { otr::rect poly [expr {$x - $hl}] $T(n_edge) [expr {$x + $hl}] $yc }
        p  { otr::rect poly [expr {$x - $hl}] $yc [expr {$x + $hl}] $T(p_edge) }
        np { otr::rect poly [expr {$x - $hl}] $T(n_edge) [expr {$x + $hl}] $T(p_edge) }
        default { error "unknown gate row '$row'" }
    }
    otr::gate_pad $x $yc
}

# Poly square, contact and Metal1 pad of a gate contact
proc otr::gate_pad {x yc} {
    variable T
    set hp [expr {$T(cnt) / 2.0 + $T(poly_cnt)}]
    otr::rect poly [expr {$x - $hp}] [expr {$yc - $hp}] [expr {$x + $hp}] [expr {$yc + $hp}]
    set hc [expr {$T(cnt) / 2.0}]
    otr::rect pc [expr {$x - $hc}] [expr {$yc - $hc}] [expr {$x + $hc}] [expr {$yc + $hc}]
    otr::rect m1 [expr {$x - $T(pad_w) / 2.0}] [expr {$yc - $T(pad_h) / 2.0}] \
        [expr {$x + $T(pad_w) / 2.0}] [expr {$yc + $T(pad_h) / 2.0}]
}

# Gates of a double height cell. Neighbouring legs of a slot with one gate
# net share a poly line, except across the middle rail where only a merged
# leg carries poly. contacts gives per slot a list of row and levels, {nb L
# m {U UT}} for example, and names each line by one of its rows; every line
# needs at least one contact.
proc otr::tall_gates {contacts} {
    variable T
    variable C
    set hl [expr {$T(gate_l) / 2.0}]
    for {set k 1} {$k <= $C(nslots)} {incr k} {
        set lines {}
        set last ""
        foreach row $C(rows) {
            set slot [otr::fold_slot $C(fold) $row $k]
            if {[lindex $slot 0] ne "leg"} continue
            set gate [lindex $slot 4]
            if {$lines ne "" && [dict get [lindex $lines end] gate] eq $gate && !($last eq "pb" && $row eq "pt")} {
                set line [lindex $lines end]
                dict lappend line rows $row
                lset lines end $line
            } else {
                lappend lines [dict create gate $gate rows [list $row] levels {}]
            }
            set last $row
        }
        set given [expr {[dict exists $contacts $k] ? [dict get $contacts $k] : {}}]
        foreach {row levels} $given {
            set at [lsearch -exact [lmap line $lines { expr {$row in [dict get $line rows]} }] 1]
            if {$at < 0} { error "slot $k has no leg in row $row for a gate contact" }
            set line [lindex $lines $at]
            dict lappend line levels {*}$levels
            lset lines $at $line
        }

        set x [otr::slot_x $k]
        foreach line $lines {
            if {[dict get $line levels] eq ""} {
                error "slot $k: the [dict get $line gate] line of rows [dict get $line rows] has no gate contact"
            }
            set ys {}
            foreach row [dict get $line rows] {
                lappend ys {*}[otr::leg_y $row [lindex [otr::fold_slot $C(fold) $row $k] 2]]
            }
            foreach level [dict get $line levels] {
                if {$level ni {L U LT UT}} { error "slot $k: unknown pad level '$level'" }
                lappend ys [otr::y $level]
            }
            set ys [lsort -real $ys]
            otr::rect poly [expr {$x - $hl}] [lindex $ys 0] [expr {$x + $hl}] [lindex $ys end]
            foreach level [dict get $line levels] { otr::gate_pad $x [otr::y $level] }
        }
    }
}

# Gates of every slot. A gate net shared by the n and p legs of a slot is
# drawn across both rows and contacted at U, or at the level that shared
# gives for the slot. Separate gate nets are contacted at L (n) and U (p);
# a level given for such a slot is an error rather than ignored.
proc otr::gates {{shared {}}} {
    variable C
    for {set k 1} {$k <= $C(nslots)} {incr k} {
        set n [otr::fold_slot $C(fold) n $k]
        set p [otr::fold_slot $C(fold) p $k]
        set ng [expr {[lindex $n 0] eq "leg" ? [lindex $n 4] : ""}]
        set pg [expr {[lindex $p 0] eq "leg" ? [lindex $p 4] : ""}]
        if {$ng ne "" && $ng eq $pg} {
            set level [expr {[dict exists $shared $k] ? [dict get $shared $k] : "U"}]
            otr::gate np $k $level
        } else {
            if {[dict exists $shared $k]} { error "slot $k has no shared gate line and takes no level" }
            if {$ng ne ""} { otr::gate n $k L }
            if {$pg ne ""} { otr::gate p $k U }
        }
    }
}

# Contacts of a column on the contact rows given by index (0 lowest). With
# -narrow the Metal1 bar has its end caps at the ends rather than the sides,
# which keeps it 0.16 um wide where a wire passes close to the column.
proc otr::contacts {row column rows args} {
    variable T
    variable C
    set size [otr::row_size $row $column]
    set all [otr::leg_rows $row $size]
    set x [otr::col_x $column]
    set hc [expr {$T(cnt) / 2.0}]
    if {$args eq "-narrow"} {
        set hx $hc
        set ey $T(m1_end)
    } elseif {$args eq ""} {
        set hx [expr {$hc + $T(m1_end)}]
        set ey 0
    } else {
        error "unknown option '$args' of otr::contacts"
    }
    set type [expr {[otr::n_row $row] ? "ndc" : "pdc"}]
    set runs [dict create]
    foreach i $rows {
        if {$i < 0 || $i >= [llength $all]} {
            error "column $column of row $row has no contact row $i"
        }
        set y [lindex $all $i]
        otr::rect $type [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]
        dict lappend runs [otr::contact_run $row $y] $y
    }

    # A merged column gets one bar per run, or one through the rail when it
    # is contacted under the rail too.
    if {[dict exists $runs rail]} { set runs [dict create all [concat {*}[dict values $runs]]] }
    foreach ys [dict values $runs] {
        set ys [lsort -real $ys]
        otr::m1 [expr {$x - $hx}] [expr {[lindex $ys 0] - $hc - $ey}] \
            [expr {$x + $hx}] [expr {[lindex $ys end] + $hc + $ey}]
    }
}

# Run of a contact row: below, rail or above for a merged strip
proc otr::contact_run {row y} {
    variable T
    if {$row ne "m"} { return all }
    set mid $T(site_h)
    if {abs($y - $mid) < 1e-6} { return rail }
    return [expr {$y < $mid ? "below" : "above"}]
}

# Leg size at a column
proc otr::row_size {row column} {
    variable C
    foreach leg $C(legs) {
        lassign $leg r slot size
        if {$r eq $row && ($slot == $column || $slot == $column + 1)} {
            return $size
        }
    }
    error "column $column of row $row touches no leg"
}

# Remove generator contacts
proc otr::clear_columns {} {
    variable T
    variable C
    set hs $T(strip_half)
    foreach leg $C(legs) {
        lassign $leg row slot size
        lassign [otr::leg_y $row $size] y0 y1
        set diff [expr {[otr::n_row $row] ? "ndiff" : "pdiff"}]
        set cont [expr {[otr::n_row $row] ? "ndc" : "pdc"}]
        foreach column [list [expr {$slot - 1}] $slot] {
            set x [otr::col_x $column]
            otr::wipe $cont [expr {$x - $hs}] $y0 [expr {$x + $hs}] $y1
            otr::wipe m1 [expr {$x - $T(wipe_half)}] [expr {$y0 - $T(wipe_overhang)}] \
                [expr {$x + $T(wipe_half)}] [expr {$y1 + $T(wipe_overhang)}]
            otr::rect $diff [expr {$x - $hs}] $y0 [expr {$x + $hs}] $y1
        }
    }
}

proc otr::m1 {x0 y0 x1 y1} { otr::rect m1 $x0 $y0 $x1 $y1 }
proc otr::m2 {x0 y0 x1 y1} { otr::rect m2 $x0 $y0 $x1 $y1 }

# Horizontal Metal2 at y
proc otr::m2h {xa xb y} {
    variable T
    set h [expr {$T(m2_w) / 2.0}]
    otr::m2 [expr {min($xa, $xb)}] [expr {$y - $h}] [expr {max($xa, $xb)}] [expr {$y + $h}]
}

# Vertical Metal2 at x
proc otr::m2v {x ya yb} {
    variable T
    set h [expr {$T(m2_w) / 2.0}]
    otr::m2 [expr {$x - $h}] [expr {min($ya, $yb)}] [expr {$x + $h}] [expr {max($ya, $yb)}]
}

# Via1 with its enclosures. The end caps go left and right for h, and top and
# bottom for v.
proc otr::via1 {x y {m1cap v} {m2cap h}} {
    variable T
    set hv [expr {$T(via1) / 2.0}]
    otr::rect via1 [expr {$x - $hv - $T(m2_via)}] [expr {$y - $hv - $T(m2_via)}] \
        [expr {$x + $hv + $T(m2_via)}] [expr {$y + $hv + $T(m2_via)}]
    foreach {layer cap side end} [list m1 $m1cap $T(m1_via) $T(m1_via_end) \
                                       m2 $m2cap $T(m2_via) $T(m2_via_end)] {
        if {$cap eq "h"} {
            set ex [expr {$hv + $end}]
            set ey [expr {$hv + $side}]
        } else {
            set ex [expr {$hv + $side}]
            set ey [expr {$hv + $end}]
        }
        otr::rect $layer [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    }
}

# Vertical Metal2 strap at column 0 from ya to yb, on a via at each end. It
# keeps a Metal2 space inside the left edge, because a neighbour's wiring can
# run on a Metal2 track right at the shared edge.
proc otr::left_strap {ya yb} {
    variable T
    set x [expr {max([otr::cx 0], $T(m2_space) + $T(m2_w) / 2.0)}]
    set hx [expr {$T(via1) / 2.0 + $T(m1_via)}]
    set hy [expr {$T(via1) / 2.0 + $T(m1_via_end)}]
    foreach y [list $ya $yb] {
        otr::via1 $x $y v v
        otr::m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    otr::m2v $x $ya $yb
}

# Metal1 pin with its label
proc otr::pin {name use x0 y0 x1 y1} {
    variable C
    otr::setbox $x0 $y0 $x1 $y1
    paint m1
    label $name c m1
    select area label
    port make
    port use $use
    switch -- $use {
        power  { port class inout }
        ground { port class inout }
        default {
            port class [expr {[lsearch -exact $C(outputs) $name] >= 0 ? "output" : "input"}]
        }
    }
    select clear
}

proc otr::outputs {names} {
    variable C
    set C(outputs) $names
}

# Abutment box, GDS and LEF
proc otr::finish {gdsdir lefdir ports} {
    variable T
    variable C
    set name $C(name)
    set index 0
    foreach port $ports {
        if {[catch {port $port index [incr index]}]} {
            error "port $port of the schematic has no pin in the layout"
        }
    }
    # Magic reads these two properties in internal units (5 nm).
    units internal
    set bbox [list 0 0 $C(width) $C(height)]
    foreach {key box} [list FIXED_BBOX $bbox MASKHINTS_PSD $C(psd)] {
        set value {}
        foreach v $box { lappend value [expr {round($v / $otr::grid)}] }
        property $key $value
    }
    units microns
    property LEFclass CORE
    property LEFsite $C(site)
    property LEFsymmetry "X Y"
    gds write $gdsdir/$name.gds
    # A pin is written on its top layer only and its lower layers as OBS.
    # With Metal1 pads under the pin's own Metal2, the detailed router found
    # no access pattern for otr_einvn_4's TE_B at some track offsets.
    # GatPoly is left out (-nomaster), as in the kit's LEF: no access point
    # is ever on poly, but the router's checks pay for every shape.
    lef write $lefdir/$name.lef -toplayer -nomaster

    # OpenROAD warns on NOWIREEXTENSIONATPIN, obsolete since LEF 5.6.
    set path $lefdir/$name.lef
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set lines [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN\M}]
    set f [open $path w]
    puts $f "# LEF of $name, written by Magic through layout/build.tcl from its fold file and cells/$name/$name.tcl"
    puts -nonewline $f [join $lines \n]
    close $f
}

# NAMED PLACES FOR CELL DESCRIPTIONS

proc otr::cx {c} { return [otr::col_x $c] }
proc otr::sx {k} { return [otr::slot_x $k] }

# Named levels are n0, n1 .. and p0, p1 .. (contact rows of the greatest legs,
# 0 lowest), L and U (gate contacts), and vss and vdd (rails). A double height
# cell has rows nb, pb, pt, nt and m, the gate contacts L and U between nb and
# pb and LT and UT between nt and pt, and the top rail, top.
proc otr::y {name} {
    variable T
    variable C
    switch -regexp -matchvar m -- $name {
        {^(n|p|nb|pb|pt|nt|m)([0-9]+)$} {
            set row [lindex $m 1]
            if {$row ni $C(rows)} { error "this cell has no row $row" }
            set rows [otr::leg_rows $row $C(s$row)]
            set i [lindex $m 2]
            if {$i >= [llength $rows]} { error "row $row has no contact row $i" }
            return [lindex $rows $i]
        }
        {^[LU]T?$} {
            if {!$C(double)} {
                if {[string length $name] > 1} { error "a single height cell has no level $name" }
                return [otr::pad_y $name $C(sn) $C(sp)]
            }
            set row [dict get {L nb U pb LT nt UT pt} $name]
            return [otr::pad_beside $row $C(s$row)]
        }
        {^vss$}  { return 0.0 }
        {^vdd$}  { return $T(site_h) }
        {^top$}  { return $C(height) }
    }
    error "unknown level '$name'"
}

# Column Metal1 from ya to yb
proc otr::col_m1 {c ya yb} {
    variable T
    set h [expr {$T(cnt) / 2.0 + $T(m1_end)}]
    set x [otr::cx $c]
    otr::m1 [expr {$x - $h}] [expr {min($ya, $yb)}] [expr {$x + $h}] [expr {max($ya, $yb)}]
}

# Metal1 across gate pads a .. b
proc otr::pad_bar {a b level} {
    variable T
    set y [otr::y $level]
    otr::m1 [expr {[otr::sx $a] - $T(pad_w) / 2.0}] [expr {$y - $T(pad_h) / 2.0}] \
        [expr {[otr::sx $b] + $T(pad_w) / 2.0}] [expr {$y + $T(pad_h) / 2.0}]
}
