# Characteriser of the otter-fold cells: ngspice decks on the netlists that
# `signoff extract` writes, read back into Liberty tables.

source [file join [file dirname [file normalize [info script]]] .. layout fold.tcl]

namespace eval otrchar {
    variable cells {}
    variable cell
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable quick 0.05          ;# ns, edges that only set up a measurement
    variable light 0.001         ;# pF
    variable pull_ohms 10000     ;# disable arcs: pull towards the other rail
    variable disable_share 0.1   ;# disable arcs: share of the swing
    variable fine "klu method=gear reltol=1e-3 chgtol=1e-16"
    variable steps_per_window 400
}

# CELLS

proc otrchar::cell {name args} {
    variable cells
    variable cell
    set entry [dict create name $name drive 1 three_state "" verilog ""]
    foreach {key value} $args {
        dict set entry [string trimleft $key -] $value
    }
    foreach key {inputs output function} {
        if {![dict exists $entry $key]} { error "cell $name: no -$key" }
    }
    set cell($name) $entry
    lappend cells $name
}

proc otrchar::get {name key} {
    variable cell
    return [dict get $cell($name) $key]
}

# Loads of a cell's tables, scaled with drive above 4.
proc otrchar::cell_loads {name} {
    variable loads
    set drive [otrchar::get $name drive]
    set scale [expr {$drive > 4 ? $drive / 4.0 : 1.0}]
    return [lmap load $loads { format %.6g [expr {$load * $scale}] }]
}

proc otrchar::lef_area {path} {
    if {![file readable $path]} { error "$path: cannot read the LEF" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text - w h]} {
        error "$path: no SIZE"
    }
    return [expr {$w * $h}]
}

# FUNCTIONS
# Liberty functions with ! & | ^ and parentheses, evaluated on a dict of levels.

proc otrchar::evaluate {function levels} {
    set text [string map {* & + |} $function]
    set expr ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "function '$function' names '$token', which is no input"
            }
            append expr [dict get $levels $token]
        } elseif {$token in {! ( ) ^}} {
            append expr $token
        } elseif {$token eq "&"} {
            append expr "&&"
        } elseif {$token eq "|"} {
            append expr "||"
        } else {
            error "function '$function' holds '$token'"
        }
    }
    if {[catch {expr $expr} value]} {
        error "function '$function' does not parse"
    }
    return [expr {$value ? 1 : 0}]
}

# Pins that a function names, in order of first mention.
proc otrchar::function_pins {function} {
    set pins {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$token ni $pins} { lappend pins $token }
    }
    return $pins
}

# Every assignment of levels to the given pins, as dicts.
proc otrchar::states {pins} {
    set result [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach state $result {
            lappend next [dict replace $state $pin 0] [dict replace $state $pin 1]
        }
        set result $next
    }
    return $result
}

# ARCS
# Each arc: related pin, kind (combinational, enable, disable), sense, and per
# output edge (rise, fall) the candidate cases {state input_edge}, where state
# holds the levels of the other inputs.

proc otrchar::arcs {name} {
    set inputs [otrchar::get $name inputs]
    set function [otrchar::get $name function]
    set enable [otrchar::get $name three_state]
    set enable_pins [otrchar::function_pins $enable]
    set arcs {}
    foreach pin $inputs {
        if {$pin in $enable_pins} continue
        set cases [dict create rise {} fall {}]
        set senses {}
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach state [otrchar::states $others] {
            if {$enable ne "" && [otrchar::evaluate $enable $state]} continue
            set low [otrchar::evaluate $function [dict replace $state $pin 0]]
            set high [otrchar::evaluate $function [dict replace $state $pin 1]]
            if {$low == $high} continue
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            # Input rising gives the output edge that high gives.
            dict lappend cases [expr {$high ? "rise" : "fall"}] [list $state rise]
            dict lappend cases [expr {$high ? "fall" : "rise"}] [list $state fall]
        }
        set senses [lsort -unique $senses]
        if {$senses eq ""} continue
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend arcs [dict create pin $pin kind combinational sense $sense cases $cases]
    }
    foreach pin $enable_pins {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        # The edge of the enable pin that turns the driver on.
        set on [expr {[otrchar::evaluate $enable [dict create $pin 1]] ? "fall" : "rise"}]
        set off [expr {$on eq "rise" ? "fall" : "rise"}]
        set enabling [dict create rise {} fall {}]
        set disabling [dict create rise {} fall {}]
        foreach state [otrchar::states $others] {
            set value [otrchar::evaluate $function $state]
            dict lappend enabling [expr {$value ? "rise" : "fall"}] [list $state $on]
            # Liberty names a disable edge by the output's level before it: 0 to Z is cell_rise.
            dict lappend disabling [expr {$value ? "fall" : "rise"}] [list $state $off]
        }
        set sense [expr {$on eq "fall" ? "negative_unate" : "positive_unate"}]
        set antisense [expr {$on eq "fall" ? "positive_unate" : "negative_unate"}]
        lappend arcs [dict create pin $pin kind enable sense $sense cases $enabling]
        lappend arcs [dict create pin $pin kind disable sense $antisense cases $disabling]
    }
    return $arcs
}

# CORNERS
# The [[corner]] tables of the locked limits file.

proc otrchar::read_corners {path} {
    if {![file readable $path]} { error "$path: cannot read the corners" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set corners {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} continue
        if {$text eq {[[corner]]}} {
            lappend corners [dict create]
            set inside 1
            continue
        }
        if {[string match {\[*} $text]} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text - key value]} {
            error "$path:$number: cannot parse '$text'"
        }
        set entry [lindex $corners end]
        dict set entry $key [string trim $value \"]
        lset corners end $entry
    }
    set result [dict create]
    foreach entry $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} { error "$path: a corner has no $key" }
        }
        dict set result [dict get $entry name] $entry
    }
    if {[dict size $result] == 0} { error "$path: no corner" }
    return $result
}

# DECKS

proc otrchar::node {pin} { return [string tolower $pin] }

proc otrchar::ports {netlist name} {
    return [otr::subckt_ports $netlist $name]
}

# Deck head: models, temperature, the cell with its supplies, a pwl source on
# every input, a load and a pull on the output.
proc otrchar::head {name corner netlist levels} {
    variable fine
    set vdd [dict get $corner vdd]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* $name at [dict get $corner name]" \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".include $netlist" \
        ".option $fine" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0"]
    foreach pin [otrchar::get $name inputs] {
        set v [expr {[dict get $levels $pin] * $vdd}]
        lappend lines "v[otrchar::node $pin] [otrchar::node $pin] 0 pwl(0 $v 1 $v)"
    }
    set out [otrchar::node [otrchar::get $name output]]
    # The pull is a conductance to a set level, off unless a run turns it on;
    # vpullsense measures what it carries.
    lappend lines "cload $out 0 1f" \
        "vgpull gpull 0 pwl(0 0 1 0)" \
        "vrpull rpull 0 pwl(0 0 1 0)" \
        "bpull $out pullsense i=v(gpull)*(v($out)-v(rpull))" \
        "vpullsense pullsense 0 0"
    set nodes [lmap port [otrchar::ports $netlist $name] { otrchar::node $port }]
    lappend lines "xdut $nodes $name"
    return $lines
}

proc otrchar::pwl {points} {
    return "\[ [join [lmap {t v} $points { format "%.6gn %.6g" $t $v }] { }] \]"
}

# One transient point: the related pin moves at t0 with the given slew from
# the state's levels, the output carries the load. Returns control lines that
# echo "R tag delay t20 t80 charge standing window" (seconds, coulombs,
# amperes, seconds).
proc otrchar::point {name corner arc case slew load tag} {
    variable pull_ohms
    variable disable_share
    variable steps_per_window
    lassign $case state edge
    set vdd [dict get $corner vdd]
    set pin [dict get $arc pin]
    set out [otrchar::node [otrchar::get $name output]]
    set node [otrchar::node $pin]
    set kind [dict get $arc kind]
    set drive [otrchar::get $name drive]

    # straight ramp whose 20 to 80 % time is the slew
    set ramp [expr {$slew / 0.6}]
    set t0 0.2
    set t1 [expr {$t0 + $ramp}]
    set settle [expr {0.6 + 40.0 * $load * 4.0 / max($drive, 1)}]
    if {$kind eq "disable"} {
        set settle [expr {$settle + 3.0 * $pull_ohms * $load * 1e-3}]
    }
    set stop [expr {$t1 + $settle}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]

    set lines {}
    foreach other [otrchar::get $name inputs] {
        if {$other eq $pin} continue
        set v [expr {[dict get $state $other] * $vdd}]
        lappend lines "alter @v[otrchar::node $other]\[pwl\] = [otrchar::pwl [list 0 $v 1000 $v]]"
    }
    lappend lines "alter @v$node\[pwl\] = [otrchar::pwl [list 0 $from $t0 $from $t1 $to 1000 $to]]"
    lappend lines [format "alter cload = %.6gp" $load]

    set before [otrchar::output_before $name $arc $case]
    set after [expr {1 - $before}]
    switch -- $kind {
        enable {
            # The output floats before the edge: hold it at the other rail until just before.
            set g [expr {100.0 * ($load + 0.01)}]
            set release [expr {$t0 - 0.05}]
            lappend lines "alter @vgpull\[pwl\] = [otrchar::pwl [list 0 $g $release $g [expr {$release + 0.01}] 0 1000 0]]"
            lappend lines "alter @vrpull\[pwl\] = [otrchar::pwl [list 0 [expr {$before * $vdd}] 1000 [expr {$before * $vdd}]]]"
        }
        disable {
            set g [expr {1.0 / $pull_ohms}]
            lappend lines "alter @vgpull\[pwl\] = [otrchar::pwl [list 0 $g 1000 $g]]"
            lappend lines "alter @vrpull\[pwl\] = [otrchar::pwl [list 0 [expr {$after * $vdd}] 1000 [expr {$after * $vdd}]]]"
        }
        default {
            lappend lines "alter @vgpull\[pwl\] = [otrchar::pwl {0 0 1000 0}]"
        }
    }

    set tmax [expr {$stop / $steps_per_window}]
    lappend lines [format "tran %.6gn %.6gn 0 %.6gn" [expr {$tmax / 10}] $stop $tmax]
    set half [expr {$vdd / 2.0}]
    set in_dir [expr {$edge eq "rise" ? "rise" : "fall"}]
    set out_dir [expr {$after ? "rise" : "fall"}]
    if {$kind eq "disable"} {
        # The share of the swing is taken from the level that the driver held
        # against the pull, which lies a little inside the rail.
        lappend lines [format "meas tran v0 find v(%s) at=%.6gn" $out [expr {$t0 - 0.01}]]
        set target [expr {$after ? $vdd : 0}]
        lappend lines "let level = v0 + $disable_share*($target - v0)"
        lappend lines "meas tran d trig v($node) val=$half $in_dir=1 targ v($out) val=\$&level $out_dir=1"
        lappend lines "let l20 = v0 + 0.2*($target - v0)" "let l80 = v0 + 0.8*($target - v0)"
        lappend lines "meas tran t20 when v($out)=\$&l20 $out_dir=1"
        lappend lines "meas tran t80 when v($out)=\$&l80 $out_dir=1"
    } else {
        lappend lines "meas tran d trig v($node) val=$half $in_dir=1 targ v($out) val=$half $out_dir=1"
        lappend lines "meas tran t20 when v($out)=[expr {0.2 * $vdd}] $out_dir=1"
        lappend lines "meas tran t80 when v($out)=[expr {0.8 * $vdd}] $out_dir=1"
    }
    lappend lines [format "meas tran q integ i(vvdd) from=%.6gn to=%.6gn" [expr {$t0 - 0.01}] $stop]
    lappend lines [format "meas tran istand find i(vvdd) at=%.6gn" [expr {$stop - 0.002}]]
    lappend lines [format "let window = %.6ge-9" [expr {$stop - $t0 + 0.01}]]
    lappend lines "echo \"R $tag \$&d \$&t20 \$&t80 \$&q \$&istand \$&window\"" "destroy all"
    return $lines
}

# Output level before the related pin moves (0 or 1).
proc otrchar::output_before {name arc case} {
    lassign $case state edge
    set pin [dict get $arc pin]
    set function [otrchar::get $name function]
    set start [dict replace $state $pin [expr {$edge eq "rise" ? 0 : 1}]]
    switch -- [dict get $arc kind] {
        combinational { return [otrchar::evaluate $function $start] }
        enable { return [expr {1 - [otrchar::evaluate $function $state]}] }
        disable { return [otrchar::evaluate $function $state] }
    }
}

proc otrchar::write_deck {path head body} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f [join $head \n]
    puts $f ".control"
    puts $f [join $body \n]
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
}

# RUNS
# Every deck runs in its own folder with one ngspice thread; up to `workers`
# run at once. Returns {folder log-text cpu-seconds} per deck, in order.

proc otrchar::run_decks {decks workers} {
    variable pool
    array unset pool
    set pool(queue) $decks
    set pool(running) 0
    set pool(done) 0
    set pool(total) [llength $decks]
    set pool(failed) {}
    set pool(workers) $workers
    otrchar::spawn
    while {$pool(done) < $pool(total)} {
        vwait otrchar::pool(done)
    }
    if {$pool(failed) ne ""} {
        error "ngspice failed: [join $pool(failed) {; }]"
    }
    set results {}
    foreach deck $decks {
        set folder [file dirname $deck]
        set f [open [file join $folder ngspice.log] r]
        set text [read $f]
        close $f
        set cpu 0.0
        if {[file exists [file join $folder cpu.txt]]} {
            set f [open [file join $folder cpu.txt] r]
            set words [string trim [read $f]]
            close $f
            if {[regexp {^([0-9.]+)\s+([0-9.]+)$} [lindex [split $words \n] end] - user system]} {
                set cpu [expr {$user + $system}]
            } else {
                error "[file join $folder cpu.txt]: cannot read '$words'"
            }
        } else {
            error "[file join $folder cpu.txt] is missing"
        }
        lappend results [list $folder $text $cpu]
    }
    return $results
}

proc otrchar::spawn {} {
    variable pool
    while {$pool(running) < $pool(workers) && [llength $pool(queue)]} {
        set deck [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set folder [file dirname $deck]
        otrchar::spiceinit $folder
        set script "cd '$folder' && SPICE_USERINIT_DIR='$folder' PDK=ihp-sg13g2\
            /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b [file tail $deck] > ngspice.log 2>&1"
        set channel [open |[list sh -c $script] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list otrchar::reap $channel $folder]
        incr pool(running)
    }
}

proc otrchar::reap {channel folder} {
    variable pool
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend pool(failed) "$folder: $message"
    } elseif {[otrchar::log_errors [file join $folder ngspice.log]] ne ""} {
        lappend pool(failed) "$folder: [otrchar::log_errors [file join $folder ngspice.log]]"
    }
    incr pool(running) -1
    otrchar::spawn
    incr pool(done)
}

proc otrchar::log_errors {log} {
    if {![file exists $log]} { return "no log" }
    set f [open $log r]
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!?$} $line]} {
            lappend found [string trim $line]
        }
    }
    return [join [lrange $found 0 2] { | }]
}

proc otrchar::spiceinit {folder} {
    set root $::env(PDK_ROOT)
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    foreach osdi [lsort [glob -directory [file join $root ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        puts $f "osdi $osdi"
    }
    close $f
}

# Lines "R tag v1 v2 ..." of a log, as a dict tag -> values.
proc otrchar::results {text marker} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $marker} {
            set values [lrange $line 2 end]
            foreach v $values {
                if {![string is double -strict $v]} {
                    error "unparsed result line '$line'"
                }
            }
            dict set found [lindex $line 1] $values
        }
    }
    return $found
}

# STATIC RUNS
# Leakage in every input state, input capacitance by charge over swing, and
# the output's own capacitance while the driver is off.

proc otrchar::static_body {name corner} {
    variable quick
    variable light
    set vdd [dict get $corner vdd]
    set inputs [otrchar::get $name inputs]
    set out [otrchar::node [otrchar::get $name output]]
    set body {}

    set k 0
    foreach state [otrchar::states $inputs] {
        foreach pin $inputs {
            set v [expr {[dict get $state $pin] * $vdd}]
            lappend body "alter @v[otrchar::node $pin]\[pwl\] = [otrchar::pwl [list 0 $v 1000 $v]]"
        }
        lappend body "op"
        set terms [list "$vdd*i(vvdd)"]
        foreach pin $inputs {
            lappend terms "[expr {[dict get $state $pin] * $vdd}]*i(v[otrchar::node $pin])"
        }
        lappend body "let p = -([join $terms +])" "echo \"L $k \$&p\"" "destroy all"
        incr k
    }

    set ramp [expr {$quick / 0.6}]
    set t0 0.2
    set stop [expr {$t0 + $ramp + 1.0}]
    set tmax [expr {$stop / 400}]
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set k 0
        foreach state [otrchar::states $others] {
            foreach edge {rise fall} {
                set from [expr {$edge eq "rise" ? 0 : $vdd}]
                set to [expr {$edge eq "rise" ? $vdd : 0}]
                foreach other $others {
                    set v [expr {[dict get $state $other] * $vdd}]
                    lappend body "alter @v[otrchar::node $other]\[pwl\] = [otrchar::pwl [list 0 $v 1000 $v]]"
                }
                lappend body "alter @v[otrchar::node $pin]\[pwl\] = [otrchar::pwl [list 0 $from $t0 $from [expr {$t0 + $ramp}] $to 1000 $to]]"
                lappend body [format "alter cload = %.6gp" $light]
                lappend body [format "tran %.6gn %.6gn 0 %.6gn" [expr {$tmax / 10}] $stop $tmax]
                lappend body [format "meas tran q integ i(v%s) from=%.6gn to=%.6gn" [otrchar::node $pin] [expr {$t0 - 0.05}] $stop]
                lappend body [format "meas tran istand find i(v%s) at=%.6gn" [otrchar::node $pin] [expr {$stop - 0.002}]]
                lappend body [format "let c = abs(q - istand*%.6ge-9)/%s" [expr {$stop - $t0 + 0.05}] $vdd]
                lappend body "echo \"C $pin:$k:$edge \$&c\"" "destroy all"
            }
            incr k
        }
    }

    # Output capacitance with the driver off: the pull, made stiff, drives it.
    set enable [otrchar::get $name three_state]
    if {$enable ne ""} {
        set k 0
        foreach state [otrchar::states $inputs] {
            if {![otrchar::evaluate $enable $state]} continue
            foreach pin $inputs {
                set v [expr {[dict get $state $pin] * $vdd}]
                lappend body "alter @v[otrchar::node $pin]\[pwl\] = [otrchar::pwl [list 0 $v 1000 $v]]"
            }
            foreach edge {rise fall} {
                set from [expr {$edge eq "rise" ? 0 : $vdd}]
                set to [expr {$edge eq "rise" ? $vdd : 0}]
                lappend body "alter cload = 1e-21"
                lappend body "alter @vgpull\[pwl\] = [otrchar::pwl {0 0.1 1000 0.1}]"
                lappend body "alter @vrpull\[pwl\] = [otrchar::pwl [list 0 $from $t0 $from [expr {$t0 + $ramp}] $to 1000 $to]]"
                lappend body [format "tran %.6gn %.6gn 0 %.6gn" [expr {$tmax / 10}] $stop $tmax]
                lappend body [format "meas tran q integ i(vpullsense) from=%.6gn to=%.6gn" [expr {$t0 - 0.05}] $stop]
                lappend body [format "meas tran istand find i(vpullsense) at=%.6gn" [expr {$stop - 0.002}]]
                lappend body [format "let c = abs(q - istand*%.6ge-9)/%s" [expr {$stop - $t0 + 0.05}] $vdd]
                lappend body "echo \"C [otrchar::get $name output]:$k:$edge \$&c\"" "destroy all"
            }
            incr k
        }
        lappend body "alter @vgpull\[pwl\] = [otrchar::pwl {0 0 1000 0}]"
    }
    return $body
}

# Input capacitances {pin {rise fall}} and the output's capacitance with its
# driver off, each the largest over the states, in pF, from "C" result lines.
proc otrchar::read_caps {name text} {
    set caps [dict create]
    set zcap 0.0
    set output [otrchar::get $name output]
    dict for {tag values} [otrchar::results $text C] {
        lassign [split $tag :] pin - edge
        set farads [expr {[lindex $values 0] * 1e12}]
        if {$pin eq $output} {
            set zcap [expr {max($zcap, $farads)}]
            continue
        }
        if {![dict exists $caps $pin]} { dict set caps $pin {0 0} }
        lassign [dict get $caps $pin] rise fall
        if {$edge eq "rise"} { set rise [expr {max($rise, $farads)}] } else { set fall [expr {max($fall, $farads)}] }
        dict set caps $pin [list $rise $fall]
    }
    foreach pin [otrchar::get $name inputs] {
        if {![dict exists $caps $pin]} { error "$name: no capacitance of $pin" }
    }
    if {[otrchar::get $name three_state] ne "" && $zcap <= 0} {
        error "$name: no capacitance of $output with its driver off"
    }
    return [list $caps $zcap]
}

# TABLE RUNS

# Body for the given points {i j} of each case, tagged "case_i_j".
proc otrchar::sweep_body {name corner arc cases points} {
    variable slews
    set loads [otrchar::cell_loads $name]
    set body {}
    set c 0
    foreach case $cases {
        foreach point $points {
            lassign $point i j
            lappend body {*}[otrchar::point $name $corner $arc $case \
                [lindex $slews $i] [lindex $loads $j] ${c}_${i}_$j]
        }
        incr c
    }
    return $body
}

proc otrchar::all_points {} {
    set points {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} { lappend points [list $i $j] }
    }
    return $points
}

# Delay, slew and internal energy of one point from its result line.
proc otrchar::figures {name corner arc case load values} {
    lassign $values delay t20 t80 q istand window
    set vdd [dict get $corner vdd]
    set supplied [expr {-$vdd * ($q - $istand * $window)}]
    set rising [expr {1 - [otrchar::output_before $name $arc $case]}]
    set energy [expr {$rising ? $supplied - $load * 1e-12 * $vdd * $vdd : $supplied}]
    return [list [expr {$delay * 1e9}] [expr {abs($t80 - $t20) * 1e9}] [expr {$energy * 1e12}]]
}

# Cases to sweep: every case that is slowest, or within 2 % of it, at one of
# the four corner points of the table.
proc otrchar::slowest_cases {name corner arc cases results} {
    set loads [otrchar::cell_loads $name]
    set keep {}
    foreach point {{0 0} {0 6} {6 0} {6 6}} {
        lassign $point i j
        set delays {}
        for {set c 0} {$c < [llength $cases]} {incr c} {
            set tag ${c}_${i}_$j
            if {![dict exists $results $tag]} { error "$name [dict get $arc pin]: no screening result $tag" }
            lappend delays [lindex [otrchar::figures $name $corner $arc [lindex $cases $c] \
                [lindex $loads $j] [dict get $results $tag]] 0]
        }
        set most [tcl::mathfunc::max {*}$delays]
        for {set c 0} {$c < [llength $cases]} {incr c} {
            if {[lindex $delays $c] >= 0.98 * $most} { lappend keep $c }
        }
    }
    return [lsort -integer -unique $keep]
}

# Table of one arc edge: per point the figures of the slowest swept case.
proc otrchar::table {name corner arc cases results} {
    set loads [otrchar::cell_loads $name]
    set delay {}
    set slew {}
    set energy {}
    for {set i 0} {$i < 7} {incr i} {
        set drow {}
        set srow {}
        set erow {}
        for {set j 0} {$j < 7} {incr j} {
            set best ""
            for {set c 0} {$c < [llength $cases]} {incr c} {
                set tag ${c}_${i}_$j
                if {![dict exists $results $tag]} { error "$name [dict get $arc pin]: no result $tag" }
                set f [otrchar::figures $name $corner $arc [lindex $cases $c] [lindex $loads $j] [dict get $results $tag]]
                if {$best eq "" || [lindex $f 0] > [lindex $best 0]} { set best $f }
            }
            lassign $best d s e
            lappend drow $d
            lappend srow $s
            lappend erow $e
        }
        lappend delay $drow
        lappend slew $srow
        lappend energy $erow
    }
    return [dict create delay $delay slew $slew energy $energy]
}
