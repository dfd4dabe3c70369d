set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char liberty.tcl]

proc workers {} {
    if {[info exists ::env(OTR_JOBS)]} {
        if {![regexp {^[1-9][0-9]*$} $::env(OTR_JOBS)]} {
            error "OTR_JOBS='$::env(OTR_JOBS)' is not a count of ngspice runs"
        }
        return $::env(OTR_JOBS)
    }
    if {[catch {exec nproc} count]} { return 1 }
    return $count
}

proc main {root argv} {
    set kit [expr {[lsearch -exact $argv --kit] >= 0}]
    set argv [lsearch -all -inline -not -exact $argv --kit]
    if {[llength $argv] < 1} { error "usage: char.tcl CORNER \[--kit\] \[CELL ...\]" }
    set limits signoff/[expr {$kit ? "kitref" : "otr"}].limits.toml
    set corners [otrchar::read_corners [file join $root $limits]]
    set cname [lindex $argv 0]
    if {![dict exists $corners $cname]} { error "no corner $cname in $limits" }
    set corner [dict get $corners $cname]

    # CELLS
    # The kit references are read from the kit's LEF and written to a library
    # of their own, so that make lib never sees them.
    if {$kit} {
        source [file join $root char kitref.tcl]
        set work [file join $root build char kitref $cname]
        set lib [file join $root build kitref kitref_$cname.lib]
        set kitlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    } else {
        source [file join $root char cells.tcl]
        set work [file join $root build char $cname]
        set lib [file join $root build lib otr_$cname.lib]
    }
    set names [lrange $argv 1 end]
    if {$names eq ""} { set names $otrchar::cells }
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
                    [otrchar::sweep_body $name $corner $arc $cases [otrchar::screen_points $name]]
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
                    [otrchar::sweep_body $name $corner $arc $cases [otrchar::table_points $name $arc]]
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
        set lef [expr {$kit ? $kitlef : [file join $root build lef $name.lef]}]
        lassign [views::lef_size $lef $name] width height
        set area [expr {$width * $height}]
        dict set data $name [dict create area $area \
            leakage $leakage caps $caps zcap $zcap arcs $arcs]
    }

    if {$kit} {
        otrchar::write_liberty $lib $corner $data kitref "sg13g2_stdcell kit references"
    } else {
        otrchar::write_liberty $lib $corner $data
    }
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
