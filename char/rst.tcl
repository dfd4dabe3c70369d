namespace eval rst {}

# A simple reStructuredText table; every field must hold text
proc rst::table {header rows} {
    set widths [lmap cell $header { string length $cell }]
    foreach row $rows {
        if {[llength $row] != [llength $header]} { error "a row of [llength $row] fields under [llength $header] headings" }
        set k 0
        foreach cell $row {
            if {[string trim $cell] eq ""} { error "a blank field under '[lindex $header $k]'" }
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap cell $row width $widths { format %-*s $width $cell }] "  "]]
        if {[llength $lines] == 2} { lappend lines $rule }
    }
    lappend lines $rule
    return $lines
}

# Text filled to lines of at most width characters
proc rst::wrap {text {width 78}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} { lappend lines $line }
    return [join $lines \n]
}
