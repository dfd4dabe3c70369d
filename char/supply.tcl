if {[info procs ::otrchar::read_corners] eq ""} {
    source [file join [file dirname [file normalize [info script]]] otrchar.tcl]
}

namespace eval supply {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {}
    variable ramp 0.161            ;# ns, 0 to 100 % of an input edge
    variable period 3.0            ;# ns, one step of a sequence
    variable lead 0.5              ;# ns from a step's start to its input edge
    # Largest time step, in ns. It must not divide the step times: at 2 ps
    # ngspice lands a hair short of an edge's breakpoint and stops on
    # "timestep too small". Cell peaks at 4.9 ps are within 0.1 % of those
    # at 1.5 ps.
    variable tmax 0.0049
    variable loads {10 39}         ;# fF per unit of drive
    variable hold_siemens 10.0

    # A hold is let go release ns before the end of its step, over a tenth
    # of that, so the next edge meets a floating output.
    variable release 0.5
}

# CELLS
# Each step of -steps is {edge changes description}. An edge of "-" is a
# setup step, which is run but not measured; "hold LEVEL" among its changes
# holds the output at that level through the hold conductance for the step.

proc supply::cell {name args} {
    variable cells
    set spec [dict create kit {} parallel 1 drive 1 ports {} start {} enable {} steps {}]
    foreach {key value} $args {
        set key [string range $key 1 end]
        if {![dict exists $spec $key]} { error "supply::cell $name: unknown option -$key" }
        dict set spec $key $value
    }
    foreach key {kit ports steps} {
        if {[dict get $spec $key] eq ""} { error "supply::cell $name: no -$key" }
    }
    if {[llength [dict get $spec steps]] % 3} { error "supply::cell $name: -steps is not a list of triples" }
    dict set cells $name $spec
}

proc supply::get {name key} {
    variable cells
    if {![dict exists $cells $name]} { error "no supply bench for cell $name" }
    return [dict get $cells $name $key]
}

proc supply::short {name} { return [regsub {^otr_} $name {}] }

proc supply::output {name} { return [lindex [supply::get $name ports] 0] }

proc supply::inputs {name} {
    return [lrange [supply::get $name ports] 1 end-2]
}

# Measured edges in order: {edge description}
proc supply::edges {name} {
    set edges {}
    foreach {edge changes description} [supply::get $name steps] {
        if {$edge ne "-"} { lappend edges $edge $description }
    }
    return $edges
}

proc supply::loads_ff {name} {
    variable loads
    set drive [supply::get $name drive]
    return [lmap load $loads { expr {$load * $drive} }]
}

proc supply::node {pin} { return [string tolower $pin] }

proc supply::level {value} {
    if {$value == 0} { return 0 }
    if {$value == 1} { return "{vdd}" }
    error "level '$value' is neither 0 nor 1"
}

# PWL of a signal that steps at the given times: changes is a list of
# {time level}, levels as 0 or 1.
proc supply::pwl {start changes width} {
    set points [list "0 [supply::level $start]"]
    set now $start
    foreach {time level} $changes {
        if {$level == $now} continue
        lappend points [format "%.6gn %s" $time [supply::level $now]]
        lappend points [format "%.6gn %s" [expr {$time + $width}] [supply::level $level]]
        set now $level
    }
    return "pwl([join $points { }])"
}

# Timing of the sequence: {edge start end hold} per step, in ns
proc supply::timeline {name} {
    variable period
    set steps {}
    set t 0.0
    foreach {edge changes description} [supply::get $name steps] {
        set hold [expr {[dict exists $changes hold] ? [dict get $changes hold] : ""}]
        lappend steps [list $edge $t [expr {$t + $period}] $hold $changes]
        set t [expr {$t + $period}]
    }
    return $steps
}

proc supply::stop {name} {
    variable period
    return [expr {[llength [supply::timeline $name]] * $period + 0.25}]
}

# MEASURES
# Lines for one supply pair over one window. VDD's forward current leaves
# its source into the cell, which ngspice gives as a negative i(); VSS's
# enters its source, a positive i(). Peaks are in uA and charges in fC, each
# forward; a reverse figure is the largest current against that sense, and
# is negative where none flows.
proc supply::measures {tag vdd vss from to} {
    set window [format "from=%.6gn to=%.6gn" $from $to]
    return [list \
        "meas tran ${tag}_vdd_lo min i($vdd) $window" \
        "meas tran ${tag}_vdd_hi max i($vdd) $window" \
        "meas tran ${tag}_vdd_int integ i($vdd) $window" \
        "meas tran ${tag}_vss_hi max i($vss) $window" \
        "meas tran ${tag}_vss_lo min i($vss) $window" \
        "meas tran ${tag}_vss_int integ i($vss) $window" \
        "let ${tag}_vdd_pk = -1e6*${tag}_vdd_lo" \
        "let ${tag}_vdd_rev = 1e6*${tag}_vdd_hi" \
        "let ${tag}_vdd_q = -1e15*${tag}_vdd_int" \
        "let ${tag}_vss_pk = 1e6*${tag}_vss_hi" \
        "let ${tag}_vss_rev = -1e6*${tag}_vss_lo" \
        "let ${tag}_vss_q = 1e15*${tag}_vss_int"]
}

proc supply::quantities {} { return {vdd_pk vdd_rev vdd_q vss_pk vss_rev vss_q} }

proc supply::echo {names} {
    return [lmap name $names { format {echo "%s = $&%s"} $name $name }]
}

# Instances of the deck: {who load instance-tag}
proc supply::instances {name} {
    variable loads
    set found {}
    foreach who {ours kit} {
        foreach load $loads {
            lappend found [list $who $load $who$load]
        }
    }
    return $found
}

# SUPPLY DECK

proc supply::deck {name} {
    variable ramp
    variable lead
    variable tmax
    variable hold_siemens
    variable release
    set kit [supply::get $name kit]
    set parallel [supply::get $name parallel]
    set drive [supply::get $name drive]
    set out [supply::output $name]
    set enable [supply::get $name enable]
    set reference [expr {$parallel > 1 ? "$parallel $kit in parallel" : $kit}]
    set timeline [supply::timeline $name]
    set lines [list "* Supply current of $name against $reference, each output edge at 10 and 39 fF per unit of drive" \
        "* Written by char/supply.tcl; do not edit."]

    lappend lines "" "* INPUTS"
    foreach pin [supply::inputs $name] {
        set changes {}
        foreach step $timeline {
            lassign $step edge start end hold what
            if {[dict exists $what $pin]} {
                lappend changes [expr {$start + $lead}] [dict get $what $pin]
            }
        }
        lappend lines "v[supply::node $pin] [supply::node $pin] 0 [supply::pwl [dict get [supply::get $name start] $pin] $changes $ramp]"
    }

    # The hold conductance and level, in siemens and volts
    if {$enable ne ""} {
        set gpoints {0 0}
        set vchanges {}
        set vstart 0
        foreach step $timeline {
            lassign $step edge start end hold
            if {$hold eq ""} continue
            if {$vchanges eq ""} { set vstart $hold }
            lappend gpoints [format "%.6gn" $start] 0 [format "%.6gn" [expr {$start + 0.05}]] $hold_siemens \
                [format "%.6gn" [expr {$end - $release - $release / 10}]] $hold_siemens \
                [format "%.6gn" [expr {$end - $release}]] 0
            lappend vchanges [expr {$start - 0.1}] $hold
        }
        lappend lines "vhold_g hold_g 0 pwl([join $gpoints { }])"
        lappend lines "vhold_v hold_v 0 [supply::pwl $vstart $vchanges 0.01]"
    }

    lappend lines "" "* CELLS" \
        "* Each cell has its own supply sources and load."
    set pins [lmap pin [supply::inputs $name] { supply::node $pin }]
    foreach instance [supply::instances $name] {
        lassign $instance who load tag
        set z [supply::node $out]_$tag
        set cell [expr {$who eq "ours" ? $name : $kit}]
        set copies [expr {$who eq "ours" ? 1 : $parallel}]
        lappend lines "vdd_$tag vdd_$tag 0 {vdd}" "vss_$tag vss_$tag 0 0"
        for {set k 1} {$k <= $copies} {incr k} {
            set suffix [expr {$copies > 1 ? "_$k" : ""}]
            lappend lines "x$tag$suffix $z [join $pins { }] vdd_$tag vss_$tag $cell"
        }
        lappend lines [format "cload_%s %s 0 %gf" $tag $z [expr {$load * $drive}]]
        if {$enable ne ""} {
            lappend lines "bhold_$tag $z 0 i=v(hold_g)*(v($z)-v(hold_v))"
        }
    }

    lappend lines "" ".control" [format "tran 1p %.6gn 0 %gp" [supply::stop $name] [expr {$tmax * 1000}]]
    set printed {}
    foreach instance [supply::instances $name] {
        lassign $instance who load tag
        foreach rail {vdd vss} { set peaks($tag,$rail) {} }
        foreach step $timeline {
            lassign $step edge start end
            if {$edge eq "-"} continue
            lappend lines {*}[supply::measures ${tag}_$edge vdd_$tag vss_$tag $start $end]
            foreach quantity [supply::quantities] { lappend printed ${tag}_${edge}_$quantity }
            foreach rail {vdd vss} { lappend peaks($tag,$rail) "\$&${tag}_${edge}_${rail}_pk" }
        }
        foreach rail {vdd vss} {
            lappend lines "compose ${tag}_${rail}_all values [join $peaks($tag,$rail) { }]" \
                "let ${tag}_${rail}_pk = maximum(${tag}_${rail}_all)"
            lappend printed ${tag}_${rail}_pk
        }
    }
    lappend lines {*}[supply::echo $printed]

    # The rows: the cell's largest peak over the reference's, once per load
    variable loads
    foreach rail {vdd vss} {
        foreach load $loads {
            lappend lines "let ${rail}_ratio_$load = ours${load}_${rail}_pk/kit${load}_${rail}_pk" \
                "echo \"${rail}_ratio = \$&${rail}_ratio_$load\""
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Z CAPACITANCE DECK
# The output is driven across the supply by a source with the driver off,
# up from a settled 0 and down from a settled 1, in each state of the data
# input; the charge over the swing, less the standing current, is the
# capacitance. Each edge starts from the operating point, as in the
# characteriser, because a stack node charged only by leakage is far from
# settled a few ns after Z moves. The larger of all four is kept.

proc supply::zcap_deck {name} {
    variable ramp
    variable period
    variable lead
    variable tmax
    set kit [supply::get $name kit]
    set parallel [supply::get $name parallel]
    set enable [supply::get $name enable]
    if {$enable eq ""} { error "$name has no three-state output" }
    set data [lsearch -all -inline -not -exact [supply::inputs $name] $enable]
    if {[llength $data] != 1} { error "$name: one data input expected, not '$data'" }
    set reference [expr {$parallel > 1 ? "$parallel $kit in parallel" : $kit}]
    set out [supply::output $name]
    set stop [expr {$period + 0.25}]
    set lines [list "* Z capacitance of $name with $enable high against $reference" \
        "* Written by char/supply.tcl; do not edit." \
        "" "vdd vdd 0 {vdd}" "vss vss 0 0" "v[supply::node $enable] [supply::node $enable] 0 {vdd}" \
        "v[supply::node $data]_0 [supply::node $data]_0 0 0" \
        "v[supply::node $data]_1 [supply::node $data]_1 0 {vdd}"]
    set tags {}
    foreach who {ours kit} {
        set cell [expr {$who eq "ours" ? $name : $kit}]
        set copies [expr {$who eq "ours" ? 1 : $parallel}]
        foreach state {0 1} {
            foreach edge {rise fall} {
                set tag ${who}_a${state}_$edge
                lappend tags $tag
                set z [supply::node $out]_$tag
                set from [expr {$edge eq "rise" ? 0 : 1}]
                lappend lines "vz_$tag $z 0 [supply::pwl $from [list $lead [expr {1 - $from}]] $ramp]"
                set pins [lmap pin [supply::inputs $name] {
                    expr {$pin eq $enable ? [supply::node $enable] : "[supply::node $data]_$state"}
                }]
                for {set k 1} {$k <= $copies} {incr k} {
                    set suffix [expr {$copies > 1 ? "_$k" : ""}]
                    lappend lines "x$tag$suffix $z [join $pins { }] vdd vss $cell"
                }
            }
        }
    }
    lappend lines "" ".control" [format "tran 1p %.6gn 0 %gp" $stop [expr {$tmax * 1000}]]
    set printed {}
    foreach tag $tags {
        set z [supply::node $out]_$tag
        lappend lines \
            [format "meas tran %s_int integ i(vz_%s) from=0n to=%.6gn" $tag $tag $period] \
            [format "meas tran %s_rest find i(vz_%s) at=%.6gn" $tag $tag [expr {$period - 0.01}]] \
            [format "meas tran %s_before find v(%s) at=%.6gn" $tag $z [expr {$lead - 0.1}]] \
            [format "meas tran %s_after find v(%s) at=%.6gn" $tag $z [expr {$period - 0.01}]] \
            [format "let %s_ff = 1e15*abs(%s_int - %s_rest*%.6ge-9)/abs(%s_after - %s_before)" $tag $tag $tag $period $tag $tag]
        lappend printed ${tag}_ff
    }
    foreach who {ours kit} {
        lappend lines "compose ${who}_all values [join [lmap tag $tags { expr {[string match ${who}_* $tag] ? "\$&${tag}_ff" : [continue]} }] { }]" \
            "let ${who}_ff = maximum(${who}_all)"
        lappend printed ${who}_ff
    }
    lappend lines {*}[supply::echo $printed] \
        "let ratio = ours_ff/kit_ff" "echo \"ratio = \$&ratio\"" \
        "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# RUNS
# A deck is run as signoff runs it: the kit's corner models, the corner's
# temperature and supply, and the netlists of signoff extract.

proc supply::header {corner} {
    variable root
    set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
    if {![dict exists $corners $corner]} { error "unknown corner '$corner'" }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    return [list "* $corner" \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corners $corner process]" \
        ".temp [dict get $corners $corner temp]" \
        ".param vdd=[dict get $corners $corner vdd]"]
}

# Writes folder/run.sp from a deck's text with the netlists included after
# its title line, and extra control lines before its quit.
proc supply::compose {deck corner netlists folder {extra {}}} {
    set lines [split [string trimright $deck \n] \n]
    set at [lsearch -exact $lines quit]
    if {$at < 0} { error "deck has no quit line" }
    set lines [linsert $lines $at {*}$extra]
    set head [supply::header $corner]
    foreach netlist $netlists {
        if {![file readable $netlist]} { error "$netlist: cannot read" }
        lappend head ".include [file normalize $netlist]"
    }
    set lines [linsert $lines 1 {*}$head]
    file mkdir $folder
    set f [open [file join $folder run.sp] w]
    puts $f [join $lines \n]
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    foreach osdi [lsort [glob -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        puts $f "osdi $osdi"
    }
    close $f
    return [file join $folder run.sp]
}

# Runs folder/run.sp; returns {figures cpu-seconds}. A failed run, an
# ngspice error or a figure that is no number is an error.
proc supply::run {folder} {
    set script "cd '$folder' && SPICE_USERINIT_DIR='$folder' PDK=ihp-sg13g2\
        /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1"
    if {[catch {exec sh -c $script} message]} {
        error "$folder: ngspice failed ($message)"
    }
    set f [open [file join $folder run.log] r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|^\s*error\b|^\s*fatal\b} $line]} {
            error "$folder: $line"
        }
    }
    set f [open [file join $folder cpu.txt] r]
    set words [lindex [split [string trim [read $f]] \n] end]
    close $f
    if {![regexp {^([0-9.]+)\s+([0-9.]+)$} $words - user system]} {
        error "$folder/cpu.txt: cannot read '$words'"
    }
    return [list [supply::figures $text] [expr {$user + $system}]]
}

# Echoed figures "name = number"; a name printed twice keeps every value
proc supply::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line - name value]} continue
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name: '$value' is no number"
        }
        dict lappend found $name $value
    }
    return $found
}

# SPLIT
# Each device's rail terminals (source, drain and bulk) are moved to a rail
# of its group, joined to the cell's rail by a zero-volt source inside the
# subcircuit, so the group's current can be read at any instant. A group is
# a channel-connected set of devices, named by what it drives and what
# gates it; two sets of one name (the two enable inverters of a double-height
# cell) make one group. Wiring capacitance stays on the rails, so it is the
# total less the groups.

proc supply::read_subckt {path name} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    set text [read $f]
    close $f
    set inside 0
    set ports {}
    set devices {}
    set others {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line - cell rest]} {
            set inside [expr {$cell eq $name}]
            if {$inside} { set ports $rest }
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        switch -regexp -- [string index $line 0] {
            {[Xx]} {
                lassign $line device drain gate source bulk model
                if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
                    error "$path: $name: device '$device' of unknown model '$model'"
                }
                lappend devices [list $device $drain $gate $source $bulk $model [lrange $line 6 end]]
            }
            {[Cc]} { lappend others $line }
            default { error "$path: $name: unparsed line '$line'" }
        }
    }
    if {$ports eq ""} { error "$path: no subcircuit $name" }
    if {$devices eq ""} { error "$path: $name has no devices" }
    return [list $ports $devices $others]
}

# Group names of devices in order, by channel-connected sets
proc supply::groups {name ports devices} {
    set output [lindex $ports 0]
    set enable [supply::get $name enable]
    set rails {VDD VSS}
    set count [llength $devices]
    for {set k 0} {$k < $count} {incr k} { set parent($k) $k }
    set first [dict create]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $devices $k] - drain - source
        foreach net [list $drain $source] {
            if {$net in $rails} continue
            if {[dict exists $first $net]} {
                set a [supply::root parent [dict get $first $net]]
                set b [supply::root parent $k]
                set parent($a) $b
            } else {
                dict set first $net $k
            }
        }
    }
    set sets [dict create]
    for {set k 0} {$k < $count} {incr k} { dict lappend sets [supply::root parent $k] $k }

    set names [lrepeat $count {}]
    dict for {top members} $sets {
        set nets {}
        set gates {}
        foreach k $members {
            lassign [lindex $devices $k] - drain gate source
            lappend nets $drain $source
            lappend gates $gate
        }
        set gates [lsort -unique $gates]
        if {$output in $nets} {
            set group [expr {$enable ne "" ? "output stack" : "output stage"}]
        } elseif {$gates eq [list $enable]} {
            set group "enable inverter"
        } elseif {$gates eq {S}} {
            set group "select inverter"
        } elseif {$gates eq {A}} {
            set group "predriver"
        } elseif {[llength [lsearch -all -inline -regexp $gates {^A[0-9]$}]]} {
            set group "first stage"
        } else {
            error "$name: no group for devices gated by {$gates}"
        }
        foreach k $members { lset names $k $group }
    }
    return $names
}

proc supply::root {array k} {
    upvar 1 $array parent
    while {$parent($k) != $k} { set k $parent($k) }
    return $k
}

proc supply::group_tag {group} { return [string map {" " _} $group] }

# Subcircuit text with split rails; returns {text groups}
proc supply::split_subckt {path name cell} {
    lassign [supply::read_subckt $path $name] ports devices others
    set names [supply::groups $cell $ports $devices]
    set groups [lsort -unique $names]
    set lines [list ".subckt $name $ports"]
    foreach device $devices group $names {
        lassign $device id drain gate source bulk model params
        set tag [supply::group_tag $group]
        set terminals {}
        foreach net [list $drain $gate $source $bulk] position {d g s b} {
            if {$position ne "g" && $net in {VDD VSS}} { set net ${net}_$tag }
            lappend terminals $net
        }
        lappend lines "$id [join $terminals { }] $model [join $params { }]"
    }
    foreach group $groups {
        set tag [supply::group_tag $group]
        lappend lines "vsplit_vdd_$tag VDD VDD_$tag 0" "vsplit_vss_$tag VSS_$tag VSS 0"
    }
    lappend lines {*}$others ".ends $name"
    return [list [join $lines \n]\n $groups]
}

# Runs the supply deck of a cell at one corner on split netlists and finds,
# for each instance and rail, the sample of its largest peak over the
# measured edges. Returns a list of dicts: who load rail edge time total
# groups {name current ...} wiring, currents in uA, time in ns.
proc supply::split_run {name corner extracted folder} {
    variable tmax
    set kit [supply::get $name kit]
    set netlists {}
    set groups [dict create]
    foreach {who cell} [list ours $name kit $kit] {
        lassign [supply::split_subckt [file join $extracted $cell.spice] $cell $name] text found
        dict set groups $who $found
        set path [file join $folder $cell.split.spice]
        file mkdir $folder
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        lappend netlists $path
    }
    set vectors {}
    foreach instance [supply::instances $name] {
        lassign $instance who load tag
        set copies [expr {$who eq "ours" ? 1 : [supply::get $name parallel]}]
        lappend vectors "i(vdd_$tag)" "i(vss_$tag)"
        foreach group [dict get $groups $who] {
            set gtag [supply::group_tag $group]
            foreach rail {vdd vss} {
                for {set k 1} {$k <= $copies} {incr k} {
                    set suffix [expr {$copies > 1 ? "_$k" : ""}]
                    lappend vectors "i(v.x$tag$suffix.vsplit_${rail}_$gtag)"
                }
            }
        }
    }
    set extra [list "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata split.txt [join $vectors { }]"]
    supply::compose [supply::deck $name] $corner $netlists $folder $extra
    lassign [supply::run $folder] figures cpu
    set table [supply::read_columns [file join $folder split.txt]]

    set peaks {}
    foreach instance [supply::instances $name] {
        lassign $instance who load tag
        set copies [expr {$who eq "ours" ? 1 : [supply::get $name parallel]}]
        foreach rail {vdd vss} {
            set sign [expr {$rail eq "vdd" ? -1.0 : 1.0}]
            set total [dict get $table "i(${rail}_$tag)"]
            set best -1e99
            set at -1
            set edge ""
            foreach step [supply::timeline $name] {
                lassign $step step_edge start end
                if {$step_edge eq "-"} continue
                set k 0
                foreach t [dict get $table time] value $total {
                    if {$t >= $start * 1e-9 && $t <= $end * 1e-9 && $sign * $value > $best} {
                        set best [expr {$sign * $value}]
                        set at $k
                        set edge $step_edge
                    }
                    incr k
                }
            }
            if {$at < 0} { error "$folder: no sample in the measured edges" }
            set parts {}
            set sum 0.0
            foreach group [dict get $groups $who] {
                set gtag [supply::group_tag $group]
                set current 0.0
                for {set k 1} {$k <= $copies} {incr k} {
                    set suffix [expr {$copies > 1 ? "_$k" : ""}]
                    set current [expr {$current + [lindex [dict get $table "i(v.x$tag$suffix.vsplit_${rail}_$gtag)"] $at]}]
                }
                lappend parts $group [expr {$current * 1e6}]
                set sum [expr {$sum + $current}]
            }
            lappend peaks [dict create who $who load $load rail $rail edge $edge \
                time [expr {[lindex [dict get $table time] $at] * 1e9}] \
                total [expr {$best * 1e6}] groups $parts wiring [expr {($best - $sum) * 1e6}]]
        }
    }
    return [list $peaks $figures $cpu]
}

# Columns of a wrdata file with one scale and a header of names
proc supply::read_columns {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    gets $f header
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time"} { error "$path: no header of vector names" }
    set columns [lrepeat [llength $names] {}]
    set rows 0
    while {[gets $f line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {$values eq ""} continue
        if {[llength $values] != [llength $names]} { error "$path: row [expr {$rows + 2}] has [llength $values] columns" }
        set k 0
        foreach value $values {
            lset columns $k end+1 $value
            incr k
        }
        incr rows
    }
    close $f
    if {$rows == 0} { error "$path: no rows" }
    set table [dict create]
    foreach name $names column $columns { dict set table $name $column }
    return $table
}

# FIGURES OF A SIGNOFF RUN
# The rows come from spec/values.csv of the run, and the figures of each
# edge from the log of the bench's run at that corner, which printed them.

proc supply::run_log {root bench corner} {
    return [file join $root build signoff otr spec $bench $corner run.log]
}

proc supply::bench_figures {root bench corner} {
    set path [supply::run_log $root $bench $corner]
    if {![file readable $path]} { error "$path: cannot read; make signoff writes it" }
    set f [open $path r]
    set text [read $f]
    close $f
    return [supply::figures $text]
}

# Rows of values.csv: {row corner value} in the order printed
proc supply::read_values {path} {
    if {![file readable $path]} { error "$path: cannot read; make signoff writes it" }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields row where value
        if {[llength $fields] != 5 || $row eq "" || $where eq "" || ![string is double -strict $value]} {
            error "$path: line $number is garbled: '$line'"
        }
        lappend rows [list $row $where $value]
    }
    return $rows
}

# One figure of a bench's log, which must be printed exactly once
proc supply::one {figures name {context ""}} {
    if {![dict exists $figures $name]} { error "${context}no figure $name" }
    set values [dict get $figures $name]
    if {[llength $values] != 1} { error "${context}figure $name printed [llength $values] times" }
    return [lindex $values 0]
}

# Edge figures of one cell at one corner: a dict keyed by load, then by
# who (ours, kit), then by edge, of dicts quantity -> value
proc supply::edge_figures {figures name {context ""}} {
    variable loads
    set table [dict create]
    foreach load $loads {
        foreach who {ours kit} {
            foreach {edge description} [supply::edges $name] {
                foreach quantity [supply::quantities] {
                    dict set table $load $who $edge $quantity \
                        [supply::one $figures $who${load}_${edge}_$quantity $context]
                }
            }
        }
    }
    return $table
}

# The largest of an edge quantity over the edges: {edge value}. Ties keep
# the first edge in sequence order.
proc supply::largest {table load who quantity} {
    set best {}
    dict for {edge values} [dict get $table $load $who] {
        set value [dict get $values $quantity]
        if {$best eq "" || $value > [lindex $best 1]} { set best [list $edge $value] }
    }
    if {$best eq ""} { error "no edges for $who at $load fF per unit of drive" }
    return $best
}
