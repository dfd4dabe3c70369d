package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases lef]

# Signal pin and OBS rects by {pin layer}
proc lef_shapes {path} {
    if {![file readable $path]} { error "$path: cannot read the LEF" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set shapes [dict create]
    set owner ""
    set layer ""
    set signal 0
    set number 0
    foreach line $lines {
        incr number
        set words [string map {; ""} [string trim $line]]
        switch -- [lindex $words 0] {
            PIN { set owner [lindex $words 1]; set signal 1 }
            USE { if {[lindex $words 1] ne "SIGNAL"} { set signal 0 } }
            OBS { set owner ""; set signal 1 }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {[llength $words] != 5 || ![string is double -strict [lindex $words 4]]} {
                    error "$path:$number: cannot read '[string trim $line]'"
                }
                if {$signal} { dict lappend shapes [list $owner $layer] [lrange $words 1 4] }
            }
            END {
                if {$owner ne "" && [lindex $words 1] eq $owner} { set owner "" }
            }
        }
    }
    return $shapes
}

# Committed cell LEFs, the site file left out
proc cell_lefs {} {
    set paths {}
    foreach path [lsort [glob -directory [file join $::root lef] otr_*.lef]] {
        set f [open $path r]
        set text [read $f]
        close $f
        if {[regexp -line {^MACRO } $text]} { lappend paths $path }
    }
    return $paths
}

proc overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

# A signal pin whose pads all lie under an OBS strap on Metal2 cannot be
# reached from above, and Metal1 beside a gate pad has no free track. Such a
# pin has no access point unless it has a PORT shape on Metal2.
proc covered_pins {path} {
    set shapes [lef_shapes $path]
    set key [list "" Metal2]
    set obs [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
    set found {}
    dict for {key rects} $shapes {
        lassign $key pin layer
        if {$pin eq "" || $layer ne "Metal1" || [dict exists $shapes [list $pin Metal2]]} continue
        set open 0
        foreach rect $rects {
            set under 0
            foreach strap $obs {
                if {[overlap $rect $strap]} { set under 1 }
            }
            if {!$under} { set open 1 }
        }
        if {!$open} { lappend found $pin }
    }
    return [lsort -unique $found]
}

test lef-access-1 {a pin under its own strap written as OBS} -body {
    covered_pins [file join $cases covered_pin.lef]
} -result A
test lef-access-2 {the same strap written as PORT} -body {
    covered_pins [file join $cases open_pin.lef]
} -result {}
test lef-access-2b {one pad clear of the strap is an access point} -body {
    covered_pins [file join $cases half_covered.lef]
} -result {}
test lef-access-3 {a garbled RECT} -body {
    covered_pins [file join $cases garbled.lef]
} -returnCodes error -match glob -result {*garbled.lef:5: cannot read 'RECT 0.35 1.91 ;'}
test lef-access-4 {a missing LEF} -body {
    covered_pins [file join $cases nothing.lef]
} -returnCodes error -match glob -result {*nothing.lef: cannot read the LEF}
test lef-access-5 {the committed cells} -body {
    set found {}
    foreach path [cell_lefs] {
        foreach pin [covered_pins $path] { lappend found "[file tail $path] $pin" }
    }
    set found
} -result {}

# LANDINGS
# Metal2 runs vertical, so a router that drops Via1 on a pin pad needs a
# vertical Metal2 patch of the minimum area there: 0.20 by 0.72 um, 0.21 um
# clear of all Metal2 of other nets in x or in y and inside the cell. The
# square clearance is stricter than the deck's, which lets corners pass
# closer, because a router looks for a landing on or near its tracks. A pin with a Metal2
# shape of that area in its own PORT is reached from Metal3 instead.
array set M2 {width 0.20 length 0.72 space 0.21 area 0.144 via 0.19 enclosure 0.05 cut_m1 0.01}

proc cell_size {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text - width height]} { error "$path: no SIZE" }
    return [list $width $height]
}

proc apart {a b space} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    expr {max($dx, $dy) >= $space - 1e-6}
}

# Signal pins without a landing
proc unreachable_pins {path} {
    global M2
    lassign [cell_size $path] width height
    set shapes [lef_shapes $path]
    set missing {}
    set pins [lsort -unique [lmap key [dict keys $shapes] { lindex $key 0 }]]
    foreach pin $pins {
        if {$pin eq ""} continue
        set rects [expr {[dict exists $shapes [list $pin Metal1]] ? [dict get $shapes [list $pin Metal1]] : {}}]
        set others {}
        dict for {other list} $shapes {
            if {[lindex $other 1] eq "Metal2" && [lindex $other 0] ne $pin} { lappend others {*}$list }
        }
        set own [expr {[dict exists $shapes [list $pin Metal2]] ? [dict get $shapes [list $pin Metal2]] : {}}]
        set found 0
        foreach rect $own {
            lassign $rect x0 y0 x1 y1
            if {min($x1 - $x0, $y1 - $y0) >= $M2(width) - 1e-6 && ($x1 - $x0) * ($y1 - $y0) >= $M2(area) - 1e-6} {
                set found 1
            }
        }
        # via centres on a 5 nm grid inside each pad, with the Metal1 cover
        set half [expr {$M2(via) / 2.0 + $M2(cut_m1)}]
        foreach rect $rects {
            if {$found} break
            lassign $rect x0 y0 x1 y1
            for {set x [expr {$x0 + $half}]} {$x <= $x1 - $half + 1e-6 && !$found} {set x [expr {$x + 0.005}]} {
                for {set y [expr {$y0 + $half}]} {$y <= $y1 - $half + 1e-6 && !$found} {set y [expr {$y + 0.005}]} {
                    set top_min [expr {$y + $M2(via) / 2.0 + $M2(enclosure)}]
                    set bottom_max [expr {$y - $M2(via) / 2.0 - $M2(enclosure)}]
                    for {set bottom [expr {$top_min - $M2(length)}]} {$bottom <= $bottom_max + 1e-6} {set bottom [expr {$bottom + 0.005}]} {
                        set patch [list [expr {$x - $M2(width) / 2.0}] $bottom [expr {$x + $M2(width) / 2.0}] [expr {$bottom + $M2(length)}]]
                        lassign $patch px0 py0 px1 py1
                        if {$px0 < -1e-6 || $px1 > $width + 1e-6 || $py0 < -1e-6 || $py1 > $height + 1e-6} continue
                        set clear 1
                        foreach other $others {
                            if {![apart $patch $other $M2(space)]} { set clear 0; break }
                        }
                        if {$clear} { set found 1; break }
                    }
                }
            }
        }
        if {!$found} { lappend missing $pin }
    }
    return [lsort -unique $missing]
}

# EDGES
# Metal2 of a cell stays a Metal2 space inside both side edges, so that a
# neighbour's wiring that reaches its own edge passes clear of it. Metal2
# tracks (0.42 um) do not follow the site grid, so any track can lie there.
proc edge_metal2 {path} {
    global M2
    lassign [cell_size $path] width height
    set inside $M2(space)
    set found {}
    dict for {key rects} [lef_shapes $path] {
        if {[lindex $key 1] ne "Metal2"} continue
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$x0 < $inside - 1e-6 || $x1 > $width - $inside + 1e-6} {
                lappend found "[expr {[lindex $key 0] eq "" ? "OBS" : [lindex $key 0]}] $x0 $x1"
            }
        }
    }
    return $found
}
test lef-edge-1 {otr_mux2_2 as it was: the X strap 0.155 um inside the left edge} -body {
    edge_metal2 [file join $cases otr_mux2_2_hemmed.lef]
} -result {{X 0.155 0.355}}
test lef-edge-3 {Metal2 0.21 um inside the left edge} -body {
    edge_metal2 [file join $cases edge_inside.lef]
} -result {}
test lef-edge-4 {Metal2 0.205 um inside the right edge} -body {
    edge_metal2 [file join $cases edge_past.lef]
} -result {{OBS 1.00 1.235}}
test lef-edge-2 {every committed cell} -body {
    set found {}
    foreach path [cell_lefs] {
        foreach shape [edge_metal2 $path] { lappend found "[file tail $path] $shape" }
    }
    set found
} -result {}

# STRAPS
# A block's power grid drops a via stack onto the middle VDD rail of a
# double-height cell wherever a strap crosses it, with a 0.29 um high Metal2
# pad centred on the rail. Signal shapes above Metal1 keep a Metal2 space
# clear of that pad.
array set STRAP {rail 3.78 pad 0.29 space 0.21}

proc strap_shapes {path} {
    global STRAP
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp -line {^\s*SITE\s+(\S+)\s*;} $text - site]} { error "$path: no SITE" }
    if {$site ne "otr_DoubleSite"} { return {} }
    set low [expr {$STRAP(rail) - $STRAP(pad) / 2.0 - $STRAP(space)}]
    set high [expr {$STRAP(rail) + $STRAP(pad) / 2.0 + $STRAP(space)}]
    set found {}
    dict for {key rects} [lef_shapes $path] {
        lassign $key pin layer
        if {$layer eq "Metal1"} continue
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$y0 < $high - 1e-6 && $y1 > $low + 1e-6} {
                lappend found "[expr {$pin eq "" ? "OBS" : $pin}] $layer $y0 $y1"
            }
        }
    }
    return $found
}
test lef-strap-1 {Metal2 ending a space below the strap pad} -body {
    strap_shapes [file join $cases strap_inside.lef]
} -result {}
test lef-strap-2 {5 nm closer} -body {
    strap_shapes [file join $cases strap_past.lef]
} -result {{OBS Metal2 3.00 3.43}}
test lef-strap-3 {a signal pin on Metal2 over the rail} -body {
    strap_shapes [file join $cases strap_pin.lef]
} -result {{Z Metal2 3.60 3.96}}
test lef-strap-4 {a CoreSite cell is not judged} -body {
    strap_shapes [file join $cases single_site.lef]
} -result {}
test lef-strap-5 {a LEF without a site} -body {
    strap_shapes [file join $cases no_site.lef]
} -returnCodes error -match glob -result {*no_site.lef: no SITE}
test lef-strap-6 {every committed double-height cell} -body {
    set found {}
    foreach path [cell_lefs] {
        foreach shape [strap_shapes $path] { lappend found "[file tail $path] $shape" }
    }
    set found
} -result {}

test lef-landing-1 {otr_mux2_2 as it was: A0 and A1 have 0.715 um between Metal2 straps} -body {
    unreachable_pins [file join $cases otr_mux2_2_hemmed.lef]
} -result {A0 A1}
test lef-landing-3 {own Metal2 of 0.20 by 0.715 um is below the minimum area} -body {
    unreachable_pins [file join $cases landing_own_small.lef]
} -result A
test lef-landing-4 {own Metal2 of 0.21 by 0.715 um} -body {
    unreachable_pins [file join $cases landing_own_wide.lef]
} -result {}
test lef-landing-5 {0.72 um between the straps' clearances} -body {
    unreachable_pins [file join $cases landing_free.lef]
} -result {}
test lef-landing-6 {5 nm less} -body {
    unreachable_pins [file join $cases landing_tight.lef]
} -result A
test lef-landing-2 {every pin of the committed cells has a landing} -body {
    set found {}
    foreach path [cell_lefs] {
        foreach pin [unreachable_pins $path] { lappend found "[file tail $path] $pin" }
    }
    set found
} -result {}

# OPENROAD READS THE LEF
# Every committed LEF, the site file first, read after the platform's tech
# and cell LEFs. Any WARNING or ERROR line fails, and so does a run that
# does not report each file.
proc openroad_read {paths} {
    set work [file join $::root build tests lef]
    file mkdir $work
    set script [file join $work read.tcl]
    set f [open $script w]
    puts $f "set platform \$::env(FLOW_HOME)/platforms/ihp-sg13g2"
    puts $f "read_lef \$platform/lef/sg13g2_tech.lef"
    puts $f "read_lef \$platform/lef/sg13g2_stdcell.lef"
    foreach path $paths { puts $f [list read_lef $path] }
    close $f
    if {[catch {exec openroad -no_init -exit $script 2>@1} output]} {
        return "openroad failed: [lindex [split $output \n] end]"
    }
    set found [regexp -all -inline -line {^.*(?:WARNING|ERROR).*$} $output]
    foreach path $paths {
        if {![regexp -line "^\\\[INFO ODB-0227\\\] LEF file: [string map {. \\.} $path]" $output]} {
            lappend found "not read: [file tail $path]"
        }
    }
    return $found
}

test lef-read-1 {every committed LEF, with no warning} -body {
    openroad_read [concat [list [file join $root lef otr_sites.lef]] [cell_lefs]]
} -result {}

test lef-read-2 {a LEF as Magic wrote it before: one obsolete statement} -body {
    llength [lsearch -all [openroad_read [list [file join $root lef otr_sites.lef] \
        [file join $root tests cases access otr_einvn_4_metal1_pins.lef]]] *LEFPARS-2008*]
} -result 1

# GATPOLY AND OBS
# No access point is ever on poly, so the LEF carries none, as the kit's.
proc lef_layers {path} {
    set layers {}
    foreach key [dict keys [lef_shapes $path]] { lappend layers [lindex $key 1] }
    return [lsort -unique $layers]
}

test lef-poly-1 {the old LEF of otr_einvn_4 names GatPoly} -body {
    expr {"GatPoly" in [lef_layers [file join $root tests cases access otr_einvn_4_metal1_pins.lef]]}
} -result 1

test lef-poly-2 {no committed LEF names GatPoly} -body {
    set found {}
    foreach path [cell_lefs] {
        if {"GatPoly" in [lef_layers $path]} { lappend found [file tail $path] }
    }
    set found
} -result {}

# Two OBS rectangles of one layer that share a whole side, or overlap, could
# be one rectangle or fewer.
proc joinable {path} {
    set found {}
    dict for {key rects} [lef_shapes $path] {
        lassign $key owner layer
        if {$owner ne ""} continue
        set count [llength $rects]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rects $i] ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $rects $j] bx0 by0 bx1 by1
                set stacked [expr {$ax0 == $bx0 && $ax1 == $bx1 && ($ay1 == $by0 || $by1 == $ay0)}]
                set side [expr {$ay0 == $by0 && $ay1 == $by1 && ($ax1 == $bx0 || $bx1 == $ax0)}]
                if {$stacked || $side || [overlap [lindex $rects $i] [lindex $rects $j]]} {
                    lappend found "$layer [lindex $rects $i] [lindex $rects $j]"
                }
            }
        }
    }
    return $found
}

test lef-obs-1 {two OBS rectangles stacked on one side} -body {
    llength [joinable [file join $cases obs_stacked.lef]]
} -result 1

test lef-obs-2 {the same rectangles 5 nm apart} -body {
    joinable [file join $cases obs_apart.lef]
} -result {}

test lef-obs-3 {every committed cell's OBS} -body {
    set found {}
    foreach path [cell_lefs] {
        foreach pair [joinable $path] { lappend found "[file tail $path] $pair" }
    }
    set found
} -result {}

cleanupTests
