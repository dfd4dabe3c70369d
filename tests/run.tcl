set only ""
set at [lsearch -exact $argv --only]
if {$at >= 0} {
    set only [lindex $argv [expr {$at + 1}]]
    set argv [lreplace $argv $at [expr {$at + 1}]]
}
set root [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [info script]] ..]}]]

# tests: rows of signoff/pending
proc listed_misses {path} {
    set misses {}
    if {![file exists $path]} { return $misses }
    set f [open $path r]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(tests:\S+)} $line - key]} {
            lappend misses [string range $key 6 end]
        }
    }
    close $f
    return $misses
}

set misses [listed_misses [file join $root signoff pending]]
set passed 0
set known 0
set problems {}
set seen {}
set pattern [expr {$only eq "" ? "*.test" : "$only.test"}]
set files [lsort [glob -nocomplain -directory [file join $root tests] $pattern]]
set python [file join $root build venv bin python]
set pytest [expr {([string match $only reference] || $only eq "")
    && [llength [glob -nocomplain -directory [file join $root tests reference] test_*.py]]}]
if {$files eq "" && !$pytest} {
    puts "FAILED no test file matches $pattern"
    exit 1
}

# every file in its own tclsh
foreach file $files {
    set suite [file rootname [file tail $file]]
    catch {exec [info nameofexecutable] $file 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total npass nskip nfail]} {
        puts $output
        lappend problems "$suite: no tcltest summary"
        continue
    }
    set failures {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failures $name
    }
    if {$nfail > 0 || $nskip > 0} { puts $output }
    if {$nskip > 0} { lappend problems "$suite: $nskip skipped" }
    if {[llength $failures] != $nfail} {
        lappend problems "$suite: $nfail failures counted, [llength $failures] named"
    }
    foreach name $failures {
        lappend seen $name
        if {$name in $misses} {
            incr known
        } else {
            lappend problems "$name failed"
        }
    }
    incr passed $npass
    puts [format "%-24s %3d passed, %3d failed" $suite $npass $nfail]
    foreach line [regexp -all -inline -line {^figure: .*$} $output] {
        puts "  [string range $line 8 end]"
    }
}

# PYTEST
# The reference's own tests are pytest files in the venv of make venv.
if {$pytest} {
    set suite reference
    if {![file executable $python]} {
        lappend problems "$suite: no $python; make venv installs it"
    } else {
        set code [catch {exec $python -m pytest -q -rfEs -p no:cacheprovider \
            [file join $root tests reference] 2>@1} output]
        if {![regexp -line {^=*\s*((?:\d+ \w+(?:, )?)+) in [0-9.]+s(?: \([0-9:]+\))?\s*=*$} $output - summary]} {
            puts $output
            lappend problems "$suite: no pytest summary"
        } else {
            set counts [dict create passed 0 failed 0 skipped 0 error 0 errors 0]
            foreach {- count kind} [regexp -all -inline {(\d+) (passed|failed|skipped|errors?)} $summary] {
                dict set counts $kind $count
            }
            set npass [dict get $counts passed]
            set nfail [dict get $counts failed]
            set nother [expr {[dict get $counts skipped] + [dict get $counts error] + [dict get $counts errors]}]
            set failures [lmap {- name} [regexp -all -inline -line {^FAILED \S+::(\S+)} $output] { set name }]
            if {$nfail > 0 || $nother > 0} { puts $output }
            if {$nother > 0} { lappend problems "$suite: $nother skipped or in error" }
            if {[llength $failures] != $nfail} {
                lappend problems "$suite: $nfail failures counted, [llength $failures] named"
            }
            if {$npass + $nfail + $nother == 0 || ($code && $nfail == 0 && $nother == 0)} {
                lappend problems "$suite: pytest ran no test or stopped"
            }
            foreach name $failures {
                lappend seen $name
                if {$name in $misses} { incr known } else { lappend problems "$name failed" }
            }
            incr passed $npass
            puts [format "%-24s %3d passed, %3d failed" $suite $npass $nfail]
        }
    }
}

# A listed test that passes or does not run fails the run, so that the row of
# a mended case is removed.
foreach name $misses {
    if {$only ne "" && ![string match $only-* $name] && !($only eq "reference" && [string match test_* $name])} continue
    if {$name ni $seen} {
        lappend problems "tests:$name is on signoff/pending but passed or did not run; remove its row"
    }
}
foreach line $problems { puts "FAILED $line" }
puts "own tests: $passed passed, [llength $problems] failed, $known listed misses"
exit [expr {[llength $problems] > 0}]
