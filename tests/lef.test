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
    foreach path [lsort [glob -directory [file join $root lef] otr_*.lef]] {
        foreach pin [covered_pins $path] { lappend found "[file tail $path] $pin" }
    }
    set found
} -result {}

cleanupTests
