set root [file normalize [file join [file dirname [info script]] ..]]

proc build_cell {root cell} {
    source [file join $root layout template.tcl]
    source [file join $root layout fold.tcl]
    set fold [otr::read_fold $::env(OTR_FOLD)]
    if {[dict get $fold cell] ne $cell} {
        error "fold file of $cell names cell [dict get $fold cell]"
    }

    # legs
    otr::begin $fold
    foreach row $otr::C(rows) {
        if {![dict exists $fold rows $row]} continue
        set k 0
        foreach slot [dict get $fold rows $row] {
            incr k
            if {[lindex $slot 0] eq "leg"} {
                otr::leg $row $k [lindex $slot 2]
            }
        }
    }
    otr::place_legs
    otr::frame

    # cell description and output
    source [file join $root cells $cell $cell.tcl]
    file mkdir [file join $root build gds] [file join $root build lef]
    otr::finish [file join $root build gds] [file join $root build lef] \
        [otr::subckt_ports [file join $root cells $cell $cell.spice] $cell]
}

if {[catch {build_cell $root $::env(OTR_CELL)} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
