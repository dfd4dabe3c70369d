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

# TEMPLATE NUMBERS
# The deck is Ruby and keeps its own copies of the template's numbers. Every
# constant it sets to a literal must be listed here with its template value,
# and every other length literal in it must be one of other_numbers. Edges are
# read through otr::strip_y, so the deck is held to what the layout draws.
proc edge {row side} {
    lassign [otr::strip_y $row $otr::T(leg_min)] bottom top
    return [list "$row row $side" [set $side]]
}

# deck constant -> {reading value ..} of the template
proc template_values {} {
    set values [dict create]
    foreach {name key} {PITCH pitch TRACK track GATE_L gate_l LEG_MIN leg_min
            STRIP_HALF strip_half SITE_H site_h ZONE zone} {
        dict set values $name [list $key $otr::T($key)]
    }
    dict set values N_EDGE [concat [edge n bottom] [edge nb bottom]]
    dict set values P_EDGE [edge p top]
    dict set values PB_EDGE [edge pb top]
    dict set values PT_EDGE [edge pt bottom]
    dict set values NT_EDGE [edge nt top]
    return $values
}

set other_numbers {
    0.0    {y of an item with no strip to point at}
    0.5    {half a slot, from a slot to its contact column}
    2.0    {halves a run of legs to find its middle}
    0.0005 {match distance, half the 1 nm database unit}
    1e-6   {margin of float comparisons}
}

# Problems of a deck's numbers, an empty list when it agrees with the template
proc deck_numbers {path} {
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set values [template_values]
    set number {^(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set literal {(?:^|[^[:alnum:]_.])((?:[0-9]+(?:\.[0-9]+)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?![[:alnum:]_.])}
    set seen [dict create]
    set used [dict create]
    set problems {}
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^\s*([A-Z][A-Z0-9_]*)\s*=\s*([^#]*?)\s*(#.*)?$} $line - name value comment]} {
            if {[dict exists $values $name]} {
                if {[dict exists $seen $name]} { lappend problems "line $index: $name set again" }
                dict set seen $name $value
                if {![regexp $number $value]} {
                    lappend problems "line $index: $name = '$value' is no number"
                } else {
                    dict for {reading want} [dict get $values $name] {
                        if {abs($value - $want) > 1e-9} {
                            lappend problems "line $index: $name = $value, the template's $reading is $want"
                        }
                    }
                }
                set line $comment
            } elseif {[regexp $number $value]} {
                lappend problems "line $index: $name = $value is held to no template number"
                set line $comment
            }
        }

        # length literals outside the held constants
        foreach {- found} [regexp -all -inline $literal $line] {
            if {![regexp {[.eE]} $found]} continue
            if {[dict exists $::other_numbers $found]} {
                dict set used $found 1
            } else {
                lappend problems "line $index: $found is no template number and not in other_numbers"
            }
        }
    }
    dict for {name -} $values {
        if {![dict exists $seen $name]} { lappend problems "$name is not set" }
    }
    dict for {found -} $::other_numbers {
        if {![dict exists $used $found]} { lappend problems "$found of other_numbers is not in the deck" }
    }
    return $problems
}

# A copy of the deck with one substitution, which must take
proc deck_copy {name pattern replacement} {
    set f [open $::deck r]
    set text [read $f]
    close $f
    if {![regsub -line $pattern $text $replacement text]} { error "'$pattern' is not in the deck" }
    set path [file join $::work numbers $name.drc]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test gridcheck-numbers-1 {every number of the deck agrees with the template} -body {
    deck_numbers $deck
} -result {}
test gridcheck-numbers-2 {PT_EDGE 5 nm above the pt row's edge} -body {
    deck_numbers [deck_copy pt_edge {^PT_EDGE = 4\.32} {PT_EDGE = 4.325}]
} -match regexp -result {^\{line \d+: PT_EDGE = 4\.325, the template's pt row bottom is 4\.320\}$}
test gridcheck-numbers-3 {each held constant 5 nm or one track off is caught} -body {
    set missed {}
    dict for {name readings} [template_values] {
        set value [lindex $readings 1]
        set off [expr {[string is integer -strict $value] ? $value + 1 : [format %.3f [expr {$value + 0.005}]]}]
        set problems [deck_numbers [deck_copy off_$name "^$name = \[0-9.\]+" "$name = $off"]]
        if {[llength $problems] != [dict size $readings]
                || [llength [lsearch -all -not -glob $problems "*: $name = $off, *"]]} {
            lappend missed $name
        }
    }
    set missed
} -result {}
test gridcheck-numbers-4 {a row split written as 1.89 instead of SITE_H / 2} -body {
    deck_numbers [deck_copy literal {centre < SITE_H / 2 then} {centre < 1.89 then}]
} -match regexp -result {^\{line \d+: 1\.89 is no template number and not in other_numbers\}$}
test gridcheck-numbers-5 {a new constant that is held to nothing} -body {
    deck_numbers [deck_copy constant {^ZONE = 6} "CNT = 0.16\nZONE = 6"]
} -match regexp -result {^\{line \d+: CNT = 0\.16 is held to no template number\}$}
test gridcheck-numbers-6 {a renamed constant} -body {
    deck_numbers [deck_copy renamed {^PITCH = } {SLOT_PITCH = }]
} -match regexp -result {^\{line \d+: SLOT_PITCH = 0\.51 is held to no template number\} \{PITCH is not set\}$}
test gridcheck-numbers-7 {a garbled constant} -body {
    deck_numbers [deck_copy garbled {^TRACK = 0\.18} {TRACK = 0.1B}]
} -match regexp -result {^\{line \d+: TRACK = '0\.1B' is no number\}$}
test gridcheck-numbers-8 {an empty deck sets none of them} -body {
    set path [file join $work numbers empty.drc]
    file mkdir [file dirname $path]
    close [open $path w]
    deck_numbers $path
} -match glob -result {{PITCH is not set} * {1e-6 of other_numbers is not in the deck}}
test gridcheck-numbers-9 {a missing deck} -body {
    deck_numbers [file join $work numbers nothing.drc]
} -returnCodes error -match glob -result {couldn't open "*nothing.drc": no such file or directory}
test gridcheck-numbers-10 {the double height is two site heights, as the deck takes it} -body {
    expr {abs($otr::T(double_h) - 2 * $otr::T(site_h)) < 1e-9}
} -result 1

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
# otr_mux2_2's p row offers (5 and 3 tracks across a break).
test gridcheck-shared-strip {the shared_strip build holds a strip of two sizes and fails GR.2 and GR.3} -body {
    set copy [file join $work copy]
    file mkdir $copy
    foreach part {Makefile engine layout cells rules} { file copy [file join $root $part] $copy }
    exec patch -d $copy -p1 -i [file join $root tests faults shared_strip.patch] 2>@1
    exec make -C $copy build/gds/otr_mux2_2.gds 2>@1
    set gds [file join $copy build gds otr_mux2_2.gds]
    set heights [exec klayout -b -r [file join $cases strip_sizes.py] -rd gds=$gds 2>@1]
    lassign [gridcheck $gds [file join $copy build fold otr_mux2_2.fold]] code rules
    list [regexp -line {^strip p 2 sizes: 3 5$} $heights] $code [expr {"GR.2" in $rules}] [expr {"GR.3" in $rules}]
} -result {1 0 1 1}

cleanupTests
