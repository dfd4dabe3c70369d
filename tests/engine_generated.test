package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set generated [file join $root tests cases fold generated]
set hand [file join $root tests cases fold]
set otrfold [file join $root engine bin otrfold]
set reference [file join $root tests reference fold_ref.py]
set python [file join $root build venv bin python]
set work [file join $root build tests generated]
file delete -force $work
file mkdir $work

# RUNS
# Engine and reference run on every case in parallel, one thread each, and
# the tests below read their outputs.
source [file join $root tests pool.tcl]

# The reference on {key {case folding}}, one process per core, because
# loading OR-Tools costs more than most solves; key -> {code output}
proc reference_runs {pairs} {
    set chunks [dict create]
    set index 0
    dict for {key pair} $pairs {
        dict lappend chunks [expr {$index % [cores]}] $key
        incr index
    }
    set commands [dict create]
    set paths [dict create]
    dict for {chunk keys} $chunks {
        set list [file join $::work list_[incr ::lists].txt]
        set f [open $list w]
        foreach key $keys {
            puts $f [join [dict get $pairs $key] " "]
            dict set paths [lindex [dict get $pairs $key] 0] $key
        }
        close $f
        dict set commands $chunk [list $::python $::reference --list $list]
    }
    set results [dict create]
    dict for {chunk result} [pool $commands] {
        lassign $result code output
        set key ""
        set flagged 0
        foreach line [split $output \n] {
            if {[regexp {^case (\S+)$} $line - path]} {
                set key [dict get $paths $path]
                dict set results $key [list 0 ""]
                continue
            }
            if {$key eq ""} { error "reference list [dict get $commands $chunk]: $output" }
            lassign [dict get $results $key] failed text
            if {[string match "fold_ref: *" $line]} { set failed 1; set flagged 1 }
            dict set results $key [list $failed [string trimleft "$text\n$line" \n]]
        }
        # An exit code with no case named, a crash for one, fails the last case.
        if {$code && !$flagged && $key ne ""} {
            dict set results $key [list 1 "[lindex [dict get $results $key] 1]\nreference exited with an error"]
        }
    }
    dict for {key pair} $pairs {
        if {![dict exists $results $key]} { dict set results $key [list 1 "no output of the reference"] }
    }
    return $results
}

proc field {output key} {
    if {![regexp -line "^$key (\\S+)" $output - value]} { return "" }
    return $value
}

proc transistors {path} {
    set f [open $path r]
    set count [regexp -all -line {^t\s} [read $f]]
    close $f
    return $count
}

set cases [lsort [glob -nocomplain -directory $generated *.case]]

set commands [dict create]
foreach path $cases {
    set name [file rootname [file tail $path]]
    dict set commands $name [list [info nameofexecutable] $otrfold --case $path]
}
set engine [pool $commands]

set pairs [dict create]
foreach path $cases {
    set name [file rootname [file tail $path]]
    set folding [file join $work $name.folding]
    set f [open $folding w]
    puts $f [join [regexp -all -inline -line {^fold .*$} [lindex [dict get $engine $name] 1]] \n]
    close $f
    dict set pairs $name [list $path $folding]
}
set ours [reference_runs $pairs]

# GENERATED CASES
# Area and proof against the reference, and the reference's slot count of
# the engine's own folding against the area that the engine claims.
proc against_reference {name} {
    lassign [dict get $::engine $name] code output
    if {$code} { return "engine failed: $output" }
    lassign [dict get $::ours $name] rcode reply
    if {$rcode} { return "reference failed: $reply" }
    set area [field $output area]
    set optimum [field $reply area]
    set slots [field $reply slots]
    set faults {}
    if {![string is integer -strict $area]} { lappend faults "no engine area" }
    if {![string is integer -strict $optimum]} { lappend faults "no reference area" }
    if {![string is integer -strict $slots]} { lappend faults "no reference slot count" }
    if {$faults ne ""} { return $faults }
    if {$area < $optimum} { lappend faults "area $area, below the reference's optimum $optimum" }
    if {$area > $optimum} { lappend faults "area $area, above the reference's optimum $optimum" }
    if {$slots != $area} { lappend faults "the engine claims $area slots, its folding takes $slots" }
    if {[field $output state] ne "optimal"} { lappend faults "engine state [field $output state]" }
    return $faults
}

foreach path $cases {
    set name [file rootname [file tail $path]]
    test engine-generated-[string range $name 3 end] "$name against the reference" \
        -body [list against_reference $name] -result {}
}

# DOUBLE HEIGHT
# Merged p rows against the reference, with the same checks. Where own
# strips on both sides of the merged block would save a slot (order_slot),
# both count the engine's order, so they agree on 7.
set double {pays loses all_merged order_slot merge_pays merge_loses merge_edge}
set commands [dict create]
set pairs [dict create]
foreach name $double {
    set path [file join $hand double $name.case]
    dict set commands double/$name [list [info nameofexecutable] $otrfold --case $path]
}
set engine [dict merge $engine [pool $commands]]
foreach name $double {
    set folding [file join $work double_$name.folding]
    set f [open $folding w]
    puts $f [join [regexp -all -inline -line {^fold .*$} [lindex [dict get $engine double/$name] 1]] \n]
    close $f
    dict set pairs double/$name [list [file join $hand double $name.case] $folding]
}
set ours [dict merge $ours [reference_runs $pairs]]
foreach name $double {
    test engine-double-$name "double/$name against the reference" \
        -body [list against_reference double/$name] -result {}
}

test engine-generated-cases {thirty generated cases} -body {
    llength $cases
} -result 30

# At least 10 cases must fold below their exact optimum without the ECC term.
test engine-generated-count {cases where the ECC term raises the optimum} -body {
    set count 0
    foreach path $cases {
        set reply [lindex [dict get $ours [file rootname [file tail $path]]] 1]
        set exact [field $reply area]
        set loose [field $reply area_without_ecc]
        if {![string is integer -strict $exact] || ![string is integer -strict $loose]} {
            return "no figures for $path"
        }
        if {$loose > $exact} { return "$path: $loose slots without the ECC term, above the exact $exact" }
        if {$loose < $exact} { incr count }
    }
    puts "figure: generated cases whose optimum without the ECC term is below the exact one: $count of [llength $cases]"
    expr {$count >= 10}
} -result 1

# ENUMERATION
# Every folding of a small case, with its own reader and its own trail
# count: a graph needs one trail per component, or half its odd nodes where
# that is more.
proc read_small {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set case [dict create budget "" transistors {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        switch -- [lindex $words 0] {
            rows { dict set case rows [lrange $words 1 end] }
            size { dict set case size [lindex $words 1] [lrange $words 2 3] }
            gap { dict set case [lindex $words 1] [lindex $words 2] }
            budget { dict set case budget [lindex $words 1] }
            t { dict lappend case transistors [lrange $words 1 end] }
        }
    }
    return $case
}

# Leg multisets {size count ...} of sizes least..greatest summing into min..max
proc splits {least greatest min max} {
    if {$greatest < $least} { return [expr {$min <= 0 ? [list {}] : {}}] }
    set result {}
    for {set count 0} {$count * $greatest <= $max} {incr count} {
        set used [expr {$count * $greatest}]
        foreach rest [splits $least [expr {$greatest - 1}] [expr {$min - $used}] [expr {$max - $used}]] {
            lappend result [expr {$count ? [list $greatest $count {*}$rest] : $rest}]
        }
    }
    return $result
}

proc root {node} {
    upvar parent parent
    while {[dict get $parent $node] ne $node} { set node [dict get $parent $node] }
    return $node
}

proc trails {edges} {
    set parent [dict create]
    set degree [dict create]
    foreach {a b} $edges {
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} { dict set parent $node $node }
            dict incr degree $node
        }
        set ra [root $a]
        set rb [root $b]
        if {$ra ne $rb} { dict set parent $ra $rb }
    }
    set odd [dict create]
    dict for {node count} $degree { dict incr odd [root $node] [expr {$count % 2}] }
    set total 0
    dict for {component count} $odd { incr total [expr {max(1, $count / 2)}] }
    return $total
}

# Least width of a row for each greatest size used
proc row_widths {case row} {
    lassign [dict get $case size $row] least greatest
    set options {}
    set ends {}
    foreach t [dict get $case transistors] {
        lassign $t name trow source gate drain min max
        if {$trow ne $row} continue
        lappend options [splits $least $greatest $min $max]
        lappend ends [list $source $drain]
    }
    set best [dict create]
    if {$options eq ""} { return [dict create 0 0] }
    set choice [lrepeat [llength $options] 0]
    while 1 {
        set edges [dict create]
        set legs 0
        set i 0
        foreach option $options index $choice {
            foreach {s count} [lindex $option $index] {
                for {set j 0} {$j < $count} {incr j} { dict lappend edges $s {*}[lindex $ends $i] }
                incr legs $count
            }
            incr i
        }
        set width $legs
        dict for {s list} $edges { incr width [expr {[dict get $case same] * ([trails $list] - 1)}] }
        incr width [expr {[dict get $case diff] * ([dict size $edges] - 1)}]
        set top [tcl::mathfunc::max {*}[dict keys $edges]]
        if {![dict exists $best $top] || $width < [dict get $best $top]} { dict set best $top $width }
        # next choice, odometer style
        set i 0
        while {$i < [llength $choice]} {
            lset choice $i [expr {[lindex $choice $i] + 1}]
            if {[lindex $choice $i] < [llength [lindex $options $i]]} break
            lset choice $i 0
            incr i
        }
        if {$i == [llength $choice]} break
    }
    return $best
}

proc enumerate {path} {
    set case [read_small $path]
    set rows [dict get $case rows]
    set area ""
    set tables [lmap row $rows { row_widths $case $row }]
    # every pair of greatest sizes, one per row
    set combinations {{}}
    foreach table $tables {
        set next {}
        foreach partial $combinations {
            dict for {top width} $table { lappend next [list {*}$partial [list $top $width]] }
        }
        set combinations $next
    }
    foreach combination $combinations {
        set tops [lmap pair $combination { lindex $pair 0 }]
        set widths [lmap pair $combination { lindex $pair 1 }]
        set budget [dict get $case budget]
        if {$budget ne "" && [tcl::mathop::+ {*}$tops] > $budget} continue
        set width [tcl::mathfunc::max {*}$widths]
        if {$area eq "" || $width < $area} { set area $width }
    }
    return $area
}

# Generated cases keep their runs above; the hand cases run here.
set small {}
foreach path [concat $cases [lsort [glob -nocomplain -directory $hand *.case]]] {
    if {[transistors $path] <= 4} { lappend small $path }
}
set commands [dict create]
set pairs [dict create]
foreach path $small {
    if {$path in $cases} continue
    set key [file rootname [file tail $path]]
    dict set commands $key [list [info nameofexecutable] $otrfold --case $path]
    dict set pairs $key [list $path]
}
set engine [dict merge $engine [pool $commands]]
set ours [dict merge $ours [reference_runs $pairs]]

proc all_three {path} {
    set key [file rootname [file tail $path]]
    lassign [dict get $::engine $key] code output
    lassign [dict get $::ours $key] rcode reply
    if {$code} { return "engine failed: $output" }
    if {$rcode} { return "reference failed: $reply" }
    list [enumerate $path] [field $output area] [field $reply area]
}

set number 0
foreach path $small {
    set name [file tail [file dirname $path]]/[file tail $path]
    test engine-enumerate-[incr number] "$name by enumeration" -body [list apply {{path} {
        lassign [all_three $path] listed engine ours
        list [expr {$listed eq $engine}] [expr {$listed eq $ours}] [string is integer -strict $listed]
    }} $path] -result {1 1 1}
}
test engine-enumerate-cases {small cases found} -body {
    expr {[llength $small] >= 5}
} -result 1

cleanupTests
