# Run with make bench-engine; the table goes to stdout and build/bench/table.txt.
set root [file normalize [file join [file dirname [info script]] ..]]
set python [file join $root build venv bin python]
set reference [file join $root tests reference fold_ref.py]
set otrfold [file join $root engine bin otrfold]
set work [file join $root build bench]
file delete -force $work
file mkdir [file join $work cases] [file join $work times]

exec $python [file join $root tests reference generate.py] --bench [file join $work cases] 2>@1
set cases [concat \
    [lsort [glob -directory [file join $root tests cases fold generated] *.case]] \
    [lsort [glob -directory [file join $work cases] *.case]]]

# CPU seconds of a command and its children, with its output
proc timed {name args} {
    set times [file join $::work times $name.txt]
    set code [catch {exec /usr/bin/time -f "%U %S" -o $times {*}$args 2>@1} output]
    set f [open $times r]
    set last [lindex [split [string trim [read $f]] \n] end]
    close $f
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $last - user system]} { error "no CPU time in $times" }
    return [list $code $output [expr {$user + $system}]]
}

proc field {output pattern} {
    if {![regexp -line $pattern $output - value]} { return "-" }
    return $value
}

set rows {}
set ratios {}
set format "%-14s %3s | %8s %6s %5s %-8s %5s | %8s %8s %9s %-8s %5s | %6s"
puts [format $format case t "cpu s" nodes iter state area "cpu s" "solver s" conflicts state area ratio]
foreach path $cases {
    set name [file rootname [file tail $path]]
    set f [open $path r]
    set count [regexp -all -line {^t\s} [read $f]]
    close $f

    lassign [timed engine_$name [info nameofexecutable] $otrfold --case $path] code output engine_cpu
    set engine_state [expr {$code ? "error" : [field $output {^state (\S+)}]}]
    lassign [timed reference_$name $python $reference $path] rcode reply reference_cpu
    set reference_state [field $reply {^area \d+ (\S+)}]
    set conflicts [field $reply {^stats area conflicts (\d+)}]
    # the solves alone, without loading OR-Tools
    set solver 0.0
    foreach {- seconds} [regexp -all -inline -line {^stats \S+ .* cpu_s ([0-9.]+)$} $reply] {
        set solver [expr {$solver + $seconds}]
    }
    set ratio [expr {$engine_cpu > 0 ? $reference_cpu / $engine_cpu : 0}]
    lappend ratios $ratio
    set line [format $format $name $count \
        [format %.2f $engine_cpu] [field $output {^nodes (\d+)}] [field $output {^iterations (\d+)}] \
        $engine_state [field $output {^area (\d+)}] \
        [format %.2f $reference_cpu] [format %.2f $solver] $conflicts $reference_state [field $reply {^area (\d+)}] \
        [format %.1f $ratio]]
    puts $line
    lappend rows $line
}
set ratios [lsort -real $ratios]
set middle [expr {[llength $ratios] / 2}]
set median [expr {[llength $ratios] % 2 ? [lindex $ratios $middle]
    : ([lindex $ratios [expr {$middle - 1}]] + [lindex $ratios $middle]) / 2.0}]
puts "median ratio of reference to engine CPU seconds: [format %.2f $median]"
set f [open [file join $work table.txt] w]
puts $f [join $rows \n]
puts $f "median ratio [format %.2f $median]"
close $f
