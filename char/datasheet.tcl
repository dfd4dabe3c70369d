set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char supply.tcl]
source [file join $root char cells.tcl]
source [file join $root char supply_cells.tcl]
package require json

namespace eval datasheet {
    variable layers {GatPoly Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable area_tolerance 1e-4        ;# um2, the Liberty writes the LEF area to 4 decimals
    variable supply_corner typ_1p20V_25C
    variable supply_load 39             ;# fF per unit of drive

    # parser state of the file being read
    variable path ""
    variable text ""
    variable tokens {}
    variable offsets {}
    variable at 0
}

proc datasheet::read_text {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path r]
    set content [read $f]
    close $f
    return $content
}

# LIBERTY SYNTAX
# A group is a dict of type, names, line, attributes (a simple attribute's
# value, or the argument list of a complex one) and groups.

proc datasheet::read_liberty {file} {
    variable path $file
    variable text [read_text $file]
    variable tokens {}
    variable offsets {}
    variable at 0

    # Comments become blanks of the same length, so every offset keeps its line.
    foreach span [regexp -all -indices -inline {/\*.*?\*/} $text] {
        lassign $span from to
        set text [string replace $text $from $to [regsub -all {[^\n]} [string range $text $from $to] " "]]
    }

    foreach span [regexp -all -indices -inline {"[^"]*"|"|[(){}:;,]|\\|[^\s(){}:;,"\\]+} $text] {
        lassign $span from to
        set token [string range $text $from $to]
        if {$token eq "\\"} continue
        lappend tokens $token
        lappend offsets $from
    }
    return [parse_group "" {} 1]
}

proc datasheet::garbled {message} {
    variable path
    variable text
    variable offsets
    variable at
    set offset [lindex $offsets [expr {min($at, [llength $offsets]) - 1}]]
    if {$offset eq ""} { set offset 0 }
    set line [expr {[regexp -all \n [string range $text 0 $offset]] + 1}]
    error "$path:$line: $message"
}

proc datasheet::next_token {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} { garbled "the file ends inside a statement" }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc datasheet::word {token} {
    if {$token in {( ) \{ \} : ; , \"}} { garbled "'$token' where a value is expected" }
    return [string trim $token \"]
}

proc datasheet::arguments {} {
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

proc datasheet::parse_group {type names line} {
    variable tokens
    variable offsets
    variable text
    variable at
    set attributes [dict create]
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
        set start [expr {[regexp -all \n [string range $text 0 [lindex $offsets [expr {$at - 1}]]]] + 1}]
        set token [next_token]
        if {$token eq ":"} {
            set value [word [next_token]]
            if {[next_token] ne ";"} { garbled "$name : $value is not closed by ';'" }
        } elseif {$token eq "("} {
            set value [arguments]
            set token [next_token]
            if {$token eq "\{"} {
                lappend groups [parse_group $name $value $start]
                continue
            }
            if {$token ne ";"} { garbled "'$token' after $name (...)" }
        } else {
            garbled "'$token' after $name"
        }
        if {[dict exists $attributes $name]} { garbled "$name twice in one group" }
        dict set attributes $name $value
    }
    return [dict create type $type names $names line $line attributes $attributes groups $groups]
}

# LIBERTY CONTENT

proc datasheet::children {group type} {
    lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }
}

proc datasheet::where {library group label} {
    return "[dict get $library path]:[dict get $group line]: $label"
}

proc datasheet::attribute {group name where} {
    if {![dict exists $group attributes $name]} { error "$where states no $name" }
    return [dict get $group attributes $name]
}

proc datasheet::number {group name where} {
    set value [attribute $group $name $where]
    if {![string is double -strict $value]} { error "$where: $name '$value' is no number" }
    return $value
}

proc datasheet::numbers {text where} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} { error "$where: '$item' is no number" }
        lappend result $item
    }
    return $result
}

# Liberty unit strings as factors to ps, fF, nW and V
proc datasheet::unit {text units where} {
    if {![regexp {^\s*(1|10|100)\s*([A-Za-z]+)\s*$} $text - count name]} {
        error "$where: unit '$text' is not understood"
    }
    set name [string tolower $name]
    if {![dict exists $units $name]} { error "$where: unit '$text' is not understood" }
    return [expr {$count * [dict get $units $name]}]
}

proc datasheet::library {file} {
    set top [read_liberty $file]
    set found [children $top library]
    if {[llength $found] != 1} { error "$file: [llength $found] library groups, not one" }
    set group [lindex $found 0]
    set library [dict create path $file group $group]
    set where [where $library $group "library"]

    set ps [unit [attribute $group time_unit $where] {ps 1 ns 1000 us 1e6} $where]
    set load [attribute $group capacitive_load_unit $where]
    if {[llength $load] != 2} { error "$where: capacitive_load_unit '[join $load {, }]' is not understood" }
    set ff [unit [join $load ""] {ff 1 pf 1000} $where]
    set nw [unit [attribute $group leakage_power_unit $where] {pw 0.001 nw 1 uw 1000} $where]
    set volt [unit [attribute $group voltage_unit $where] {mv 0.001 v 1} $where]
    # Internal power is stated in capacitance times voltage squared.
    dict set library units [dict create ps $ps ff $ff nw $nw fj [expr {$ff * $volt * $volt}]]
    dict set library voltage [number $group nom_voltage $where]
    dict set library temperature [number $group nom_temperature $where]

    set templates [dict create]
    foreach type {lu_table_template power_lut_template} {
        foreach template [children $group $type] {
            set label "[lindex [dict get $template names] 0] ($type)"
            set entry [dict create]
            foreach key {variable_1 variable_2} {
                dict set entry $key [attribute $template $key [where $library $template $label]]
            }
            foreach key {index_1 index_2} {
                set at [where $library $template "$label $key"]
                dict set entry $key [numbers [join [attribute $template $key $at]] $at]
            }
            dict set templates [lindex [dict get $template names] 0] $entry
        }
    }
    dict set library templates $templates
    return $library
}

proc datasheet::cell_group {library cell} {
    foreach group [children [dict get $library group] cell] {
        if {[dict get $group names] eq [list $cell]} { return $group }
    }
    error "[dict get $library path]: no cell $cell"
}

# Rows of a table, checked against its template: {slews loads values}
proc datasheet::table {library group label} {
    set where [where $library $group $label]
    set name [lindex [dict get $group names] 0]
    if {![dict exists $library templates $name]} { error "$where: no template '$name'" }
    set template [dict get $library templates $name]
    set first [expr {[string match *_power [dict get $group type]] ? "input_transition_time" : "input_net_transition"}]
    if {[dict get $template variable_1] ne $first || [dict get $template variable_2] ne "total_output_net_capacitance"} {
        error "$where: template $name takes [dict get $template variable_1] and [dict get $template variable_2],\
            not $first and total_output_net_capacitance"
    }
    foreach key {index_1 index_2} {
        if {[dict exists $group attributes $key]} {
            dict set template $key [numbers [join [dict get $group attributes $key]] "$where $key"]
        }
        set index [dict get $template $key]
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} { error "$where: $key does not rise" }
        }
    }
    set slews [dict get $template index_1]
    set loads [dict get $template index_2]
    set rows [attribute $group values $where]
    if {[llength $rows] != [llength $slews]} {
        error "$where: [llength $rows] rows, the index holds [llength $slews] slews"
    }
    set values {}
    set i 0
    foreach row $rows {
        incr i
        set entries [numbers $row "$where row $i"]
        if {[llength $entries] != [llength $loads]} {
            error "$where: row $i holds [llength $entries] values, the index [llength $loads] loads"
        }
        lappend values $entries
    }
    return [dict create slews $slews loads $loads values $values]
}

# Bilinear within the table, as a timing tool reads it; a point outside is an error.
proc datasheet::lookup {table slew load} {
    set result {}
    foreach axis {slews loads} x [list $slew $load] {
        set index [dict get $table $axis]
        if {$x < [lindex $index 0] || $x > [lindex $index end]} {
            error "$x lies outside the $axis [lindex $index 0] .. [lindex $index end]"
        }
        set k 0
        while {$k < [llength $index] - 2 && $x > [lindex $index [expr {$k + 1}]]} { incr k }
        set low [lindex $index $k]
        set high [lindex $index [expr {$k + 1}]]
        lappend result $k [expr {($x - $low) / double($high - $low)}]
    }
    lassign $result i u j v
    set values [dict get $table values]
    set a [lindex $values $i $j]
    set b [lindex $values $i [expr {$j + 1}]]
    set c [lindex $values [expr {$i + 1}] $j]
    set d [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# One corner's view of a cell: area, leakage, pins, arcs and power groups.
proc datasheet::cell_view {library cell} {
    set group [cell_group $library $cell]
    set label "cell $cell"
    set where [where $library $group $label]
    set view [dict create area [number $group area $where] \
        average [number $group cell_leakage_power $where] leakage {} pins {} arcs {} power {}]

    foreach leakage [children $group leakage_power] {
        set at [where $library $leakage "$label leakage_power"]
        set when [attribute $leakage when $at]
        if {[dict exists $view leakage $when]} { error "$at: state '$when' twice" }
        dict set view leakage $when [number $leakage value $at]
    }
    if {![dict size [dict get $view leakage]]} { error "$where states no leakage_power per state" }

    foreach pin [children $group pin] {
        set name [lindex [dict get $pin names] 0]
        set at [where $library $pin "$label pin $name"]
        set direction [attribute $pin direction $at]
        set entry [dict create name $name direction $direction function "" three_state "" capacitance ""]
        foreach key {function three_state} {
            if {[dict exists $pin attributes $key]} { dict set entry $key [dict get $pin attributes $key] }
        }
        # A driven output may state no capacitance; an input or a tri-state output must.
        if {$direction eq "input" || [dict get $entry three_state] ne "" || [dict exists $pin attributes capacitance]} {
            dict set entry capacitance [number $pin capacitance $at]
        }
        if {$direction eq "output"} {
            dict set entry min_capacitance [number $pin min_capacitance $at]
            dict set entry max_capacitance [number $pin max_capacitance $at]
            foreach timing [children $pin timing] {
                set related [attribute $timing related_pin [where $library $timing "$label pin $name timing"]]
                set type [attribute $timing timing_type [where $library $timing "$label pin $name timing from $related"]]
                set tables [dict create]
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    set found [children $timing $kind]
                    if {$found eq ""} continue
                    dict set tables $kind [table $library [lindex $found 0] "$label pin $name timing from $related ($type) $kind"]
                }
                set at [where $library $timing "$label pin $name timing from $related ($type)"]
                if {![dict size $tables]} { error "$at holds no table" }
                if {[dict exists $view arcs [list $related $type]]} { error "$at is the second such arc" }
                dict set view arcs [list $related $type] [dict create output $name tables $tables]
            }
            foreach power [children $pin internal_power] {
                set at [where $library $power "$label pin $name internal_power"]
                set related [attribute $power related_pin $at]
                set when [expr {[dict exists $power attributes when] ? [dict get $power attributes when] : ""}]
                set tables [dict create]
                foreach kind {rise_power fall_power} {
                    set found [children $power $kind]
                    if {$found eq ""} continue
                    dict set tables $kind [table $library [lindex $found 0] "$label pin $name internal_power of $related $kind"]
                }
                if {![dict size $tables]} { error "$at of $related holds no table" }
                if {[dict exists $view power [list $related $when]]} { error "$at of $related is the second for state '$when'" }
                dict set view power [list $related $when] $tables
            }
        }
        if {[dict exists $view pins $name]} { error "$at: pin $name twice" }
        dict set view pins $name $entry
    }
    if {![dict size [dict get $view arcs]]} { error "$where has no timing arc" }
    return $view
}

# LEF

# Bodies of the blocks KEYWORD NAME ... END NAME, by name
proc datasheet::lef_blocks {file content keyword} {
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

proc datasheet::size {file kind name body} {
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body - width height]} {
        error "$file: $kind $name has no SIZE"
    }
    return [list $width $height]
}

proc datasheet::sites {files} {
    set sites [dict create]
    foreach file $files {
        dict for {name body} [lef_blocks $file [read_text $file] SITE] {
            dict set sites $name [size $file SITE $name $body]
        }
    }
    return $sites
}

# Size, site and the top layer of each pin's port
proc datasheet::macro {file cell} {
    variable layers
    set blocks [lef_blocks $file [read_text $file] MACRO]
    if {![dict exists $blocks $cell]} { error "$file: no MACRO $cell" }
    set body [dict get $blocks $cell]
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

# SIGNOFF FIGURES

proc datasheet::read_figures {file} {
    set content [read_text $file]
    if {[catch {json::json2dict $content} report]} { error "$file: not JSON ($report)" }
    if {[catch {dict exists $report figures} has] || !$has} { error "$file: no figures" }
    set figures [dict get $report figures]
    if {[catch {dict size $figures}]} { error "$file: figures is no object" }
    return [dict create path $file figures $figures]
}

proc datasheet::figure_of {report name} {
    set path [dict get $report path]
    if {![dict exists $report figures $name]} { error "$path: no figure $name" }
    set value [dict get $report figures $name]
    if {![string is double -strict $value]} { error "$path: figure $name '$value' is no number" }
    return $value
}

# TEXT

# Three significant digits, never in exponent form
proc datasheet::digits {value} {
    if {$value == 0} { return 0 }
    set decimals [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${decimals}f $value]
}

proc datasheet::heading {title mark} {
    return [list $title [string repeat $mark [string length $title]] ""]
}

proc datasheet::rst_table {header rows} {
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
    set rule [join [lmap w $widths { string repeat = $w }] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap cell $row w $widths { format %-*s $w $cell }] "  "]]
        if {[llength $lines] == 2} { lappend lines $rule }
    }
    lappend lines $rule ""
    return $lines
}

proc datasheet::state_text {when} {
    if {![regexp {^!?\w+(&!?\w+)*$} $when]} { error "state '$when' is no product of pins" }
    set terms {}
    foreach term [split $when &] {
        lappend terms [expr {[string index $term 0] eq "!" ? "[string range $term 1 end] = 0" : "$term = 1"}]
    }
    return [join $terms ", "]
}

proc datasheet::edge_text {type edge} {
    set names [dict create \
        combinational {rise rise fall fall} \
        three_state_enable {rise "Z to 1" fall "Z to 0"} \
        three_state_disable {rise "0 to Z" fall "1 to Z"}]
    if {![dict exists $names $type]} { error "timing_type $type is not described" }
    return [dict get $names $type $edge]
}

proc datasheet::arc_text {related output type} {
    set kinds {combinational "" three_state_enable ", enable" three_state_disable ", disable"}
    return "$related to $output[dict get $kinds $type]"
}

proc datasheet::same_area {liberty lef} {
    variable area_tolerance
    return [expr {abs($liberty - $lef) <= $area_tolerance}]
}

proc datasheet::ratio_text {ratio} {
    return [expr {$ratio <= 1.0 ? "at or below the kit" : "above the kit"}]
}

# TRUTH TABLE
# Rows are prime implicants of each output value: the essential ones, then
# those that cover the most states left. x marks an input that does not matter.

proc datasheet::covers {pattern state} {
    foreach p $pattern s $state {
        if {$p ne "x" && $p ne $s} { return 0 }
    }
    return 1
}

# The pattern of two that differ in one input, or "" if they do not
proc datasheet::merged {a b} {
    set result {}
    set differ 0
    foreach p $a q $b {
        if {$p eq $q} {
            lappend result $p
        } elseif {$p eq "x" || $q eq "x"} {
            return ""
        } else {
            incr differ
            lappend result x
        }
    }
    return [expr {$differ == 1 ? $result : ""}]
}

# table: {levels output} per state, in order
proc datasheet::truth_rows {table} {
    set chosen {}
    foreach output [lsort -unique [lmap entry $table { lindex $entry 1 }]] {
        set states [lmap entry $table { if {[lindex $entry 1] ne $output} continue; lindex $entry 0 }]

        # prime implicants
        set primes {}
        set terms $states
        while {[llength $terms]} {
            set next {}
            set used [lrepeat [llength $terms] 0]
            for {set a 0} {$a < [llength $terms]} {incr a} {
                for {set b [expr {$a + 1}]} {$b < [llength $terms]} {incr b} {
                    set pattern [merged [lindex $terms $a] [lindex $terms $b]]
                    if {$pattern eq ""} continue
                    if {$pattern ni $next} { lappend next $pattern }
                    lset used $a 1
                    lset used $b 1
                }
            }
            foreach term $terms flag $used {
                if {!$flag && $term ni $primes} { lappend primes $term }
            }
            set terms $next
        }

        # cover
        set left $states
        foreach state $states {
            set covering [lmap prime $primes { if {![covers $prime $state]} continue; set prime }]
            if {[llength $covering] != 1 || [lindex $covering 0] in [lmap row $chosen { lindex $row 0 }]} continue
            set best [lindex $covering 0]
            lappend chosen [list $best $output]
            set left [lmap state $left { if {[covers $best $state]} continue; set state }]
        }
        while {[llength $left]} {
            set best ""
            set most 0
            foreach prime $primes {
                set count [llength [lmap state $left { if {![covers $prime $state]} continue; set state }]]
                if {$count > $most} {
                    set best $prime
                    set most $count
                }
            }
            lappend chosen [list $best $output]
            set left [lmap state $left { if {[covers $best $state]} continue; set state }]
        }
    }

    # in state order, high impedance last
    set keyed {}
    foreach row $chosen {
        set first 0
        foreach entry $table {
            if {[covers [lindex $row 0] [lindex $entry 0]]} break
            incr first
        }
        lappend keyed [list [expr {[lindex $row 1] eq "Z"}] $first $row]
    }
    return [lmap entry [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] { lindex $entry 2 }]
}

# SUPPLY FIGURES

# Edges of a cell at the supply corner and load, in bench order: a list of
# description and a dict who (ours, kit) -> quantity -> value
proc datasheet::supply_edges {cell kit_cell run} {
    variable supply_corner
    variable supply_load
    set reference [supply::get $cell kit]
    set parallel [supply::get $cell parallel]
    if {$parallel != 1} { set reference "$parallel $reference in parallel" }
    if {$reference ne $kit_cell} { error "$cell: the supply bench's reference is $reference, not $kit_cell" }
    set bench supply_[supply::short $cell]
    set log [supply::run_log $run $bench $supply_corner]
    if {[catch {supply::bench_figures $run $bench $supply_corner} figures]} {
        error [expr {[string first $log $figures] < 0 ? "$log: $figures" : $figures}]
    }
    set table [supply::edge_figures $figures $cell "$log: "]
    if {![dict exists $table $supply_load]} { error "$log: no figures at $supply_load fF per unit of drive" }
    set result {}
    foreach {edge description} [supply::edges $cell] {
        lappend result $description \
            [dict create ours [dict get $table $supply_load ours $edge] kit [dict get $table $supply_load kit $edge]]
    }
    return $result
}

# PAGE
# sources: corners (name -> Liberty), lef, sites (LEF files), kit_lef,
# report, and run (the tree whose build/signoff holds the bench logs)

proc datasheet::page {cell sources} {
    variable supply_corner
    variable supply_load
    set corners [dict keys [dict get $sources corners]]
    set short [dict create]
    foreach corner $corners {
        dict set short $corner [lindex [split $corner _] 0]
    }
    if {$supply_corner ni $corners} { error "$cell: no Liberty of $supply_corner, the corner of the supply figures" }

    # views
    set views [dict create]
    set libraries [dict create]
    foreach corner $corners {
        set library [library [dict get $sources corners $corner]]
        dict set libraries $corner $library
        dict set views $corner [cell_view $library $cell]
    }
    set first [dict get $views [lindex $corners 0]]
    foreach corner [lrange $corners 1 end] {
        set view [dict get $views $corner]
        foreach key {pins arcs power leakage} {
            if {[dict keys [dict get $view $key]] ne [dict keys [dict get $first $key]]} {
                error "$cell: the $key of $corner differ from those of [lindex $corners 0]"
            }
        }
    }
    set outputs {}
    set inputs {}
    dict for {pin entry} [dict get $first pins] {
        if {[dict get $entry direction] eq "output"} { lappend outputs $pin } else { lappend inputs $pin }
    }
    if {[llength $outputs] != 1} { error "$cell: [llength $outputs] outputs, the datasheet takes one" }
    set output [lindex $outputs 0]
    set out [dict get $first pins $output]
    set function [dict get $out function]
    set three_state [dict get $out three_state]
    foreach corner $corners {
        foreach key {function three_state} {
            if {[dict get $views $corner pins $output $key] ne [dict get $out $key]} {
                error "$cell: the $key of $output differs between corners"
            }
        }
    }

    # one index for every table, read at its middle
    set index ""
    foreach corner $corners {
        set view [dict get $views $corner]
        set tables {}
        dict for {arc entry} [dict get $view arcs] { lappend tables {*}[dict values [dict get $entry tables]] }
        dict for {key entry} [dict get $view power] { lappend tables {*}[dict values $entry] }
        foreach table $tables {
            set axes [list [dict get $table slews] [dict get $table loads]]
            if {$index eq ""} { set index $axes }
            if {$axes ne $index} { error "$cell: the tables of $corner do not share one index" }
        }
    }
    lassign $index slews loads
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set first_library [dict get $libraries [lindex $corners 0]]

    # layout
    set lef [macro [dict get $sources lef] $cell]
    set sites [sites [dict get $sources sites]]
    lassign [otrchar::get $cell kit] kit_cell
    set kit [macro [dict get $sources kit_lef] $kit_cell]
    foreach entry [list $lef $kit] name [list $cell $kit_cell] {
        if {![dict exists $sites [dict get $entry site]]} { error "$name: no LEF declares site [dict get $entry site]" }
    }
    lassign [dict get $lef size] width height
    set area [expr {$width * $height}]
    foreach corner $corners {
        set stated [dict get $views $corner area]
        if {![same_area $stated $area]} {
            error "$cell: Liberty area $stated at $corner differs from the LEF's [format %.4f $area] um2"
        }
    }
    dict for {pin entry} [dict get $first pins] {
        if {![dict exists $lef pins $pin]} { error "$cell: pin $pin is not in the LEF" }
        if {[dict get $lef pins $pin direction] ne [dict get $entry direction]} {
            error "$cell: pin $pin is [dict get $entry direction] in the Liberty and [dict get $lef pins $pin direction] in the LEF"
        }
    }

    # spec rows and supply figures
    set report [read_figures [dict get $sources report]]
    set name [string range $cell [string length otr_] end]
    set spec {}
    set rows [list slew_${name}_rise slew_${name}_fall supply_${name}_vdd supply_${name}_vss]
    if {$three_state ne ""} { lappend rows zcap_$name }
    foreach row $rows {
        lappend spec $row [figure_of $report spec.$row]
    }
    set edges [supply_edges $cell $kit_cell [dict get $sources run]]

    # title
    set lines [list ".. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's run; do not edit." ""]
    lappend lines {*}[heading $cell =]
    lappend lines [otrchar::get $cell title] ""

    # function
    lappend lines {*}[heading Function -]
    set table {}
    foreach state [otrchar::states $inputs] {
        if {$three_state ne "" && [otrchar::evaluate $three_state $state]} {
            lappend table [list [dict values $state] Z]
        } else {
            lappend table [list [dict values $state] [otrchar::evaluate $function $state]]
        }
    }
    set rows [lmap row [truth_rows $table] { concat {*}$row }]
    lappend lines {*}[rst_table [concat $inputs $output] $rows]

    # pins
    lappend lines {*}[heading Pins -]
    set header [list Pin Direction "LEF layer"]
    foreach corner $corners { lappend header "[dict get $short $corner] C (fF)" }
    set rows {}
    dict for {pin entry} [dict get $first pins] {
        set row [list $pin [dict get $entry direction] [dict get $lef pins $pin layer]]
        foreach corner $corners {
            set capacitance [dict get $views $corner pins $pin capacitance]
            if {$capacitance eq ""} {
                lappend row "none stated"
            } else {
                lappend row [digits [expr {$capacitance * [dict get $libraries $corner units ff]}]]
            }
        }
        lappend rows $row
    }
    lappend lines {*}[rst_table $header $rows]
    set notes [lmap corner $corners { string cat [dict get $short $corner] " is " $corner }]
    set text "[join $notes { and }]."
    if {$three_state ne ""} { append text " $output's capacitance is that with the driver off." }
    set ranges [dict create]
    foreach corner $corners {
        set library [dict get $libraries $corner]
        set pin [dict get $views $corner pins $output]
        dict lappend ranges "[digits [expr {[dict get $pin min_capacitance] * [dict get $library units ff]}]] to\
            [digits [expr {[dict get $pin max_capacitance] * [dict get $library units ff]}]] fF" [dict get $short $corner]
    }
    if {[dict size $ranges] == 1} {
        set range "[lindex [dict keys $ranges] 0] at both corners"
    } else {
        set range [join [lmap {range names} $ranges { string cat $range " at " [join $names { and }] }] { and }]
    }
    append text " $output drives $range (min_capacitance to max_capacitance). The tables index the external load"
    if {$three_state ne ""} {
        append text ", and a timing tool adds $output's own capacitance to it, so it is pessimistic by that much."
    } else {
        append text ", and $output states no capacitance."
    }
    lappend lines $text ""

    # size
    lappend lines {*}[heading Size -]
    set rows {}
    foreach entry [list $lef $kit] label [list $cell "$kit_cell (kit)"] {
        lassign [dict get $entry size] macro_width macro_height
        set site [dict get $entry site]
        set count [expr {$macro_width / [lindex [dict get $sites $site] 0]}]
        if {abs($count - round($count)) > 1e-6} { error "$label: a width of $macro_width um is no whole number of $site" }
        lappend rows [list $label [format %.2f $macro_width] [format %.2f $macro_height] $site [expr {round($count)}] \
            [format %.2f [expr {$macro_width * $macro_height}]]]
    }
    lappend lines {*}[rst_table {Cell "Width (um)" "Height (um)" Site Sites "Area (um2)"} $rows]
    lassign [dict get $kit size] kit_width kit_height
    set text "$cell takes [format %.2f [expr {$area / ($kit_width * $kit_height)}]] times the area of $kit_cell."
    set site [dict get $lef site]
    if {$site ne "CoreSite"} {
        if {$site ne "otr_DoubleSite"} { error "$cell: no text for site $site" }
        append text " Its $site rows are declared in lef/otr_sites.lef, which must be read before the cell LEFs,\
            and added by ADDITIONAL_SITES. VSS is on both outer rails and VDD on the middle one, so flipped double\
            rows are legal. The cell may sit under a TopMetal1 VDD strap with no placement rule."
    }
    lappend lines $text ""

    # timing
    lappend lines {*}[heading Timing -]
    set text "Figures are at an input slew of [digits [expr {$slew * [dict get $first_library units ps]}]] ps\
        and an external load of [digits [expr {$load * [dict get $first_library units ff]}]] fF, the middle of\
        the tables. Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply."
    if {$three_state ne ""} {
        append text " A disable arc gives the time at which the driver has turned off as both delay and slew."
    }
    lappend lines $text ""
    set header {Arc Edge}
    foreach corner $corners {
        lappend header "[dict get $short $corner] delay (ps)" "[dict get $short $corner] slew (ps)"
    }
    set rows {}
    dict for {arc entry} [dict get $first arcs] {
        lassign $arc related type
        foreach edge {rise fall} {
            if {![dict exists $entry tables cell_$edge]} continue
            set row [list [arc_text $related $output $type] [edge_text $type $edge]]
            foreach corner $corners {
                set library [dict get $libraries $corner]
                set tables [dict get $views $corner arcs $arc tables]
                foreach kind [list cell_$edge ${edge}_transition] {
                    if {![dict exists $tables $kind]} { error "$cell: arc $related ($type) at $corner has no $kind" }
                    set value [lookup [dict get $tables $kind] $slew $load]
                    lappend row [digits [expr {$value * [dict get $library units ps]}]]
                }
            }
            lappend rows $row
        }
    }
    lappend lines {*}[rst_table $header $rows]

    # energy and leakage
    lappend lines {*}[heading "Energy and leakage" -]
    set averages [lmap corner $corners {
        set value [expr {[dict get $views $corner average] * [dict get $libraries $corner units nw]}]
        string cat [digits $value] " nW at " [dict get $short $corner]
    }]
    lappend lines "Internal energy per output edge at the same point. Leakage over the input states averages\
        [join $averages { and }]. The Liberty holds the full tables, and Comparison with the kit, section $cell\
        against $kit_cell, sets each figure beside the kit's." ""
    set header {Pin State}
    foreach corner $corners {
        foreach edge {rise fall} { lappend header "[dict get $short $corner] $edge (fJ)" }
    }
    set rows {}
    dict for {key entry} [dict get $first power] {
        lassign $key related when
        set row [list $related [expr {$when eq "" ? "default" : [state_text $when]}]]
        foreach corner $corners {
            foreach edge {rise fall} {
                if {![dict exists $views $corner power $key ${edge}_power]} {
                    lappend row "none stated"
                    continue
                }
                set value [lookup [dict get $views $corner power $key ${edge}_power] $slew $load]
                lappend row [digits [expr {$value * [dict get $libraries $corner units fj]}]]
            }
        }
        lappend rows $row
    }
    lappend lines {*}[rst_table $header $rows]

    # supply current
    lappend lines {*}[heading "Supply current" -]
    lappend lines "Peak current (uA) and charge (fC) per edge at $supply_corner and\
        [format %g [expr {$supply_load * [otrchar::get $cell drive]}]] fF ($supply_load fF per unit of drive)." ""
    set rows {}
    foreach {description figures} $edges {
        set row [list $description]
        foreach quantity {vdd_pk vss_pk vdd_q vss_q} {
            foreach who {ours kit} { lappend row [digits [dict get $figures $who $quantity]] }
        }
        lappend rows $row
    }
    lappend lines {*}[rst_table {Edge "VDD uA" kit "VSS uA" kit "VDD fC" kit "VSS fC" kit} $rows]
    set text "Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads."
    if {$three_state ne ""} { append text " zcap_$name compares $output's capacitance with the driver off." }
    lappend lines $text ""
    set rows {}
    foreach {row ratio} $spec {
        lappend rows [list $row [digits $ratio] 1.0 [ratio_text $ratio]]
    }
    lappend lines {*}[rst_table {"Spec row" Figure Limit Against} $rows]
    return [join [lrange $lines 0 end-1] \n]
}

# WRITING

proc datasheet::sources {root} {
    set corners [dict create]
    foreach corner [dict keys [otrchar::read_corners [file join $root signoff otr.limits.toml]]] {
        dict set corners $corner [file join $root lib otr_$corner.lib]
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    return [dict create corners $corners \
        sites [list [file join $root lef otr_sites.lef] [file join $kit sg13g2_stdcell.lef]] \
        kit_lef [file join $kit sg13g2_stdcell.lef] \
        report [file join $root build signoff otr report.json] run $root]
}

proc datasheet::main {root folder} {
    set sources [sources $root]
    set report [dict get $sources report]
    if {![file readable $report]} { error "$report: cannot read; make signoff writes it" }
    set pages [dict create]
    foreach cell $otrchar::cells {
        dict set sources lef [file join $root lef $cell.lef]
        dict set pages $cell [page $cell $sources]
    }

    # Stale pages go first, so a removed cell leaves no datasheet behind.
    file mkdir $folder
    file delete {*}[glob -nocomplain -directory $folder *.rst]
    dict for {cell text} $pages {
        set f [open [file join $folder $cell.rst] w]
        puts $f $text
        close $f
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/datasheet.tcl FOLDER"
        exit 2
    }
    if {[catch {datasheet::main $root [lindex $argv 0]} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
