set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char otrchar.tcl]
source [file join $root char views.tcl]
source [file join $root char supply.tcl]
source [file join $root char rst.tcl]
source [file join $root char cells.tcl]
source [file join $root char supply_cells.tcl]
package require json

namespace eval datasheet {
    variable area_tolerance 1e-4        ;# um2, the Liberty writes the LEF area to 4 decimals
    variable supply_corner typ_1p20V_25C
    variable supply_load 39             ;# fF per unit of drive
}

# LIBERTY

# One corner's view of a cell: area, leakage, pins, arcs and power groups.
proc datasheet::cell_view {library cell} {
    set group [views::cell $library $cell]
    set label "cell $cell"
    set where [views::where $library $group $label]
    set view [dict create area [views::number $group area $where] \
        average [views::number $group cell_leakage_power $where] leakage {} pins {} arcs {} power {}]

    foreach leakage [views::children $group leakage_power] {
        set at [views::where $library $leakage "$label leakage_power"]
        set when [views::attribute $leakage when $at]
        if {[dict exists $view leakage $when]} { error "$at: state '$when' twice" }
        dict set view leakage $when [views::number $leakage value $at]
    }
    if {![dict size [dict get $view leakage]]} { error "$where states no leakage_power per state" }

    foreach pin [views::children $group pin] {
        set name [lindex [dict get $pin names] 0]
        set at [views::where $library $pin "$label pin $name"]
        set direction [views::attribute $pin direction $at]
        set entry [dict create name $name direction $direction \
            function [views::optional $pin function] three_state [views::optional $pin three_state] capacitance ""]
        # A driven output may state no capacitance; an input or a tri-state output must.
        if {$direction eq "input" || [dict get $entry three_state] ne "" || [views::optional $pin capacitance] ne ""} {
            dict set entry capacitance [views::number $pin capacitance $at]
        }
        if {$direction eq "output"} {
            dict set entry min_capacitance [views::number $pin min_capacitance $at]
            dict set entry max_capacitance [views::number $pin max_capacitance $at]
            foreach timing [views::children $pin timing] {
                set related [views::attribute $timing related_pin [views::where $library $timing "$label pin $name timing"]]
                set type [views::attribute $timing timing_type [views::where $library $timing "$label pin $name timing from $related"]]
                set tables [dict create]
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    set found [views::children $timing $kind]
                    if {$found eq ""} continue
                    dict set tables $kind [views::table $library [lindex $found 0] "$label pin $name timing from $related ($type) $kind"]
                }
                set at [views::where $library $timing "$label pin $name timing from $related ($type)"]
                if {![dict size $tables]} { error "$at holds no table" }
                if {[dict exists $view arcs [list $related $type]]} { error "$at is the second such arc" }
                dict set view arcs [list $related $type] [dict create output $name tables $tables]
            }
            foreach power [views::children $pin internal_power] {
                set at [views::where $library $power "$label pin $name internal_power"]
                set related [views::attribute $power related_pin $at]
                set when [views::optional $power when]
                set tables [dict create]
                foreach kind {rise_power fall_power} {
                    set found [views::children $power $kind]
                    if {$found eq ""} continue
                    dict set tables $kind [views::table $library [lindex $found 0] "$label pin $name internal_power of $related $kind"]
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

# SIGNOFF FIGURES

proc datasheet::read_figures {file} {
    set content [views::read_text $file]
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
    return [list {*}[rst::table $header $rows] ""]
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
# report, and run (the tree whose build/signoff holds the bench logs).
# The facts procedures gather a sheet, a dict that each section reads.

proc datasheet::page {cell sources} {
    set sheet [liberty_facts $cell $sources]
    set sheet [dict merge $sheet [layout_facts $sources $sheet]]
    set sheet [dict merge $sheet [signoff_facts $sources $sheet]]
    set lines {}
    foreach section {title function pins size timing energy supply spec} {
        lappend lines {*}[${section}_section $sheet]
    }
    return [join [lrange $lines 0 end-1] \n]
}

# Every corner's view of the cell, which must agree on pins, arcs and power
# groups, and the middle point of their shared index. Keys of the sheet:
# cell corners short libraries views first inputs output function
# three_state slew load
proc datasheet::liberty_facts {cell sources} {
    variable supply_corner
    set corners [dict keys [dict get $sources corners]]
    set short [dict create]
    foreach corner $corners {
        dict set short $corner [lindex [split $corner _] 0]
    }
    if {$supply_corner ni $corners} { error "$cell: no Liberty of $supply_corner, the corner of the supply figures" }

    set views [dict create]
    set libraries [dict create]
    foreach corner $corners {
        set library [views::library [dict get $sources corners $corner]]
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

    # pins
    set outputs {}
    set inputs {}
    dict for {pin entry} [dict get $first pins] {
        if {[dict get $entry direction] eq "output"} { lappend outputs $pin } else { lappend inputs $pin }
    }
    if {[llength $outputs] != 1} { error "$cell: [llength $outputs] outputs, the datasheet takes one" }
    set output [lindex $outputs 0]
    set out [dict get $first pins $output]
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

    return [dict create cell $cell corners $corners short $short libraries $libraries views $views first $first \
        inputs $inputs output $output function [dict get $out function] three_state [dict get $out three_state] \
        slew [lindex $slews [expr {[llength $slews] / 2}]] load [lindex $loads [expr {[llength $loads] / 2}]]]
}

# The LEF macros of the cell and its kit cell, held to the Liberty. Keys of
# the sheet: lef sites kit_cell kit area
proc datasheet::layout_facts {sources sheet} {
    dict with sheet {}
    set lef [views::macro [dict get $sources lef] $cell]
    set sites [views::sites [dict get $sources sites]]
    lassign [otrchar::get $cell kit] kit_cell
    set kit [views::macro [dict get $sources kit_lef] $kit_cell]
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
    return [dict create lef $lef sites $sites kit_cell $kit_cell kit $kit area $area]
}

# Spec rows of the signoff report and the supply benches' edges. Keys of the
# sheet: name spec edges
proc datasheet::signoff_facts {sources sheet} {
    dict with sheet {}
    set report [read_figures [dict get $sources report]]
    set name [string range $cell [string length otr_] end]
    set spec {}
    set rows [list slew_${name}_rise slew_${name}_fall supply_${name}_vdd supply_${name}_vss]
    if {$three_state ne ""} { lappend rows zcap_$name }
    foreach row $rows {
        lappend spec $row [figure_of $report spec.$row]
    }
    set edges [supply_edges $cell $kit_cell [dict get $sources run]]
    return [dict create name $name spec $spec edges $edges]
}

# SECTIONS
# Each returns its lines, ending on a blank one.

proc datasheet::title_section {sheet} {
    set cell [dict get $sheet cell]
    set lines [list ".. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's run; do not edit." ""]
    lappend lines {*}[heading $cell =]
    lappend lines [otrchar::get $cell title] ""
    return $lines
}

proc datasheet::function_section {sheet} {
    dict with sheet {}
    set table {}
    foreach state [otrchar::states $inputs] {
        if {$three_state ne "" && [otrchar::evaluate $three_state $state]} {
            lappend table [list [dict values $state] Z]
        } else {
            lappend table [list [dict values $state] [otrchar::evaluate $function $state]]
        }
    }
    set rows [lmap row [truth_rows $table] { concat {*}$row }]
    return [list {*}[heading Function -] {*}[rst_table [concat $inputs $output] $rows]]
}

proc datasheet::pins_section {sheet} {
    dict with sheet {}
    set lines [heading Pins -]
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

    # corners and the output's load range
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
        append text ", and a timing tool adds $output's own capacitance to it, so it is pessimistic by that much in a setup check and optimistic in a hold check."
    } else {
        append text ", and $output states no capacitance."
    }
    lappend lines $text ""
    return $lines
}

proc datasheet::size_section {sheet} {
    dict with sheet {}
    set lines [heading Size -]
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
    return $lines
}

proc datasheet::timing_section {sheet} {
    dict with sheet {}
    set units [dict get $libraries [lindex $corners 0] units]
    set lines [heading Timing -]
    set text "Figures are at an input slew of [digits [expr {$slew * [dict get $units ps]}]] ps\
        and an external load of [digits [expr {$load * [dict get $units ff]}]] fF, the middle of\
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
                    set value [views::lookup [dict get $tables $kind] $slew $load]
                    lappend row [digits [expr {$value * [dict get $library units ps]}]]
                }
            }
            lappend rows $row
        }
    }
    lappend lines {*}[rst_table $header $rows]
    return $lines
}

proc datasheet::energy_section {sheet} {
    dict with sheet {}
    set lines [heading "Energy and leakage" -]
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
                set value [views::lookup [dict get $views $corner power $key ${edge}_power] $slew $load]
                lappend row [digits [expr {$value * [dict get $libraries $corner units fj]}]]
            }
        }
        lappend rows $row
    }
    lappend lines {*}[rst_table $header $rows]
    return $lines
}

proc datasheet::supply_section {sheet} {
    variable supply_corner
    variable supply_load
    dict with sheet {}
    set lines [heading "Supply current" -]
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
    return $lines
}

proc datasheet::spec_section {sheet} {
    dict with sheet {}
    set text "Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads."
    if {$three_state ne ""} { append text " zcap_$name compares $output's capacitance with the driver off." }
    set lines [list $text ""]
    set rows {}
    foreach {row ratio} $spec {
        lappend rows [list $row [digits $ratio] 1.0 [ratio_text $ratio]]
    }
    lappend lines {*}[rst_table {"Spec row" Figure Limit Against} $rows]
    return $lines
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
