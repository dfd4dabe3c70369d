namespace eval otr {}

# A fold is a dict of cell, max (row -> greatest leg size) and rows (row -> a
# list of slots, each {leg NAME SIZE LEFT GATE RIGHT} or {break}). A single
# height cell has rows n and p, a double height cell rows nb, pb, pt and nt
# from the bottom and row m of merged p legs, which has no max line.
proc otr::read_fold {path} {
    variable T
    if {![file readable $path]} {
        error "$path: cannot read the fold file"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f

    set cell ""
    set max [dict create]
    set rows [dict create]
    set row ""
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} continue
        if {[catch {set words [list {*}$text]}]} {
            error "$where: cannot parse '$text'"
        }
        switch -- [lindex $words 0] {
            cell {
                otr::fold_fields $where $words 2
                set cell [lindex $words 1]
            }
            max {
                otr::fold_fields $where $words 3
                lassign $words - r size
                otr::fold_row $where $r
                if {$r eq "m"} { error "$where: row m takes no max line" }
                otr::fold_int $where $size
                dict set max $r $size
            }
            row {
                otr::fold_fields $where $words 2
                set row [lindex $words 1]
                otr::fold_row $where $row
                if {[dict exists $rows $row]} {
                    error "$where: row $row given twice"
                }
                dict set rows $row {}
            }
            leg {
                otr::fold_fields $where $words 6
                if {$row eq ""} { error "$where: leg before any row" }
                lassign $words - name size left gate right
                otr::fold_int $where $size
                lassign [otr::fold_range $where $max $row] least greatest
                if {$size < $least || $size > $greatest} {
                    error "$where: leg $name of size $size outside $least .. $greatest"
                }
                set slots [dict get $rows $row]
                set last [lindex $slots end]
                if {[lindex $last 0] eq "leg"} {
                    lassign $last - lname lsize - - lright
                    if {$lright ne $left} {
                        error "$where: leg $name starts on $left but $lname ends on $lright"
                    }
                    if {$lsize != $size} {
                        error "$where: legs $lname and $name of sizes $lsize and $size share a strip"
                    }
                }
                dict lappend rows $row [list leg $name $size $left $gate $right]
            }
            break {
                otr::fold_fields $where $words 1
                if {$row eq ""} { error "$where: break before any row" }
                dict lappend rows $row [list break]
            }
            default {
                error "$where: unknown line '[lindex $words 0]'"
            }
        }
    }
    if {$cell eq ""} { error "$path: no cell line" }
    set named [concat [dict keys $rows] [dict keys $max]]
    set double [expr {[llength [lsearch -all -inline -regexp $named {^(nb|pb|pt|nt|m)$}]] > 0}]
    if {$double && [llength [lsearch -all -inline -regexp $named {^[np]$}]]} {
        error "$path: rows of single and double height in one file"
    }
    set halves [expr {$double ? {{nb pb} {nt pt}} : {{n p}}}]
    foreach pair $halves {
        foreach r $pair {
            if {![dict exists $rows $r]} { error "$path: no row $r" }
            if {![dict exists $max $r]} { error "$path: no max line for row $r" }
        }
    }
    foreach pair $halves {
        otr::check_sizes {*}[lmap r $pair { dict get $max $r }]
    }
    set fold [dict create cell $cell max $max rows $rows]
    if {$double} { otr::fold_merged $path $fold }
    return $fold
}

# Least and greatest leg size of a row. A merged leg spans both p rows and
# the zone between them.
proc otr::fold_range {where max row} {
    variable T
    if {$row ne "m"} {
        if {![dict exists $max $row]} { error "$where: row $row has no max line" }
        return [list $T(leg_min) [dict get $max $row]]
    }
    foreach r {pb pt} {
        if {![dict exists $max $r]} { error "$where: a merged leg needs the max line of row $r first" }
    }
    return [list [expr {2 * $T(leg_min) + $T(zone)}] \
        [expr {[dict get $max pb] + $T(zone) + [dict get $max pt]}]]
}

# Merged slots hold breaks in rows pb and pt, never the first or last slot of
# the cell, and both p rows hold a slot on each side of the merged block, so
# that the block's strip stays clear of the cell's sides and of the p strips.
proc otr::fold_merged {path fold} {
    if {![dict exists $fold rows m]} return
    set merged {}
    set k 0
    foreach slot [dict get $fold rows m] {
        incr k
        if {[lindex $slot 0] eq "leg"} { lappend merged $k [lindex $slot 1] }
    }
    if {$merged eq ""} return
    set count [otr::fold_slots $fold]
    foreach {k name} $merged {
        if {$k == 1 || $k == $count} {
            error "$path: merged leg $name takes slot $k, the [expr {$k == 1 ? "first" : "last"}] of the cell"
        }
        foreach r {pb pt} {
            set slot [otr::fold_slot $fold $r $k]
            if {$slot eq ""} {
                error "$path: row $r holds no slot at merged slot $k"
            }
            if {[lindex $slot 0] eq "leg"} {
                error "$path: row $r holds leg [lindex $slot 1] at merged slot $k"
            }
        }
    }
    set first [lindex $merged 0]
    set last [lindex $merged end-1]
    foreach r {pb pt} {
        if {[otr::fold_slot $fold $r [expr {$first - 1}]] eq ""} {
            error "$path: row $r holds no slot before the merged block at slot $first"
        }
        if {[otr::fold_slot $fold $r [expr {$last + 1}]] eq ""} {
            error "$path: row $r holds no slot after the merged block at slot $last"
        }
    }
}

proc otr::fold_fields {where words count} {
    if {[llength $words] != $count} {
        error "$where: '[lindex $words 0]' takes [expr {$count - 1}] fields, not [expr {[llength $words] - 1}]"
    }
}

proc otr::fold_int {where value} {
    if {![string is integer -strict $value]} {
        error "$where: '$value' is no whole number of tracks"
    }
}

proc otr::fold_row {where row} {
    if {$row ni {n p nb pb pt nt m}} {
        error "$where: unknown row '$row'"
    }
}

proc otr::fold_slots {fold} {
    set count 0
    dict for {row slots} [dict get $fold rows] {
        set count [expr {max($count, [llength $slots])}]
    }
    return $count
}

# Slot k of a row (from 1), {} past its end
proc otr::fold_slot {fold row k} {
    return [lindex [dict get $fold rows $row] [expr {$k - 1}]]
}

# Subcircuit ports in order
proc otr::subckt_ports {path cell} {
    if {![file readable $path]} { error "$path: cannot read the netlist" }
    set f [open $path r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$path: no .subckt $cell"
}
