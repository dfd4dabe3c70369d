# Commands run side by side, one per core up to 8, for the test files.

proc cores {} {
    if {![info exists ::pool_cores]} {
        set ::pool_cores 1
        if {![catch {exec nproc} count] && [string is integer -strict $count]} {
            set ::pool_cores [expr {min($count, 8)}]
        }
    }
    return $::pool_cores
}

# Commands by key, run up to cores at a time; key -> {code output}
proc pool {commands} {
    set results [dict create]
    set running [dict create]
    set waiting [dict keys $commands]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < [cores]} {
            set key [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set channel [open "|[list {*}[dict get $commands $key] 2>@1]" r]
            dict set running $key $channel
        }
        # collect the oldest; the others keep running meanwhile
        set key [lindex [dict keys $running] 0]
        set channel [dict get $running $key]
        set output [read $channel]
        set code [catch {close $channel}]
        dict set results $key [list $code [string trimright $output]]
        dict unset running $key
    }
    return $results
}
