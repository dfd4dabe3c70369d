package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases block]
set placed [file join $root build block flow results ihp-sg13g2 bus_select base 6_final.def]
source [file join $root layout template.tcl]
source [file join $root layout fold.tcl]

# DEF as units, components (name -> {master x y orient}) and stripes
# ({net layer width x0 y0 x1 y1}, um)
proc read_def {path} {
    if {![file readable $path]} { error "$path: cannot read the DEF" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set units ""
    set components [dict create]
    set stripes {}
    set section ""
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[regexp {^UNITS DISTANCE MICRONS (\d+) ;$} $text - units]} continue
        if {[regexp {^(COMPONENTS|SPECIALNETS) } $text - section]} continue
        if {[regexp {^END (COMPONENTS|SPECIALNETS)$} $text]} { set section ""; continue }
        switch -- $section {
            COMPONENTS {
                if {![string match "- *" $text]} continue
                if {![regexp {^- (\S+) (\S+)(?: \+ [A-Z]+ \S+)* \+ (?:PLACED|FIXED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\S+) ;$} $text - name master x y orient]} {
                    error "$path:$number: cannot read '$text'"
                }
                dict set components $name [list $master [expr {$x / double($units)}] [expr {$y / double($units)}] $orient]
            }
            SPECIALNETS {
                regexp {^- (\S+) } $text - net
                if {[string first "SHAPE STRIPE" $text] < 0} continue
                # a via on the stripe: one point and the via's name
                if {[regexp {\+ SHAPE STRIPE \( -?\d+ -?\d+ \) [A-Za-z_][^ ;]*( ;)?$} $text]} continue
                if {![regexp {(?:ROUTED|NEW) (\S+) (\d+) \+ SHAPE STRIPE \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $text - layer width x0 y0 x1 y1]} {
                    error "$path:$number: cannot read '$text'"
                }
                lappend stripes [lmap v [list $width $x0 $y0 $x1 $y1] { expr {$v / double($units)} }]
                lset stripes end [list $net $layer {*}[lindex $stripes end]]
            }
        }
    }
    if {$units eq ""} { error "$path: no UNITS" }
    return [dict create components $components stripes $stripes]
}

# Merged strip of a cell in its own um, from the fold file's row m
proc merged_span {cell} {
    variable ::otr::T
    set fold [otr::read_fold [file join $::root cells $cell $cell.fold]]
    set slots [lsearch -all -index 0 [dict get $fold rows m] leg]
    if {$slots eq ""} { error "$cell has no merged strip" }
    # slot k (from 1) lies between contact columns k - 1 and k
    set first [expr {[lindex $slots 0] + 1}]
    set last [expr {[lindex $slots end] + 1}]
    list [expr {[otr::col_x [expr {$first - 1}]] - $::otr::T(strip_half)}] \
        [expr {[otr::col_x $last] + $::otr::T(strip_half)}]
}

# Whether the instance's merged strip lies under a VDD strap on TopMetal1
proc under_strap {path instance} {
    set def [read_def $path]
    if {![dict exists $def components $instance]} { error "$path: no instance $instance" }
    lassign [dict get $def components $instance] master x y orient
    lassign [merged_span $master] a b
    set width [otr::cell_width [otr::fold_slots [otr::read_fold [file join $::root cells $master $master.fold]]]]
    switch -- $orient {
        N - FS { set span [list [expr {$x + $a}] [expr {$x + $b}]] }
        FN - S { set span [list [expr {$x + $width - $b}] [expr {$x + $width - $a}]] }
        default { error "$path: orientation $orient of $instance" }
    }
    set straps 0
    foreach stripe [dict get $def stripes] {
        lassign $stripe net layer w x0 y0 x1 y1
        if {$net ne "VDD" || $layer ne "TopMetal1" || $x0 != $x1} continue
        incr straps
        if {$x0 - $w / 2.0 < [lindex $span 1] - 1e-6 && $x0 + $w / 2.0 > [lindex $span 0] + 1e-6} {
            return [list 1 $orient]
        }
    }
    if {$straps == 0} { error "$path: no VDD strap on TopMetal1" }
    return [list 0 $orient]
}

test block-strap-1 {merged strip under the strap} -body {
    under_strap [file join $cases under.def] drive_rx0
} -result {1 N}
test block-strap-2 {strap 5 nm right of the merged strip} -body {
    under_strap [file join $cases past_right.def] drive_rx0
} -result {0 N}
test block-strap-3 {strap 5 nm over the merged strip} -body {
    under_strap [file join $cases inside_right.def] drive_rx0
} -result {1 N}
test block-strap-4 {a cell mirrored in x takes its merged strip with it} -body {
    under_strap [file join $cases mirrored.def] drive_rx0
} -result {1 FN}
test block-strap-5 {a flipped double row keeps x} -body {
    under_strap [file join $cases flipped.def] drive_rx0
} -result {1 FS}
test block-strap-6 {no VDD strap} -body {
    under_strap [file join $cases no_vdd.def] drive_rx0
} -returnCodes error -match glob -result {*no_vdd.def: no VDD strap on TopMetal1}
test block-strap-7 {a garbled component} -body {
    under_strap [file join $cases garbled.def] drive_rx0
} -returnCodes error -match glob -result {*garbled.def:6: cannot read *}
test block-strap-8 {a missing instance} -body {
    under_strap [file join $cases under.def] drive_rx7
} -returnCodes error -match glob -result {*under.def: no instance drive_rx7}

# The routed block, which make check builds before these tests
test block-strap-9 {both fixed receiver buffers sit under the VDD strap, one in a flipped row} -body {
    list [under_strap $placed drive_rx0] [under_strap $placed drive_rx1]
} -result {{1 N} {1 FS}}

cleanupTests
