package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases access]
source [file join $root tests pool.tcl]

# PIN ACCESS
# The detailed router needs an access pattern for every pin of a cell
# wherever the placer puts it, and which placements have one depends on the
# cell's offset against the routing tracks. tests/access.tcl places a cell
# at every offset in one orientation; here each cell and orientation runs as
# one openroad process. MY and R180 are R0 and MX mirrored in x, and the
# mirrored Metal2 tracks are again tracks at one of the same seven offsets,
# so they add no case. A sweep of all four orientations with the LEF below
# stranded two offsets in each.
set orients {R0 MX}

proc access_runs {runs} {
    set commands [dict create]
    foreach {key cell lef orient} $runs {
        dict set commands $key [list env CELL=$cell LEF=$lef SITES=[file join $::root lef otr_sites.lef] \
            ORIENT=$orient openroad -no_init -exit [file join $::root tests access.tcl]]
    }
    return [pool $commands]
}

# Placements without a pattern, or the reason the run tells nothing
proc stranded {result} {
    lassign $result code output
    set found [lsort [regexp -all -inline {No valid pattern for unique instance \S+?(?=,)} $output]]
    set found [lmap line $found { lindex $line end }]
    if {[regexp -line {^access: every placement has a pattern$} $output]} {
        if {$found ne ""} { return "passed, yet named $found" }
        return {}
    }
    if {[regexp -line {^access: DRT-0085$} $output] && $found ne ""} { return $found }
    return "no verdict: [lindex [split $output \n] end]"
}

set runs {}
foreach path [glob -directory [file join $root lef] otr_*.lef] {
    set cell [file rootname [file tail $path]]
    if {$cell eq "otr_sites"} continue
    foreach orient $orients { lappend runs $cell/$orient $cell $path $orient }
}
# The LEF of otr_einvn_4 as Magic wrote it before its pins were limited to
# their top layer: TE_B's Metal1 pads lie under its own Metal2, and at two of
# the seven offsets in x of one row offset no pattern is left.
lappend runs metal1_pins otr_einvn_4 [file join $cases otr_einvn_4_metal1_pins.lef] R0
set results [access_runs $runs]

test access-1 {TE_B with its Metal1 in the pin: two placements stranded} -body {
    stranded [dict get $results metal1_pins]
} -result {at_2_5 at_2_6}

foreach key [lsort [dict keys $results]] {
    if {$key eq "metal1_pins"} continue
    test access-$key "$key at every track offset" -body [list stranded [dict get $results $key]] -result {}
}

test access-cells {every cell ran} -body {
    expr {[dict size $results] - 1 == [llength $orients] * [llength [lsearch -all -inline -not [glob -directory [file join $root lef] otr_*.lef] *otr_sites.lef]]}
} -result 1

cleanupTests
