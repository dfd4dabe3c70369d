# Writes the output-stage sweep's tables from build/sweep and signoff's
# spec values of the drawn cells:
#   tclsh char/sweep_doc.tcl OUT
set here [file dirname [file normalize [info script]]]
source [file join $here sweep_cells.tcl]
source [file join $here rst.tcl]

namespace eval sweep_doc {
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable rows {rise fall vdd vss zcap}
}

# Results of every point of a cell: dict point -> corner -> result
proc sweep_doc::load {root cell} {
    variable corners
    set found [dict create]
    foreach point [sweep::points $cell] {
        foreach corner $corners {
            set result [sweep::read_result [file join $root build sweep $cell.$point.$corner.txt] $cell]
            if {[dict get $result point] ne $point || [dict get $result corner] ne $corner} {
                error "$cell.$point.$corner: the file holds [dict get $result point] at [dict get $result corner]"
            }
            dict set found $point $corner $result
        }
    }
    return $found
}

# The figures a spec row holds to 1.0: slews at 39 fF per unit of drive,
# supply peaks at both loads, Z capacitance once. Returns {value corner load}
# of the greatest.
proc sweep_doc::worst {cell results row} {
    variable corners
    set loads [supply::loads_ff $cell]
    set keys {}
    switch -- $row {
        rise - fall { set keys [list ${row}_[lindex $loads end]] }
        vdd - vss { set keys [lmap load $loads { format %s_%s $row $load }] }
        zcap { set keys zcap }
        default { error "unknown row '$row'" }
    }
    set best ""
    foreach corner $corners {
        foreach key $keys {
            if {![dict exists $results $corner $key]} { error "$cell: no $key at $corner" }
            set value [dict get $results $corner $key]
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value $corner [lindex [split $key _] end]]
            }
        }
    }
    return $best
}

proc sweep_doc::rows_of {cell} {
    variable rows
    return [expr {[supply::get $cell enable] ne "" ? $rows : [lrange $rows 0 3]}]
}

# Rows that a point holds: every figure at most 1.0
proc sweep_doc::held {cell results} {
    set held {}
    foreach row [sweep_doc::rows_of $cell] {
        if {[lindex [sweep_doc::worst $cell $results $row] 0] <= 1.0} { lappend held $row }
    }
    return $held
}

# The bound on the VSS row: the greatest over corners of the VSS peak ratio
# at 39 fF per unit of drive times the fall-slew ratio there
proc sweep_doc::product {cell results} {
    variable corners
    set load [lindex [supply::loads_ff $cell] end]
    set best ""
    foreach corner $corners {
        set value [expr {[dict get $results $corner vss_$load] * [dict get $results $corner fall_$load]}]
        if {$best eq "" || $value > $best} { set best $value }
    }
    return $best
}

proc sweep_doc::legs {legs} {
    set parts {}
    dict for {name sizes} $legs {
        set total 0
        foreach {size count} $sizes { incr total [expr {$size * $count}] }
        lappend parts "$name $total"
    }
    return [join $parts ", "]
}

# The drawn point against signoff's run: {row corner signoff sweep}
proc sweep_doc::agreement {root cell results} {
    variable corners
    set values [supply::read_values [file join $root build signoff otr spec values.csv]]
    set short [supply::short $cell]
    set loads [supply::loads_ff $cell]
    set pairs [list slew_${short}_rise rise_[lindex $loads end] slew_${short}_fall fall_[lindex $loads end]]
    foreach rail {vdd vss} {
        lappend pairs supply_${short}_$rail [lmap load $loads { format %s_%s $rail $load }]
    }
    if {[supply::get $cell enable] ne ""} { lappend pairs zcap_$short zcap }
    set out {}
    foreach {row keys} $pairs {
        foreach corner $corners {
            set found [lmap entry $values { expr {[lindex $entry 0] eq $row && [lindex $entry 1] eq $corner ? [lindex $entry 2] : [continue]} }]
            if {[llength $found] != [llength $keys]} {
                error "values.csv: $row at $corner has [llength $found] values, not [llength $keys]"
            }
            foreach value $found key $keys {
                lappend out [list $row $corner $key $value [dict get $results drawn $corner $key]]
            }
        }
    }
    return $out
}

proc sweep_doc::write {root out} {
    variable corners
    set lines [list \
        ".. Written by char/sweep_doc.tcl from make supply-sweep and signoff's run; do not edit." \
        "" "Output-stage sweep" "------------------" "" \
        [rst::wrap "A study, not a gate (make supply-sweep, char/sweep.tcl). Each point is a schematic\
        in whole tracks; the folding engine folds it, and its legs replace the devices of the drawn cell's\
        extracted netlist, whose wiring capacitance stays. So only the drawn point is a layout, and every\
        other point is its devices on the drawn cell's wiring, each leg with the diffusion of a shared\
        column. Each point runs the supply deck, a slew and delay deck (the slew bench's stimulus at both\
        loads) and, for a tri-state cell, the Z-capacitance deck, against the kit reference. Slots are\
        the engine's optimum for the point's widths. Ratios are ours over the kit's; Delay is the slower\
        of the two data edges, 50 % to 50 %."] \
        "" \
        [rst::wrap "A spec row holds where every figure it judges is at most 1.0: the slews at 39 fF per\
        unit of drive, the supply peaks at both loads, the Z capacitance, each at both corners. Where the\
        rows conflict the slew rows hold, then the supply rows, then the Z-capacitance rows. VSS x fall is\
        the product of the VSS peak ratio and the fall-slew ratio at 39 fF per unit of drive, the larger\
        of the two corners; where it is above 1.0 no width meets both rows."]]
    foreach cell [dict keys $sweep::designs] {
        set results [sweep_doc::load $root $cell]
        set kit [supply::get $cell kit]
        lappend lines "" $cell "[string repeat ~ [string length $cell]]" "" \
            "Against $kit. Widths in tracks of 0.18 um; the drawn cell's are in its first row." ""
        set rows {}
        foreach point [sweep::points $cell] {
            lassign [sweep::point $cell $point] params description
            set result [dict get $results $point [lindex $corners 0]]
            set held [sweep_doc::held $cell [dict get $results $point]]
            lappend rows [list $point $description [dict get $result slots] \
                [expr {$held eq "" ? "none" : [join $held " "]}] \
                [format %.3f [sweep_doc::product $cell [dict get $results $point]]]]
        }
        lappend lines {*}[rst::table {Point Change Slots "Rows held" "VSS x fall"} $rows] ""
        set drawn [dict get $results drawn [lindex $corners 0]]
        lappend lines [rst::wrap "Drawn devices (tracks): [sweep_doc::legs [lindex [dict get $drawn legs] 0]]."] ""

        set header {Point Corner "Load (fF)" Rise Fall Delay VDD VSS}
        if {[supply::get $cell enable] ne ""} { lappend header "Z cap" }
        set rows {}
        foreach point [sweep::points $cell] {
            foreach corner $corners {
                set result [dict get $results $point $corner]
                foreach load [supply::loads_ff $cell] {
                    set row [list $point $corner $load]
                    foreach q {rise fall delay vdd vss} { lappend row [format %.3f [dict get $result ${q}_$load]] }
                    if {[supply::get $cell enable] ne ""} { lappend row [format %.3f [dict get $result zcap]] }
                    lappend rows $row
                }
            }
        }
        lappend lines {*}[rst::table $header $rows] ""

        set rows {}
        set largest 0.0
        foreach entry [sweep_doc::agreement $root $cell $results] {
            lassign $entry row corner key theirs ours
            set diff [expr {($ours - $theirs) / $theirs * 100.0}]
            set largest [expr {max($largest, abs($diff))}]
            lappend rows [list $row $corner [lindex [split $key _] end] [format %.4f $theirs] [format %.4f $ours] [format %+.2f $diff]]
        }
        lappend lines [rst::wrap "The drawn point beside signoff's run of the same rows on the extracted\
            netlist; the largest difference is [format %.2f $largest] %."] ""
        lappend lines {*}[rst::table {Row Corner Load Signoff Sweep "Difference (%)"} $rows]
    }
    set f [open $out.part w]
    puts $f [join $lines \n]
    close $f
    file rename -force $out.part $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv out
    if {$out eq ""} {
        puts stderr "usage: tclsh char/sweep_doc.tcl OUT"
        exit 2
    }
    sweep_doc::write [file dirname $here] $out
}
