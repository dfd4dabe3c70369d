namespace eval views {
    variable layers {GatPoly Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    # Rounding in a computed point (3 * 0.1 against 0.3) must not move it off
    # its index. A point past an end by less than this, in the library's
    # units, is at that end, and one within this share of an interval from an
    # entry reads as that entry.
    variable tolerance 1e-9

    # files read, by path: {text contents}
    variable liberties
    variable lefs

    # parser state of the Liberty file being read
    variable path ""
    variable text ""
    variable tokens {}
    variable offsets {}
    variable newlines {}
    variable at 0
}

proc views::read_text {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    set content [read $f]
    close $f
    return $content
}

# LIBERTY SYNTAX
# A group is a dict of type, names, line, attributes (simple ones, by name),
# complex (the argument lists of each complex attribute, in order) and groups.

proc views::parse_liberty {file content} {
    variable path $file
    variable text $content
    variable tokens {}
    variable offsets {}
    variable newlines {}
    variable at 0

    # Comments become blanks of the same length, so every offset keeps its line.
    foreach span [regexp -all -indices -inline {/\*.*?\*/} $text] {
        lassign $span from to
        set text [string replace $text $from $to [regsub -all {[^\n]} [string range $text $from $to] " "]]
    }
    set newlines [lmap span [regexp -all -indices -inline \n $text] { lindex $span 0 }]

    foreach span [regexp -all -indices -inline {"[^"]*"|"|[(){}:;,]|\\|[^\s(){}:;,"\\]+} $text] {
        lassign $span from to
        set token [string range $text $from $to]
        if {$token eq "\\"} continue
        lappend tokens $token
        lappend offsets $from
    }
    return [parse_group "" {} 1]
}

proc views::line_of {offset} {
    variable newlines
    return [expr {[lsearch -bisect -integer $newlines $offset] + 2}]
}

proc views::garbled {message} {
    variable path
    variable offsets
    variable at
    set offset [lindex $offsets [expr {min($at, [llength $offsets]) - 1}]]
    if {$offset eq ""} { set offset 0 }
    error "$path:[line_of $offset]: $message"
}

proc views::next_token {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} { garbled "the file ends inside a statement" }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc views::word {token} {
    if {$token in {( ) \{ \} : ; , \"}} { garbled "'$token' where a value is expected" }
    return [string trim $token \"]
}

proc views::arguments {} {
    set result {}
    set token [next_token]
    if {$token eq ")"} { return $result }
    while 1 {
        lappend result [word $token]
        set token [next_token]
        if {$token eq ")"} { return $result }
        if {$token ne ","} { garbled "'$token' in an argument list" }
        set token [next_token]
    }
}

proc views::parse_group {type names line} {
    variable tokens
    variable offsets
    variable at
    set attributes [dict create]
    set complex [dict create]
    set groups {}
    while 1 {
        if {$at >= [llength $tokens]} {
            if {$type eq ""} break
            garbled "group $type ([join $names {, }]) is not closed"
        }
        set name [next_token]
        if {$name eq "\}"} {
            if {$type eq ""} { garbled "a brace closes no group" }
            break
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { garbled "'$name' where a name is expected" }
        set start [lindex $offsets [expr {$at - 1}]]
        set token [next_token]
        if {$token eq ":"} {
            set value [word [next_token]]
            if {[next_token] ne ";"} { garbled "$name : $value is not closed by ';'" }
            if {[dict exists $attributes $name]} { garbled "$name twice in one group" }
            dict set attributes $name $value
        } elseif {$token eq "("} {
            set value [arguments]
            set token [next_token]
            if {$token eq "\{"} {
                lappend groups [parse_group $name $value [line_of $start]]
            } elseif {$token eq ";"} {
                dict lappend complex $name $value
            } else {
                garbled "'$token' after $name (...)"
            }
        } else {
            garbled "'$token' after $name"
        }
    }
    return [dict create type $type names $names line $line attributes $attributes complex $complex groups $groups]
}

# LIBERTY CONTENT

proc views::children {group type} {
    lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }
}

proc views::where {library group label} {
    return "[dict get $library path]:[dict get $group line]: $label"
}

proc views::attribute {group name where} {
    if {![dict exists $group attributes $name]} { error "$where states no $name" }
    return [dict get $group attributes $name]
}

proc views::optional {group name} {
    if {![dict exists $group attributes $name]} { return "" }
    return [dict get $group attributes $name]
}

proc views::number {group name where} {
    set value [attribute $group $name $where]
    if {![string is double -strict $value]} { error "$where: $name '$value' is no number" }
    return $value
}

# Arguments of a complex attribute that a group states once
proc views::complex {group name where} {
    if {![dict exists $group complex $name]} { error "$where states no $name" }
    set found [dict get $group complex $name]
    if {[llength $found] != 1} { error "$where: $name [llength $found] times" }
    return [lindex $found 0]
}

proc views::numbers {text where} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} { error "$where: '$item' is no number" }
        lappend result $item
    }
    return $result
}

# Liberty unit strings as factors to ps, fF, nW and V
proc views::unit {text units where} {
    if {![regexp {^\s*(1|10|100)\s*([A-Za-z]+)\s*$} $text - count name]} {
        error "$where: unit '$text' is not understood"
    }
    set name [string tolower $name]
    if {![dict exists $units $name]} { error "$where: unit '$text' is not understood" }
    return [expr {$count * [dict get $units $name]}]
}

# A library: path, group, units and templates. The parse is kept while the
# file's text stays the same.
proc views::library {file} {
    variable liberties
    set content [read_text $file]
    if {[info exists liberties($file)] && [lindex $liberties($file) 0] eq $content} {
        return [lindex $liberties($file) 1]
    }

    set top [parse_liberty $file $content]
    set found [children $top library]
    if {[llength $found] != 1} { error "$file: [llength $found] library groups, not one" }
    set group [lindex $found 0]
    set library [dict create path $file group $group]
    set where [where $library $group "library"]

    set ps [unit [attribute $group time_unit $where] {ps 1 ns 1000 us 1e6} $where]
    set load [complex $group capacitive_load_unit $where]
    if {[llength $load] != 2} { error "$where: capacitive_load_unit '[join $load {, }]' is not understood" }
    set ff [unit [join $load ""] {ff 1 pf 1000} $where]
    set nw [unit [attribute $group leakage_power_unit $where] {pw 0.001 nw 1 uw 1000} $where]
    set volt [unit [attribute $group voltage_unit $where] {mv 0.001 v 1} $where]
    # Internal power is stated in capacitance times voltage squared.
    dict set library units [dict create ps $ps ff $ff nw $nw v $volt fj [expr {$ff * $volt * $volt}]]

    # Templates keep what they state, as the kit's include one-dimensional ones.
    set templates [dict create]
    foreach type {lu_table_template power_lut_template} {
        foreach template [children $group $type] {
            set name [lindex [dict get $template names] 0]
            set label "$name ($type)"
            set entry [dict create]
            foreach key {variable_1 variable_2} {
                if {[dict exists $template attributes $key]} { dict set entry $key [dict get $template attributes $key] }
            }
            foreach key {index_1 index_2} {
                if {![dict exists $template complex $key]} continue
                set at [where $library $template "$label $key"]
                dict set entry $key [numbers [join [complex $template $key $at]] $at]
            }
            dict set templates $name $entry
        }
    }
    dict set library templates $templates

    set liberties($file) [list $content $library]
    return $library
}

proc views::cell {library name} {
    foreach group [children [dict get $library group] cell] {
        if {[dict get $group names] eq [list $name]} { return $group }
    }
    error "[dict get $library path]: no cell $name"
}

proc views::pin {library cell name} {
    set group [views::cell $library $cell]
    foreach pin [children $group pin] {
        if {[dict get $pin names] eq [list $name]} { return $pin }
    }
    error "[where $library $group "cell $cell"] has no pin $name"
}

# A number that a pin states, such as its capacitance
proc views::pin_number {library cell pin name} {
    set group [views::pin $library $cell $pin]
    return [number $group $name [where $library $group "cell $cell pin $pin"]]
}

# The one table of a kind in the timing group of a type from a related pin
proc views::arc_table {library cell output related type kind} {
    set label "cell $cell pin $output timing from $related ($type)"
    foreach timing [children [views::pin $library $cell $output] timing] {
        if {[optional $timing related_pin] ne $related || [optional $timing timing_type] ne $type} continue
        set found [children $timing $kind]
        if {[llength $found] != 1} { error "[where $library $timing $label] holds [llength $found] $kind tables" }
        return [table $library [lindex $found 0] "$label $kind"]
    }
    error "[dict get $library path]: no $label"
}

# TABLES
# A table is a dict of where, slews, loads and values, a row per slew. A
# scalar table has no index and reads the same at every point.

proc views::table {library group label} {
    set where [where $library $group $label]
    set name [lindex [dict get $group names] 0]
    set rows [complex $group values $where]
    if {$name eq "scalar"} {
        set values [lmap row $rows { numbers $row "$where values" }]
        if {[llength $values] != 1 || [llength [lindex $values 0]] != 1} { error "$where: a scalar table holds more than one value" }
        return [dict create where $where slews {} loads {} values $values]
    }
    if {![dict exists $library templates $name]} { error "$where: no template '$name'" }
    set template [dict get $library templates $name]

    # axes in the template's order
    set axes {}
    set indexes [dict create]
    foreach number {1 2} {
        set variable [expr {[dict exists $template variable_$number] ? [dict get $template variable_$number] : ""}]
        switch -- $variable {
            input_net_transition - input_transition_time { set axis slews }
            total_output_net_capacitance { set axis loads }
            default { error "$where: template $name has variable_$number '$variable'" }
        }
        if {$axis in $axes} { error "$where: template $name has two variables of $axis" }
        lappend axes $axis
        set key index_$number
        if {[dict exists $group complex $key]} {
            set index [numbers [join [complex $group $key $where]] "$where $key"]
        } elseif {[dict exists $template $key]} {
            set index [dict get $template $key]
        } else {
            error "$where: neither the table nor template $name states $key"
        }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} { error "$where: $key does not rise" }
        }
        dict set indexes $axis $index
    }

    lassign $axes across along
    if {[llength $rows] != [llength [dict get $indexes $across]]} {
        error "$where: [llength $rows] rows, the index holds [llength [dict get $indexes $across]] $across"
    }
    set values {}
    set i 0
    foreach row $rows {
        incr i
        set entries [numbers $row "$where row $i"]
        if {[llength $entries] != [llength [dict get $indexes $along]]} {
            error "$where: row $i holds [llength $entries] values, the index [llength [dict get $indexes $along]] $along"
        }
        lappend values $entries
    }
    if {$across eq "loads"} {
        set columns {}
        for {set k 0} {$k < [llength [dict get $indexes slews]]} {incr k} {
            lappend columns [lmap row $values { lindex $row $k }]
        }
        set values $columns
    }
    return [dict create where $where slews [dict get $indexes slews] loads [dict get $indexes loads] values $values]
}

# Place of x on an index: {k share}, x = (1 - share) index(k) + share index(k + 1).
# A point past either end by more than the tolerance is an error.
proc views::place {index x axis} {
    variable tolerance
    if {[llength $index] < 2} { return {0 0.0} }
    if {$x < [lindex $index 0] - $tolerance || $x > [lindex $index end] + $tolerance} {
        error "$x lies outside the $axis [lindex $index 0] .. [lindex $index end]"
    }
    set k 0
    while {$k < [llength $index] - 2 && $x > [lindex $index [expr {$k + 1}]]} { incr k }
    set low [lindex $index $k]
    set high [lindex $index [expr {$k + 1}]]
    set share [expr {($x - $low) / double($high - $low)}]
    if {abs($share) < $tolerance} { set share 0.0 }
    if {abs($share - 1) < $tolerance} { set share 1.0 }
    return [list $k $share]
}

proc views::places {table slew load} {
    set result {}
    foreach axis {slews loads} x [list $slew $load] {
        if {[catch {place [dict get $table $axis] $x $axis} found]} { error "[dict get $table where]: $found" }
        lappend result {*}$found
    }
    return $result
}

# Bilinear between the points around (slew, load), as a timing tool reads a table
proc views::lookup {table slew load} {
    lassign [places $table $slew $load] i s j t
    set values [dict get $table values]
    set i1 [expr {min($i + 1, [llength $values] - 1)}]
    set j1 [expr {min($j + 1, [llength [lindex $values 0]] - 1)}]
    return [expr {(1 - $s) * (1 - $t) * [lindex $values $i $j] + $s * (1 - $t) * [lindex $values $i1 $j]
        + (1 - $s) * $t * [lindex $values $i $j1] + $s * $t * [lindex $values $i1 $j1]}]
}

# Whether (slew, load) lies between grid points of the table
proc views::off_grid {table slew load} {
    lassign [places $table $slew $load] - s - t
    return [expr {!(($s == 0 || $s == 1) && ($t == 0 || $t == 1))}]
}

# LEF

# Bodies of the blocks KEYWORD NAME ... END NAME, by name
proc views::lef_blocks {file content keyword} {
    set blocks [dict create]
    set name ""
    set number 0
    foreach line [split $content \n] {
        incr number
        if {$name eq ""} {
            if {[regexp "^\\s*$keyword\\s+(\\S+)\\s*\$" $line - name]} {
                if {[dict exists $blocks $name]} { error "$file:$number: $keyword $name twice" }
                set body {}
            }
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line - end] && $end eq $name} {
            dict set blocks $name [join $body \n]
            set name ""
        } else {
            lappend body $line
        }
    }
    if {$name ne ""} { error "$file: $keyword $name has no END" }
    return $blocks
}

# Bodies of a file's MACRO and SITE blocks, kept while its text stays the same
proc views::lef {file} {
    variable lefs
    set content [read_text $file]
    if {![info exists lefs($file)] || [lindex $lefs($file) 0] ne $content} {
        set lefs($file) [list $content [dict create MACRO [lef_blocks $file $content MACRO] \
            SITE [lef_blocks $file $content SITE]]]
    }
    return [lindex $lefs($file) 1]
}

proc views::size {file kind name body} {
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body - width height]} {
        error "$file: $kind $name has no SIZE"
    }
    return [list $width $height]
}

proc views::macro_body {file cell} {
    set macros [dict get [lef $file] MACRO]
    if {![dict exists $macros $cell]} { error "$file: no MACRO $cell" }
    return [dict get $macros $cell]
}

# Width and height of a macro, in um
proc views::lef_size {file cell} {
    return [size $file MACRO $cell [macro_body $file $cell]]
}

# Sizes of the sites that the files declare, by name
proc views::sites {files} {
    set sites [dict create]
    foreach file $files {
        dict for {name body} [dict get [lef $file] SITE] {
            dict set sites $name [size $file SITE $name $body]
        }
    }
    return $sites
}

# Size, site and the top layer of each pin's port
proc views::macro {file cell} {
    variable layers
    set body [macro_body $file $cell]
    set entry [dict create size [size $file MACRO $cell $body]]
    if {![regexp {\mSITE\s+(\S+)\s*;} $body - site]} { error "$file: MACRO $cell names no SITE" }
    dict set entry site $site
    set pins [dict create]
    dict for {pin port} [lef_blocks "$file MACRO $cell" $body PIN] {
        if {![regexp {\mDIRECTION\s+(\S+)\s*;} $port - direction]} { error "$file: $cell pin $pin has no DIRECTION" }
        set top -1
        foreach {- layer} [regexp -all -inline {\mLAYER\s+(\S+)\s*;} $port] {
            set rank [lsearch -exact $layers $layer]
            if {$rank < 0} { error "$file: $cell pin $pin on unknown layer $layer" }
            set top [expr {max($top, $rank)}]
        }
        if {$top < 0} { error "$file: $cell pin $pin has no shape" }
        dict set pins $pin [dict create direction [string tolower $direction] layer [lindex $layers $top]]
    }
    dict set entry pins $pins
    return $entry
}
