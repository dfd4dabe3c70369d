if {[info procs ::supply::deck] eq ""} {
    source [file join [file dirname [file normalize [info script]]] supply.tcl]
    source [file join [file dirname [file normalize [info script]]] supply_cells.tcl]
}

# OUTPUT-STAGE SWEEP
# A study, not a gate. Each point of a cell is a schematic: widths in whole
# tracks for every transistor, a stack order and a shaping option. The
# engine folds it (otrfold --case with the template's limits), and the legs
# it returns replace the devices of the cell's extracted netlist, whose
# wiring capacitance stays. So the chosen point is the drawn cell and every
# other point is its devices on the chosen layout's wiring. Each point runs
# the supply deck, a slew and delay deck and, for a tri-state cell, the Z
# capacitance deck, against the kit reference, at one corner.

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable designs {}
    # Per-side diffusion of an inner leg, um: half of a shared contact column
    variable side 0.19
}

# A design: -devices is a procedure from a parameter dict to transistors,
# -base the chosen parameters, -points {name changes description ...}, and
# -steps {parameter label {width ...} ...}, which adds a point
# PARAMETER_WIDTH, "LABEL WIDTH", for each width after the -points.
proc sweep::design {cell args} {
    variable designs
    set spec [dict create devices {} base {} points {} steps {} input {} inverting 0 static {}]
    foreach {key value} $args {
        set key [string range $key 1 end]
        if {![dict exists $spec $key]} { error "sweep::design $cell: unknown option -$key" }
        dict set spec $key $value
    }
    foreach key {devices base points input} {
        if {[dict get $spec $key] eq ""} { error "sweep::design $cell: no -$key" }
    }
    if {[llength [dict get $spec points]] % 3} { error "sweep::design $cell: -points is not a list of triples" }
    if {[llength [dict get $spec steps]] % 3} { error "sweep::design $cell: -steps is not a list of triples" }
    foreach {parameter label widths} [dict get $spec steps] {
        foreach width $widths {
            dict lappend spec points ${parameter}_$width [list $parameter $width] "$label $width"
        }
    }
    set names {}
    foreach {name changes description} [dict get $spec points] {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "sweep::design $cell: point name '$name' is not plain" }
        if {$name in $names} { error "sweep::design $cell: point $name twice" }
        lappend names $name
        dict for {key value} $changes {
            if {![dict exists [dict get $spec base] $key]} { error "sweep::design $cell: point $name sets unknown '$key'" }
        }
    }
    dict set designs $cell $spec
}

proc sweep::get {cell key} {
    variable designs
    if {![dict exists $designs $cell]} { error "no sweep for cell $cell" }
    return [dict get $designs $cell $key]
}

proc sweep::points {cell} {
    return [lmap {name changes description} [sweep::get $cell points] { set name }]
}

proc sweep::point {cell name} {
    foreach {point changes description} [sweep::get $cell points] {
        if {$point eq $name} {
            return [list [dict merge [sweep::get $cell base] $changes] $description]
        }
    }
    error "$cell has no sweep point '$name'"
}

# TRANSISTORS
# A transistor is {name drain gate source type tracks}, as a schematic line.

proc sweep::check_transistors {transistors} {
    set names {}
    foreach t $transistors {
        if {[llength $t] != 6} { error "transistor '$t' is not {name drain gate source type tracks}" }
        lassign $t name drain gate source type tracks
        if {$type ni {n p}} { error "transistor $name: type '$type' is neither n nor p" }
        if {![string is integer -strict $tracks] || $tracks < 2} { error "transistor $name: '$tracks' is no width of 2 tracks or more" }
        if {$name in $names} { error "transistor $name twice" }
        lappend names $name
    }
}

# Splits k whole legs' worth of tracks of one transistor onto another gate
proc sweep::split_gate {transistors name tracks gate suffix} {
    set out {}
    set found 0
    foreach t $transistors {
        lassign $t tname drain tgate source type width
        if {$tname ne $name} { lappend out $t; continue }
        set found 1
        if {$tracks >= $width} { error "$name: $tracks of its $width tracks cannot move to $gate" }
        lappend out [list $tname $drain $tgate $source $type [expr {$width - $tracks}]] \
            [list $tname$suffix $drain $gate $source $type $tracks]
    }
    if {!$found} { error "no transistor $name to split" }
    return $out
}

# FOLDING
# The engine's own case: the template's rows, limits and gaps, the wire term
# on as for a cell. Returns {slots legs} with legs {name {size count ...}}.

proc sweep::case_text {transistors} {
    variable root
    uplevel #0 [list source [file join $root layout template.tcl]]
    upvar #0 ::otr::T T
    set lines [list "rows n p" "size n $T(leg_min) $T(sn_max)" "size p $T(leg_min) $T(sp_max)" \
        "budget $T(s_budget)" "gap same $T(break_slots)" "gap diff $T(break_slots)" "wire on"]
    foreach t $transistors {
        lassign $t name drain gate source type tracks
        lappend lines "t $name $type $drain $gate $source $tracks $tracks"
    }
    return [join $lines \n]\n
}

# The engine works in build/fold/case_NAME, so NAME is unique per run.
proc sweep::fold {transistors folder} {
    variable root
    file mkdir $folder
    set path [file join $folder sweep_[file tail $folder].case]
    set f [open $path w]
    puts -nonewline $f [sweep::case_text $transistors]
    close $f
    if {[catch {exec [info nameofexecutable] [file join $root engine bin otrfold] --case $path} text]} {
        error "otrfold on $path: $text"
    }
    return [sweep::read_fold $text [lmap t $transistors { lindex $t 0 }]]
}

proc sweep::read_fold {text names} {
    set legs [dict create]
    set slots ""
    set state ""
    foreach line [split $text \n] {
        regexp {^area ([0-9]+)$} $line - slots
        regexp {^state (\S+)$} $line - state
        if {![regexp {^fold (\S+) (.*)$} $line - name parts]} continue
        set found {}
        foreach part $parts {
            if {![regexp {^([0-9]+)x([0-9]+)$} $part - count size]} { error "otrfold: cannot read '$line'" }
            lappend found $size $count
        }
        dict set legs $name $found
    }
    if {$state ne "optimal"} { error "otrfold: state '$state', not optimal" }
    if {$slots eq ""} { error "otrfold: no area line" }
    foreach name $names {
        if {![dict exists $legs $name]} { error "otrfold: no folding of $name" }
    }
    return [list $slots $legs]
}

# NETLIST
# The extracted subcircuit with its devices replaced by the folded legs, one
# device per leg, and its capacitors kept.

proc sweep::netlist {cell base transistors legs} {
    variable side
    lassign [supply::read_subckt $base $cell] ports devices others
    set lines [list "* $cell sweep point: folded legs on the wiring of $base" ".subckt $cell $ports"]
    foreach t $transistors {
        lassign $t name drain gate source type
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
        set k 0
        foreach {size count} [dict get $legs $name] {
            set w [expr {$size * 0.18}]
            set area [expr {$side * $w}]
            set perimeter [expr {$w + 2 * $side}]
            for {set i 0} {$i < $count} {incr i} {
                lappend lines [format "X%s_%d %s %s %s %s %s ad=%.5gp pd=%.5gu as=%.5gp ps=%.5gu w=%.5gu l=0.13u pre_layout=0" \
                    $name $k $drain $gate $source $bulk $model $area $perimeter $area $perimeter $w]
                incr k
            }
        }
    }
    lappend lines {*}$others ".ends $cell"
    return [join $lines \n]\n
}

# SLEW AND DELAY DECK
# The slew bench's stimulus (one data input stepped up and down with the
# cell enabled, 0.161 ns ramps) at both supply loads, with 50 % delays.

proc sweep::slew_deck {cell vdd} {
    set kit [supply::get $cell kit]
    set drive [supply::get $cell drive]
    set input [sweep::get $cell input]
    set static [sweep::get $cell static]
    set out [supply::node [supply::output $cell]]
    set in [supply::node $input]
    set lines [list "* Slew and delay of $cell against $kit, $input to [supply::output $cell]" \
        "* Written by char/sweep.tcl; do not edit." "vdd vdd 0 {vdd}" "vss vss 0 0" \
        "v$in $in 0 pwl(0 0 1n 0 1.161n {vdd} 6n {vdd} 6.161n 0)"]
    foreach pin [supply::inputs $cell] {
        if {$pin eq $input} continue
        if {![dict exists $static $pin]} { error "$cell: no static level for $pin" }
        lappend lines "v[supply::node $pin] [supply::node $pin] 0 [supply::level [dict get $static $pin]]"
    }
    set pins [lmap pin [supply::inputs $cell] { supply::node $pin }]
    set up [expr {[sweep::get $cell inverting] ? "fall" : "rise"}]
    set down [expr {[sweep::get $cell inverting] ? "rise" : "fall"}]
    set lo [format %.6g [expr {0.2 * $vdd}]]
    set mid [format %.6g [expr {0.5 * $vdd}]]
    set hi [format %.6g [expr {0.8 * $vdd}]]
    set printed {}
    set measures {}
    foreach {who subckt} [list ours $cell kit $kit] {
        foreach load [supply::loads_ff $cell] {
            set tag $who$load
            lappend lines "x$tag ${out}_$tag [join $pins { }] vdd vss $subckt" \
                [format "c%s %s_%s 0 %gf" $tag $out $tag $load]
            set z "v(${out}_$tag)"
            lappend measures \
                "meas tran ${tag}_rise trig $z val=$lo rise=1 targ $z val=$hi rise=1" \
                "meas tran ${tag}_fall trig $z val=$hi fall=1 targ $z val=$lo fall=1" \
                "meas tran ${tag}_dup trig v($in) val=$mid rise=1 targ $z val=$mid $up=1" \
                "meas tran ${tag}_ddown trig v($in) val=$mid fall=1 targ $z val=$mid $down=1"
        }
    }
    lappend lines "" ".control" "tran 1p 12n 0 2p" {*}$measures
    foreach load [supply::loads_ff $cell] {
        foreach q {rise fall dup ddown} {
            lappend lines "let ${q}_ratio_$load = ours${load}_$q/kit${load}_$q"
            lappend printed ${q}_ratio_$load
        }
    }
    lappend lines {*}[supply::echo $printed] "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# RUN
# One point at one corner in its own folder; writes out as "key value"
# lines: slots, then per load (fF) rise, fall, delay (the slower edge's
# ratio), vdd and vss, and zcap for a tri-state cell.

proc sweep::run_point {cell name corner out} {
    variable root
    lassign [sweep::point $cell $name] params description
    set transistors [[sweep::get $cell devices] $params]
    sweep::check_transistors $transistors
    set folder [file join $root build run sweep ${cell}_${name}_$corner]
    file delete -force $folder
    lassign [sweep::fold $transistors $folder] slots legs
    set netlist [file join $folder $cell.spice]
    set f [open $netlist w]
    puts -nonewline $f [sweep::netlist $cell [file join $root build extracted $cell.spice] $transistors $legs]
    close $f
    set kit [file join $root build extracted [supply::get $cell kit].spice]
    set netlists [list $netlist $kit]

    set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
    if {![dict exists $corners $corner]} { error "unknown corner '$corner'" }
    set decks [list supply [supply::deck $cell] slew [sweep::slew_deck $cell [dict get $corners $corner vdd]]]
    if {[supply::get $cell enable] ne ""} { lappend decks zcap [supply::zcap_deck $cell] }
    set figures [dict create]
    set cpu 0.0
    foreach {kind deck} $decks {
        supply::compose $deck $corner $netlists [file join $folder $kind]
        lassign [supply::run [file join $folder $kind]] found seconds
        set figures [dict merge $figures $found]
        set cpu [expr {$cpu + $seconds}]
    }

    set lines [list "cell $cell" "point $name" "corner $corner" "slots $slots" \
        "legs [list $legs]" [format "cpu %.1f" $cpu]]
    set k 0
    foreach load [supply::loads_ff $cell] {
        set delay [expr {max([sweep::one $figures dup_ratio_$load], [sweep::one $figures ddown_ratio_$load])}]
        lappend lines "rise_$load [sweep::one $figures rise_ratio_$load]" \
            "fall_$load [sweep::one $figures fall_ratio_$load]" "delay_$load $delay"
        foreach rail {vdd vss} {
            set values [dict get $figures ${rail}_ratio]
            if {[llength $values] != 2} { error "$folder: ${rail}_ratio printed [llength $values] times, not 2" }
            lappend lines "${rail}_$load [lindex $values $k]"
        }
        incr k
    }
    if {[supply::get $cell enable] ne ""} { lappend lines "zcap [sweep::one $figures ratio]" }
    set f [open $out.part w]
    puts $f [join $lines \n]
    close $f
    file rename -force $out.part $out
}

proc sweep::one {figures name} {
    if {![dict exists $figures $name]} { error "no figure $name" }
    set values [dict get $figures $name]
    if {[llength $values] != 1} { error "figure $name printed [llength $values] times" }
    return [lindex $values 0]
}

# Result file of run_point as a dict; every key it must hold is checked
proc sweep::read_result {path cell} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    set text [read $f]
    close $f
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([a-z_0-9]+) (.+)$} $line - key value]} { error "$path: cannot read '$line'" }
        dict set result $key $value
    }
    set keys {cell point corner slots legs}
    foreach load [supply::loads_ff $cell] {
        foreach q {rise fall delay vdd vss} { lappend keys ${q}_$load }
    }
    if {[supply::get $cell enable] ne ""} { lappend keys zcap }
    foreach key $keys {
        if {![dict exists $result $key]} { error "$path: no $key" }
    }
    foreach key [dict keys $result] {
        if {[regexp {^(rise|fall|delay|vdd|vss)_|^zcap$} $key] && ![string is double -strict [dict get $result $key]]} {
            error "$path: $key '[dict get $result $key]' is no number"
        }
    }
    if {[dict get $result cell] ne $cell} { error "$path: cell [dict get $result cell], not $cell" }
    return $result
}
