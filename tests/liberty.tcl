proc read_text {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Simple attribute of a pin, which must be a positive number. Only the pin's
# own lines before its first group are read, so a timing or power group can
# never lend it a value. It shares no code with char/views.tcl, so that a
# test can hold the reader's figures to it.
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
