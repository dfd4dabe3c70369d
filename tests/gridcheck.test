package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file join $root rules gridded.drc]
set cases [file join $root tests cases gridcheck]
set work [file join $root build tests gridcheck]
file delete -force $work
file mkdir $work

source [file join $root layout template.tcl]
source [file join $root layout fold.tcl]

source [file join $root tests pool.tcl]

proc report_path {gds fold} {
    return [file join $::work [file rootname [file tail $gds]]_[file rootname [file tail $fold]].txt]
}

proc deck_command {gds fold} {
    return [list klayout -b -r $::deck -rd gds=$gds -rd fold=$fold -rd report=[report_path $gds $fold]]
}

# The deck on a GDS and a fold file, or its earlier result; {code rules report}
set results [dict create]
proc gridcheck {gds fold} {
    set key [list $gds $fold]
    if {![dict exists $::results $key]} {
        file delete -force [report_path $gds $fold]
        dict set ::results $key [lindex [dict values [pool [dict create 0 [deck_command $gds $fold]]]] 0]
    }
    lassign [dict get $::results $key] code output
    if {$code} { return [list $code $output ""] }
    set report [report_path $gds $fold]
    set f [open $report r]
    set text [read $f]
    close $f
    if {![regexp -line {^items (\d+)$} $text - count]} { return [list 1 "no items line" $text] }
    set rules [lsort -unique [lmap {- rule} [regexp -all -inline -line {^item (GR\.\d) } $text] { set rule }]]
    return [list 0 $rules $text]
}

# Rules broken by a test layout
proc rules {name {fold base}} {
    lassign [gridcheck [file join $::work layouts $name.gds] [file join $::cases $fold.fold]] code rules
    if {$code} { return "deck failed: $rules" }
    return $rules
}

exec klayout -b -r [file join $cases make_cases.py] -rd out=[file join $work layouts] 2>@1

# The deck takes about 3 s to start, so the cases run side by side first.
set jobs [dict create]
foreach {name fold} {base base gate_long base gate_off_grid base step base gate_short base
        height_off_track base size_least size_2 size_below_least size_1 size_above_max size_above_max
        edge_lifted base end_inside base end_past base base one_more_leg base garbled
        no_gatpoly base base nothing nothing base base p_more_leg} {
    set key [list [file join $work layouts $name.gds] [file join $cases $fold.fold]]
    dict set jobs $key [deck_command {*}$key]
}
set key [list [file join $root build gds otr_mux2_2.gds] [file join $root cells otr_mux2_2 otr_mux2_2.fold]]
dict set jobs $key [deck_command {*}$key]
set results [pool $jobs]

# RULES
# Each rule on a layout just inside it and one just past it. Where the rule
# has a number, the two are 5 nm apart.
test gridcheck-base {the base layout breaks no rule} -body { rules base } -result {}
test gridcheck-gr1-length {gate 0.135 um long} -body { rules gate_long } -result {GR.1}
test gridcheck-gr1-grid {gate centre 5 nm off the poly grid} -body { rules gate_off_grid } -result {GR.1}
test gridcheck-gr2 {an Activ step on a strip} -body { rules step } -result {GR.2}
test gridcheck-gr3 {a gate 5 nm short of its strip's top} -body { rules gate_short } -result {GR.3}
test gridcheck-gr4-track {strip 5 nm above three tracks} -body { rules height_off_track } -result {GR.4}
test gridcheck-gr4-inside {strip of the least size} -body { rules size_least size_2 } -result {}
test gridcheck-gr4-least {strip below the least size} -body { rules size_below_least size_1 } -result {GR.4}
test gridcheck-gr4-greatest {strip above the row's greatest size} -body { rules size_above_max size_above_max } -result {GR.4}
test gridcheck-gr5 {n strip lifted 5 nm} -body { rules edge_lifted } -result {GR.5}
test gridcheck-gr6-inside {strip end 0.145 um from its column} -body { rules end_inside } -result {}
test gridcheck-gr6-past {strip end 0.155 um from its column} -body { rules end_past } -result {GR.6}
test gridcheck-gr7-past {a fold file with one n leg more} -body { rules base one_more_leg } -result {GR.7}
test gridcheck-gr7-p {a fold file with one p leg more} -body { rules base p_more_leg } -result {GR.7}
test gridcheck-gr7-slots {the slot count of the longer fold row, in both rows} -body {
    list [regexp -line {^item GR\.7 .* 2 slots drawn, 3 in the fold file$} [lindex [gridcheck \
            [file join $work layouts base.gds] [file join $cases one_more_leg.fold]] 2]] \
        [regexp -line {^item GR\.7 .* 2 slots drawn, 3 in the fold file$} [lindex [gridcheck \
            [file join $work layouts base.gds] [file join $cases p_more_leg.fold]] 2]]
} -result {1 1}

# BAD INPUT
test gridcheck-bad-1 {a garbled fold file} -body {
    lassign [gridcheck [file join $work layouts base.gds] [file join $cases garbled.fold]] code output
    list $code [regexp {garbled.fold:6: 'leg' takes 5 fields, not 4} $output]
} -result {1 1}
test gridcheck-bad-2 {a layout without GatPoly} -body {
    lassign [gridcheck [file join $work layouts no_gatpoly.gds] [file join $cases base.fold]] code output
    list $code [regexp {layer GatPoly \(5/0\) is missing} $output]
} -result {1 1}
test gridcheck-bad-3 {a missing fold file} -body {
    lassign [gridcheck [file join $work layouts base.gds] [file join $cases nothing.fold]] code output
    list $code [regexp {nothing.fold: cannot read the fold file} $output]
} -result {1 1}

test gridcheck-bad-4 {a missing GDS} -body {
    lassign [gridcheck [file join $work layouts nothing.gds] [file join $cases base.fold]] code output
    list $code [regexp {nothing.gds: cannot read the GDS} $output]
} -result {1 1}

# HAND CHECK
# The deck's counts of otr_mux2_2 against the same counts from the fold
# reader of layout/fold.tcl
proc fold_counts {path} {
    set fold [otr::read_fold $path]
    set lines {}
    foreach row {n p} {
        set strips 0
        set legs [dict create]
        set last 0
        set previous break
        set k 0
        foreach slot [dict get $fold rows $row] {
            incr k
            if {[lindex $slot 0] eq "leg"} {
                if {$previous eq "break"} { incr strips }
                dict incr legs [lindex $slot 2]
                set last $k
            }
            set previous [lindex $slot 0]
        }
        lappend lines "count strips $row $strips"
        foreach size [lsort -integer [dict keys $legs]] { lappend lines "count legs $row $size [dict get $legs $size]" }
        lappend lines "count slots $row $last"
    }
    return $lines
}
test gridcheck-counts-1 {otr_mux2_2: strips, legs per size and slots per row} -body {
    set fold [file join $root cells otr_mux2_2 otr_mux2_2.fold]
    lassign [gridcheck [file join $root build gds otr_mux2_2.gds] $fold] code rules report
    if {$code} { return "deck failed: $rules" }
    set counts [regexp -all -inline -line {^count .*$} $report]
    list [expr {$counts eq [fold_counts $fold]}] [llength $counts] $rules
} -result {1 7 {}}

# SHARED STRIP
# The fault's patch in a copy must really join a strip of two sizes, which
# otr_mux2_2's p row offers (5 and 6 tracks across a break).
test gridcheck-shared-strip {the shared_strip build holds a strip of two sizes and fails GR.2 and GR.3} -body {
    set copy [file join $work copy]
    file mkdir $copy
    foreach part {Makefile engine layout cells rules} { file copy [file join $root $part] $copy }
    exec patch -d $copy -p1 -i [file join $root tests faults shared_strip.patch] 2>@1
    exec make -C $copy build/gds/otr_mux2_2.gds 2>@1
    set gds [file join $copy build gds otr_mux2_2.gds]
    set heights [exec klayout -b -r [file join $cases strip_sizes.py] -rd gds=$gds 2>@1]
    lassign [gridcheck $gds [file join $copy build fold otr_mux2_2.fold]] code rules
    list [regexp -line {^strip p 2 sizes: 5 6$} $heights] $code [expr {"GR.2" in $rules}] [expr {"GR.3" in $rules}]
} -result {1 0 1 1}

cleanupTests
