set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char liberty.tcl]
source [file join $root char cells.tcl]

proc workers {} {
    if {[info exists ::env(OTR_JOBS)] && [string is integer -strict $::env(OTR_JOBS)]} {
        return $::env(OTR_JOBS)
    }
    if {[catch {exec nproc} count]} { return 1 }
    return $count
}

proc main {root argv} {
    if {[llength $argv] < 1} { error "usage: char.tcl CORNER \[CELL ...\]" }
    set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
    set cname [lindex $argv 0]
    if {![dict exists $corners $cname]} { error "no corner $cname in signoff/otr.limits.toml" }
    set corner [dict get $corners $cname]
    set names [lrange $argv 1 end]
    if {$names eq ""} { set names $otrchar::cells }
    set work [file join $root build char $cname]
    file delete -force $work

    # SCREENING AND STATIC RUNS
    set decks {}
    set jobs {}
    foreach name $names {
        set netlist [file join $root build extracted $name.spice]
        if {![file readable $netlist]} { error "$netlist is missing: run signoff extract" }
        set levels [dict create]
        foreach pin [otrchar::get $name inputs] { dict set levels $pin 0 }
        set head [otrchar::head $name $corner $netlist $levels]
        set deck [file join $work $name static deck.sp]
        otrchar::write_deck $deck $head [otrchar::static_body $name $corner]
        lappend decks $deck
        lappend jobs [list static $name]
        set a 0
        foreach arc [otrchar::arcs $name] {
            dict for {edge cases} [dict get $arc cases] {
                if {![otrchar::needs_screening $arc $cases]} continue
                set deck [file join $work $name screen_${a}_$edge deck.sp]
                otrchar::write_deck $deck $head \
                    [otrchar::sweep_body $name $corner $arc $cases {{0 0} {0 6} {6 0} {6 6}}]
                lappend decks $deck
                lappend jobs [list screen $name $a $edge]
            }
            incr a
        }
    }
    set cpu [dict create]
    set found [dict create]
    foreach job $jobs result [otrchar::run_decks $decks [workers]] {
        lassign $result folder text seconds
        set name [lindex $job 1]
        set before [expr {[dict exists $cpu $name] ? [dict get $cpu $name] : 0.0}]
        dict set cpu $name [expr {$before + $seconds}]
        dict set found $job $text
    }

    # TABLE RUNS
    set decks {}
    set tables {}
    set swept [dict create]
    foreach name $names {
        set netlist [file join $root build extracted $name.spice]
        set levels [dict create]
        foreach pin [otrchar::get $name inputs] { dict set levels $pin 0 }
        set head [otrchar::head $name $corner $netlist $levels]
        set a 0
        foreach arc [otrchar::arcs $name] {
            dict for {edge cases} [dict get $arc cases] {
                if {[otrchar::needs_screening $arc $cases]} {
                    set results [otrchar::results [dict get $found [list screen $name $a $edge]] R]
                    set keep [otrchar::slowest_cases $name $corner $arc $cases $results]
                    set cases [lmap c $keep { lindex $cases $c }]
                }
                dict set swept [list $name $a $edge] $cases
                set deck [file join $work $name table_${a}_$edge deck.sp]
                otrchar::write_deck $deck $head \
                    [otrchar::sweep_body $name $corner $arc $cases [otrchar::table_points $arc]]
                lappend decks $deck
                lappend tables [list $name $a $edge]
            }
            incr a
        }
    }
    foreach job $tables result [otrchar::run_decks $decks [workers]] {
        lassign $result folder text seconds
        set name [lindex $job 0]
        dict set cpu $name [expr {[dict get $cpu $name] + $seconds}]
        dict set found [list table {*}$job] $text
    }

    # READ BACK
    set data [dict create]
    foreach name $names {
        set text [dict get $found [list static $name]]
        set leak [otrchar::results $text L]
        set states [otrchar::states [otrchar::get $name inputs]]
        set leakage {}
        for {set k 0} {$k < [llength $states]} {incr k} {
            if {![dict exists $leak $k]} { error "$name: no leakage of state $k" }
            lappend leakage [lindex $states $k] [lindex [dict get $leak $k] 0]
        }
        lassign [otrchar::read_caps $name $text] caps zcap
        set arcs {}
        set a 0
        foreach arc [otrchar::arcs $name] {
            set per_edge [dict create]
            dict for {edge -} [dict get $arc cases] {
                set cases [dict get $swept [list $name $a $edge]]
                set results [otrchar::results [dict get $found [list table $name $a $edge]] R]
                dict set per_edge $edge [otrchar::table $name $corner $arc $cases $results]
            }
            lappend arcs $arc $per_edge
            incr a
        }
        dict set data $name [dict create \
            area [otrchar::lef_area [file join $root build lef $name.lef]] \
            leakage $leakage caps $caps zcap $zcap arcs $arcs]
    }

    set lib [file join $root build lib otr_$cname.lib]
    otrchar::write_liberty $lib $corner $data
    set f [open [file join $work tables.tcl] w]
    puts $f [list set tables $data]
    close $f
    dict for {name seconds} $cpu {
        puts [format "char: %-14s %-16s %6.1f CPU s" $name $cname $seconds]
    }
    puts "char: wrote $lib"
}

if {[catch {main $root $argv} message]} {
    puts stderr "char: $message"
    exit 1
}
