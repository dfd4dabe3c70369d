package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set runner [file join $root tests run.tcl]

# Scratch project, one failing test
proc scratch {pending} {
    set dir [makeDirectory runner_[incr ::scratch_count]]
    file mkdir [file join $dir tests] [file join $dir signoff]
    set f [open [file join $dir tests demo.test] w]
    puts $f "package require tcltest\nnamespace import ::tcltest::*"
    puts $f "test demo-1 {} -body {expr 1} -result 1"
    puts $f "test demo-2 {} -body {expr 1} -result 2"
    puts $f "cleanupTests"
    close $f
    if {$pending ne ""} {
        set f [open [file join $dir signoff pending] w]
        puts $f $pending
        close $f
    }
    return $dir
}

proc run_in {dir} {
    set code [catch {exec [info nameofexecutable] $::runner $dir} output]
    regexp -line {^own tests: .*$} $output summary
    return [list $code $summary]
}

test runner-1 {an unlisted failure fails the run} -body {
    run_in [scratch ""]
} -result {1 {own tests: 1 passed, 1 failed, 0 listed misses}}

test runner-2 {a listed failure is a known miss} -body {
    run_in [scratch "tests:demo-2   the case is known to fail"]
} -result {0 {own tests: 1 passed, 0 failed, 1 listed misses}}

test runner-2b {rows of other keys may quote signoff's words} -body {
    run_in [scratch "otr:logic   signoff: \"no file lib/x.lib\"; later\ntests:demo-2   known"]
} -result {0 {own tests: 1 passed, 0 failed, 1 listed misses}}

test runner-3 {a listed test that passes fails the run} -body {
    run_in [scratch "tests:demo-2   known\ntests:demo-1   mended since"]
} -result {1 {own tests: 1 passed, 1 failed, 1 listed misses}}

test runner-4 {a test file that does not finish fails the run} -body {
    set dir [scratch ""]
    set f [open [file join $dir tests broken.test] w]
    puts $f "error {no such test}"
    close $f
    lindex [run_in $dir] 0
} -result 1

# PYTEST
# The reference's tests, in the venv of the project under test
proc with_pytest {dir body venv} {
    file mkdir [file join $dir tests reference] [file join $dir build]
    set f [open [file join $dir tests reference test_demo.py] w]
    puts $f $body
    close $f
    if {$venv} { file link -symbolic [file join $dir build venv] [file join $::root build venv] }
    return $dir
}
set pass_and_fail "def test_one():\n    assert 1 == 1\n\ndef test_two():\n    assert 1 == 2"

test runner-5 {a failing pytest case fails the run} -body {
    run_in [with_pytest [scratch "tests:demo-2   known"] $pass_and_fail 1]
} -result {1 {own tests: 2 passed, 1 failed, 1 listed misses}}

test runner-6 {a listed pytest case is a known miss} -body {
    run_in [with_pytest [scratch "tests:demo-2   known\ntests:test_two   known"] $pass_and_fail 1]
} -result {0 {own tests: 2 passed, 0 failed, 2 listed misses}}

test runner-7 {a pytest file that does not load fails the run} -body {
    run_in [with_pytest [scratch "tests:demo-2   known"] "import nothing_of_that_name" 1]
} -result {1 {own tests: 1 passed, 1 failed, 1 listed misses}}

test runner-8 {pytest files without the venv fail the run} -body {
    run_in [with_pytest [scratch "tests:demo-2   known"] $pass_and_fail 0]
} -result {1 {own tests: 1 passed, 1 failed, 1 listed misses}}

cleanupTests
