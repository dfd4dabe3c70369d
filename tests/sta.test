package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char cells.tcl]
source [file join $root tests liberty.tcl]
set corners [otrchar::read_corners [file join $root signoff otr.limits.toml]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set netlist [file join $root build extracted otr_einvn_4.spice]
set work [file join $root build tests sta]
file delete -force $work
file mkdir $work

set slew 0.3294                 ;# ns, index 3
set load 0.2592                 ;# pF, index 3 of otr_einvn_4
set share 0.05

# OPENSTA

proc sta_run {name libs buffer} {
    set folder [file join $::work $name]
    file mkdir $folder
    set verilog [list "module top (a, te_b, y);" "  input a, te_b;" "  output y;" "  wire z;" \
        "  otr_einvn_4 u1 (.Z(z), .A(a), .TE_B(te_b));"]
    if {$buffer} {
        lappend verilog "  sg13g2_buf_1 u2 (.A(z), .X(y));"
    } else {
        lappend verilog "  assign y = z;"
    }
    lappend verilog "endmodule"
    set f [open [file join $folder top.v] w]
    puts $f [join $verilog \n]
    close $f
    set script {}
    foreach lib $libs { lappend script "read_liberty $lib" }
    lappend script "read_verilog [file join $folder top.v]" "link_design top" \
        "set_input_transition $::slew \[get_ports {a te_b}\]" \
        "set_load $::load \[get_nets z\]" \
        "report_dcalc -from \[get_pins u1/A\] -to \[get_pins u1/Z\] -digits 6"
    if {$buffer} { lappend script "report_slews -digits 6 \[get_pins u2/A\]" }
    set f [open [file join $folder run.tcl] w]
    puts $f [join $script \n]
    close $f
    if {[auto_execok sta] eq ""} { error "sta is not on the PATH" }
    if {[catch {exec sta -no_init -no_splash -exit [file join $folder run.tcl] 2>@1} text]} {
        error "sta failed: $text"
    }
    return $text
}

# {fall rise} delays of A to Z from report_dcalc: A rising gives Z falling first.
proc sta_delays {text} {
    set delays [regexp -all -inline -line {^Delay = ([-0-9.e+]+)$} $text]
    if {[llength $delays] != 4} { error "sta: found [expr {[llength $delays] / 2}] delays of A to Z, not 2" }
    if {![regexp {A \^ -> Z v.*A v -> Z \^} $text]} { error "sta: the A to Z arcs are not reported fall then rise" }
    return [list [lindex $delays 1] [lindex $delays 3]]
}

# {rise fall} greatest slews at a pin from report_slews.
proc sta_slews {text pin} {
    if {![regexp -line "^$pin \\^ (\[-0-9.e+\]+):(\[-0-9.e+\]+) v (\[-0-9.e+\]+):(\[-0-9.e+\]+)\\s*\$" $text - - rise - fall]} {
        error "sta: no slews of $pin"
    }
    return [list $rise $fall]
}

# NGSPICE

proc ngspice_edges {name corner cap buffer} {
    set folder [file join $::work $name]
    file mkdir $folder
    otrchar::spiceinit $folder
    set vdd [dict get $corner vdd]
    set ramp [expr {$::slew / 0.6}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list "* otr_einvn_4 into [format %.4g $cap] pF" \
        ".lib $models mos_[dict get $corner process]" ".temp [dict get $corner temp]" \
        ".include $::netlist" "vvdd vdd 0 $vdd" "vvss vss 0 0" "vte te_b 0 0" \
        [format "va a 0 pwl(0 0 1n 0 %.6gn %s 8n %s %.6gn 0)" [expr {1 + $ramp}] $vdd $vdd [expr {8 + $ramp}]] \
        "xdut z a te_b vdd vss otr_einvn_4" [format "cl z 0 %.6gp" $cap]]
    if {$buffer} {
        lappend lines ".include [file join $::kit spice sg13g2_stdcell.spice]" "xbuf y z vdd vss sg13g2_buf_1"
    }
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    lappend lines ".option klu method=gear reltol=1e-4" ".control" "tran 1p 16n 0 2p" \
        "meas tran dfall trig v(a) val=$half rise=1 targ v(z) val=$half fall=1" \
        "meas tran drise trig v(a) val=$half fall=1 targ v(z) val=$half rise=1" \
        "meas tran sfall trig v(z) val=$high fall=1 targ v(z) val=$low fall=1" \
        "meas tran srise trig v(z) val=$low rise=1 targ v(z) val=$high rise=1" \
        "echo \"E edges \$&dfall \$&drise \$&srise \$&sfall\"" "quit" ".endc" ".end"
    set deck [file join $folder deck.sp]
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
    set log [file join $folder deck.log]
    if {[catch {exec env SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    if {[set errors [otrchar::log_errors $log]] ne ""} { error "$name: $errors" }
    set found [otrchar::results [read_text $log] E]
    if {![dict exists $found edges] || [llength [dict get $found edges]] != 4} {
        error "$name: no line of four edge figures"
    }
    return [lmap v [dict get $found edges] { expr {$v * 1e9} }]
}

# BOUNDS
# A timing tool adds Z's own capacitance to the load it is given, so its
# figure must lie between ngspice's at L and at L plus that capacitance.
proc bounded {figure light heavy share} {
    expr {$figure >= (1 - $share) * $light && $figure <= (1 + $share) * $heavy}
}

# Z's capacitance with the driver off, in pF
proc zcap {lib} {
    views::pin_number [views::library $lib] otr_einvn_4 Z capacitance
}

# One corner: {sta ngspice-at-L ngspice-at-L-plus-Zcap} for the fall and rise
# delays and, with the buffer, the rise and fall slews at its input.
proc corner_figures {cname lib} {
    set corner [dict get $::corners $cname]
    set kitlib [file join $::kit lib sg13g2_stdcell_$cname.lib]
    set zcap [zcap $lib]
    lassign [sta_delays [sta_run ${cname}_delay [list $lib $kitlib] 0]] fall rise
    lassign [ngspice_edges ${cname}_light $corner $::load 0] lfall lrise
    lassign [ngspice_edges ${cname}_heavy $corner [expr {$::load + $zcap}] 0] hfall hrise
    set text [sta_run ${cname}_slew [list $lib $kitlib] 1]
    lassign [sta_slews $text u2/A] srise sfall
    lassign [ngspice_edges ${cname}_buf_light $corner $::load 1] - - blrise blfall
    lassign [ngspice_edges ${cname}_buf_heavy $corner [expr {$::load + $zcap}] 1] - - bhrise bhfall
    return [dict create zcap $zcap \
        fall [list $fall $lfall $hfall] rise [list $rise $lrise $hrise] \
        slew_rise [list $srise $blrise $bhrise] slew_fall [list $sfall $blfall $bhfall]]
}


proc verdicts {figures} {
    set result {}
    foreach key {fall rise slew_rise slew_fall} {
        lassign [dict get $figures $key] figure light heavy
        lappend result $key [bounded $figure $light $heavy $::share]
    }
    return $result
}

proc report {cname figures} {
    foreach key {fall rise slew_rise slew_fall} {
        lassign [dict get $figures $key] figure light heavy
        puts [format "figure: sta %-16s %-9s OpenSTA %.4f ns, ngspice %.4f ns at L, %.4f ns at L + %.2f fF" \
            $cname $key $figure $light $heavy [expr {[dict get $figures zcap] * 1000}]]
    }
}

# HAND CASES OF THE BOUND
test bound-1 {just inside the lower bound} -body {
    bounded 0.9501 1.0 2.0 0.05
} -result 1
test bound-2 {just past the lower bound} -body {
    bounded 0.9499 1.0 2.0 0.05
} -result 0
test bound-3 {just inside the upper bound} -body {
    bounded 2.0999 1.0 2.0 0.05
} -result 1
test bound-4 {just past the upper bound} -body {
    bounded 2.1001 1.0 2.0 0.05
} -result 0

# GARBLED AND MISSING INPUT
set built [file join $root build lib otr_typ_1p20V_25C.lib]
proc patched_copy {name from to} {
    set text [read_text $::built]
    set at [string first "cell (otr_einvn_4)" $text]
    set at [string first "pin (Z)" $text $at]
    set head [string range $text 0 [expr {$at - 1}]]
    set tail [string range $text $at end]
    regsub $from $tail $to tail
    set path [file join $::work $name.lib]
    set f [open $path w]
    puts -nonewline $f $head$tail
    close $f
    return $path
}
test zcap-read-1 {the built Z capacitance} -body {
    expr {[zcap $built] > 0.005}
} -result 1
test zcap-read-2 {a Z pin without its capacitance} -body {
    zcap [patched_copy no_zcap {\n\s*capacitance : [^;]*;} ""]
} -returnCodes error -match glob -result {*no_zcap.lib:*: cell otr_einvn_4 pin Z states no capacitance}
test zcap-read-3 {a garbled Z capacitance} -body {
    zcap [patched_copy garbled_zcap {capacitance : [^;]*;} "capacitance : 0.01x5;"]
} -returnCodes error -match glob -result {*garbled_zcap.lib:*: cell otr_einvn_4 pin Z: capacitance '0.01x5' is no number}
test zcap-read-4 {a missing Liberty file} -body {
    zcap [file join $work nothing.lib]
} -returnCodes error -match glob -result {*nothing.lib: cannot read}
test sta-parse-1 {a report without its delays} -body {
    sta_delays "Library: x\nA ^ -> Z v\nSlew = 0.1\n"
} -returnCodes error -result {sta: found 0 delays of A to Z, not 2}
test sta-parse-2 {a report without the pin's slews} -body {
    sta_slews "u3/A ^ 0.1:0.2 v 0.1:0.2\n" u2/A
} -returnCodes error -result {sta: no slews of u2/A}

# OPENSTA AGAINST NGSPICE
foreach cname [dict keys $corners] {
    set lib [file join $root build lib otr_$cname.lib]
    test sta-$cname {OpenSTA between ngspice at L and at L plus the Z capacitance} -body {
        set figures [corner_figures $cname $lib]
        report $cname $figures
        verdicts $figures
    } -result {fall 1 rise 1 slew_rise 1 slew_fall 1}
}

# The view before the disable arcs were timed into a held output: OpenSTA
# takes the test pull's slew for the slew on Z, far above ngspice's.
test sta-pull-slew {the earlier view fails the slew bound} -body {
    set figures [corner_figures typ_1p20V_25C [file join $root tests cases sta pull_slew_typ.lib]]
    report pull_slew $figures
    dict filter [verdicts $figures] key slew_*
} -result {slew_rise 0 slew_fall 0}

cleanupTests
