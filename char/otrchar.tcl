source [file join [file dirname [file normalize [info script]]] .. layout fold.tcl]

namespace eval otrchar {
    variable cells {}
    variable cell
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}   ;# pF at drive 1
    variable quick 0.05          ;# ns, edges that only set up a measurement
    variable light 0.001         ;# pF
    variable fine "klu method=gear reltol=1e-3 chgtol=1e-16"
    variable steps_per_settle 400

    # Each window ends settle_taus time constants after the input ramp, with
    # an output resistance of settle_ohms / drive, about twice a kit cell's.
    variable settle_ns 0.6
    variable settle_ohms 16000
    variable settle_taus 10

    # An enabled output is held at the other rail through hold_per_pf
    # siemens per pF of load, an RC of 10 ps at most, and let go
    # hold_release ns before the edge.
    variable hold_per_pf 100.0
    variable hold_release 0.05

    # A disabled driver is timed into a source at half the supply, so the
    # load carries no current. The driver is off once its current has
    # fallen to off_share of its value before the edge.
    variable mid_siemens 1.0
    variable off_share 0.1
}

# CELLS

proc otrchar::cell {name args} {
    variable cells
    variable cell
    set entry [dict create name $name drive 1 three_state "" verilog "" omit {}]
    foreach {key value} $args {
        dict set entry [string trimleft $key -] $value
    }
    foreach key {inputs output function kit} {
        if {![dict exists $entry $key]} { error "cell $name: no -$key" }
    }
    set cell($name) $entry
    lappend cells $name
}

# Whether the tables of an arc kind and output edge stay out of a corner's
# Liberty (-omit {{CORNER KIND EDGE} ...})
proc otrchar::omitted {name corner kind edge} {
    foreach entry [otrchar::get $name omit] {
        if {[llength $entry] != 3} { error "cell $name: -omit entry '$entry' is no {CORNER KIND EDGE}" }
        if {$entry eq [list $corner $kind $edge]} { return 1 }
    }
    return 0
}

proc otrchar::get {name key} {
    variable cell
    return [dict get $cell($name) $key]
}

# LOADS
# As the kit's tables: the first point stays, the others scale with drive.
# A cell's own -loads replaces the points at drive 1.

proc otrchar::cell_loads {name} {
    variable loads
    variable cell
    set drive [otrchar::get $name drive]
    if {![string is double -strict $drive] || $drive <= 0} {
        error "cell $name: drive '$drive' is no positive number"
    }
    set grid [expr {[dict exists $cell($name) loads] ? [dict get $cell($name) loads] : $loads}]
    set result [list [lindex $grid 0]]
    foreach load [lrange $grid 1 end] {
        lappend result [format %.6g [expr {$load * $drive}]]
    }
    return $result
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

# Pins of a function, in order of first mention
proc otrchar::function_pins {function} {
    set pins {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$token ni $pins} { lappend pins $token }
    }
    return $pins
}

# Every assignment of levels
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

# Deck head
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
    # The pull is a conductance to a set level, zero unless a run sets it.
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

# One transient point. The related pin ramps at t0 from the state's levels
# and the output carries the load. The control lines echo "R tag delay t20
# t80 charge standing window" in seconds, coulombs and amperes, or
# "R tag delay" for a disable arc.
proc otrchar::point {name corner arc case slew load tag} {
    variable steps_per_settle
    variable settle_ns
    variable settle_ohms
    variable settle_taus
    variable hold_per_pf
    variable hold_release
    variable mid_siemens
    variable off_share
    lassign $case state edge
    set vdd [dict get $corner vdd]
    set pin [dict get $arc pin]
    set out [otrchar::node [otrchar::get $name output]]
    set node [otrchar::node $pin]
    set kind [dict get $arc kind]
    set drive [otrchar::get $name drive]

    # WINDOW
    # A straight ramp whose 20 to 80 % time is the slew.
    set ramp [expr {$slew / 0.6}]
    set t0 0.2
    set t1 [expr {$t0 + $ramp}]
    set settle $settle_ns
    if {$kind ne "disable"} {
        set settle [expr {$settle + $settle_taus * $settle_ohms / $drive * $load * 1e-3}]
    }
    set stop [expr {$t1 + $settle}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]

    # SOURCES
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
            set g [expr {$hold_per_pf * ($load + 0.01)}]
            set release [expr {$t0 - $hold_release}]
            lappend lines "alter @vgpull\[pwl\] = [otrchar::pwl [list 0 $g $release $g [expr {$release + 0.01}] 0 1000 0]]"
            lappend lines "alter @vrpull\[pwl\] = [otrchar::pwl [list 0 [expr {$before * $vdd}] 1000 [expr {$before * $vdd}]]]"
        }
        disable {
            lappend lines "alter @vgpull\[pwl\] = [otrchar::pwl [list 0 $mid_siemens 1000 $mid_siemens]]"
            lappend lines "alter @vrpull\[pwl\] = [otrchar::pwl [list 0 [expr {$vdd / 2.0}] 1000 [expr {$vdd / 2.0}]]]"
        }
        default {
            lappend lines "alter @vgpull\[pwl\] = [otrchar::pwl {0 0 1000 0}]"
        }
    }

    # MEASUREMENTS
    # The largest step is a share of the settle time rather than of the
    # whole window. At a slow input ramp the window is mostly ramp, and a
    # short output edge would otherwise get only a handful of steps.
    set tmax [expr {$settle / $steps_per_settle}]
    lappend lines [format "tran %.6gn %.6gn 0 %.6gn" [expr {$tmax / 10}] $stop $tmax]
    set half [expr {$vdd / 2.0}]
    set in_dir [expr {$edge eq "rise" ? "rise" : "fall"}]
    set out_dir [expr {$after ? "rise" : "fall"}]
    if {$kind eq "disable"} {
        lappend lines [format "meas tran ion find i(vpullsense) at=%.6gn" [expr {$t0 - 0.01}]]
        lappend lines "let ioff = $off_share*ion"
        lappend lines "meas tran d trig v($node) val=$half $in_dir=1 targ i(vpullsense) val=\$&ioff cross=1"
        lappend lines "echo \"R $tag \$&d\"" "destroy all"
        return $lines
    }
    lappend lines "meas tran d trig v($node) val=$half $in_dir=1 targ v($out) val=$half $out_dir=1"
    lappend lines "meas tran t20 when v($out)=[expr {0.2 * $vdd}] $out_dir=1"
    lappend lines "meas tran t80 when v($out)=[expr {0.8 * $vdd}] $out_dir=1"
    lappend lines [format "meas tran q integ i(vvdd) from=%.6gn to=%.6gn" [expr {$t0 - 0.01}] $stop]
    lappend lines [format "meas tran istand find i(vvdd) at=%.6gn" [expr {$stop - 0.002}]]
    lappend lines [format "let window = %.6ge-9" [expr {$stop - $t0 + 0.01}]]
    lappend lines "echo \"R $tag \$&d \$&t20 \$&t80 \$&q \$&istand \$&window\"" "destroy all"
    return $lines
}

# Output level before the edge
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
# One folder and one ngspice thread per deck. Returns {folder log cpu-seconds}
# per deck, in order.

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

# Result lines by tag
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

    # OUTPUT WITH THE DRIVER OFF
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

# Capacitances in pF, the largest over the states: {pin {rise fall}} and Z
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

# Sweep body, tagged case_i_j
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

# Points of a table run. A disable delay does not depend on the load, so it
# is run at the first load only.
proc otrchar::table_points {name arc} {
    variable slews
    set points {}
    set columns [expr {[dict get $arc kind] eq "disable" ? 1 : [llength [otrchar::cell_loads $name]]}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < $columns} {incr j} { lappend points [list $i $j] }
    }
    return $points
}

# The four corner points of a table, where cases are screened
proc otrchar::screen_points {name} {
    variable slews
    set i [expr {[llength $slews] - 1}]
    set j [expr {[llength [otrchar::cell_loads $name]] - 1}]
    return [list {0 0} [list 0 $j] [list $i 0] [list $i $j]]
}

# Cases of an arc edge that the table run sweeps. A non-unate arc keeps
# every case, because its energy is written per state.
proc otrchar::needs_screening {arc cases} {
    expr {[llength $cases] > 1 && [dict get $arc sense] ne "non_unate"}
}

# Delay, slew and energy of one point
proc otrchar::figures {name corner arc case load values} {
    if {[dict get $arc kind] eq "disable"} {
        if {[llength $values] != 1} { error "[dict get $arc pin] disable: result '$values' is no single delay" }
        return [list [expr {[lindex $values 0] * 1e9}] {} {}]
    }
    if {[llength $values] != 6} { error "[dict get $arc pin]: result '$values' does not hold six figures" }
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
    foreach point [otrchar::screen_points $name] {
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

# Tables of one arc edge. Delay and slew of each point come from the slowest
# swept case. Energy comes from one case for the whole table, so that the
# table stays smooth where the slowest case changes: the first swept case,
# and every case on its own under "states" (each case's state of the other
# inputs with its energy table).
proc otrchar::table {name corner arc cases results} {
    variable slews
    set loads [otrchar::cell_loads $name]
    set disable [expr {[dict get $arc kind] eq "disable"}]
    set delay {}
    set slew {}
    set energy [lrepeat [llength $cases] {}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set drow {}
        set srow {}
        set erows [lrepeat [llength $cases] {}]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set best ""
            set column [expr {$disable ? 0 : $j}]
            for {set c 0} {$c < [llength $cases]} {incr c} {
                set tag ${c}_${i}_$column
                if {![dict exists $results $tag]} { error "$name [dict get $arc pin]: no result $tag" }
                set f [otrchar::figures $name $corner $arc [lindex $cases $c] [lindex $loads $j] [dict get $results $tag]]
                if {$best eq "" || [lindex $f 0] > [lindex $best 0]} { set best $f }
                lset erows $c end+1 [lindex $f 2]
            }
            lappend drow [lindex $best 0]
            lappend srow [lindex $best 1]
        }
        lappend delay $drow
        lappend slew $srow
        for {set c 0} {$c < [llength $cases]} {incr c} {
            lset energy $c end+1 [lindex $erows $c]
        }
    }
    if {$disable} {
        # Kit convention: a disable arc's transition is its delay, so a
        # timing tool never takes a slow test edge for a data slew.
        return [dict create delay $delay slew $delay]
    }
    set states {}
    foreach case $cases table $energy {
        lappend states [lindex $case 0] $table
    }
    return [dict create delay $delay slew $slew energy [lindex $energy 0] states $states]
}
