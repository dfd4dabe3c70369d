proc read_text {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Simple attribute of a pin, which must be a positive number. Only the pin's
# own lines before its first group are read, so a timing or power group can
# never lend it a value.
proc pin_number {path cell pin attribute} {
    set text [read_text $path]
    set at [string first "cell ($cell)" $text]
    if {$at < 0} { error "$path: no cell $cell" }
    set at [string first "pin ($pin)" $text $at]
    if {$at < 0} { error "$path: no pin $pin of $cell" }
    set open [string first "\{" $text $at]
    regexp -start [expr {$open + 1}] -indices {[{}]} $text end
    set head [string range $text $open [lindex $end 0]]
    if {![regexp "\\n\\s*$attribute : (\[^;\]*);" $head - value]} {
        error "$path: $cell $pin states no $attribute"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "$path: $cell $pin $attribute '$value' is no positive number"
    }
    return $value
}

# Rows of one table of an arc: cell, output pin, related pin, timing_type,
# table name.
proc liberty_table {path cell pin related type name} {
    set text [read_text $path]
    set at [string first "cell ($cell)" $text]
    if {$at < 0} { error "$path: no cell $cell" }
    set at [string first "pin ($pin)" $text $at]
    while {1} {
        set at [string first "timing ()" $text $at]
        if {$at < 0} { error "$path: no $type arc from $related" }
        set end [string first "timing ()" $text [expr {$at + 1}]]
        if {$end < 0} { set end [string length $text] }
        set group [string range $text $at $end]
        if {[string match "*related_pin : \"$related\"*" $group] && [string match "*timing_type : $type;*" $group]} break
        set at [expr {$at + 1}]
    }
    set pattern [string map [list NAME $name] {NAME \([^)]*\) \x7b\s*values \(([^;]*)\);}]
    if {![regexp $pattern $group - body]} {
        error "$path: no $name in the $type arc"
    }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $body] {
        lappend rows [lmap v [split $row ,] { string trim $v }]
    }
    return $rows
}
