namespace eval otr {}

# A fold is a dict of cell, max (row -> greatest leg size) and rows (row -> a
# list of slots, each {leg NAME SIZE LEFT GATE RIGHT} or {break}).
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
                if {![dict exists $max $row]} {
                    error "$where: row $row has no max line"
                }
                if {$size < $T(leg_min) || $size > [dict get $max $row]} {
                    error "$where: leg $name of size $size outside $T(leg_min) .. [dict get $max $row]"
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
    foreach r {n p} {
        if {![dict exists $rows $r]} { error "$path: no row $r" }
        if {![dict exists $max $r]} { error "$path: no max line for row $r" }
    }
    otr::check_sizes [dict get $max n] [dict get $max p]
    return [dict create cell $cell max $max rows $rows]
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
    if {$row ni {n p}} {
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
