namespace eval otrchar {}

proc otrchar::lib_numbers {values} {
    return [join [lmap v $values { format %.6g $v }] ", "]
}

proc otrchar::lib_table {out indent kind template table} {
    set pad [string repeat " " $indent]
    puts $out "$pad$kind ($template) \{"
    set rows [lmap row $table { format {"%s"} [otrchar::lib_numbers $row] }]
    puts $out "$pad  values ( \\"
    puts $out "$pad    [join $rows ", \\\n$pad    "] \\"
    puts $out "$pad  );"
    puts $out "$pad\}"
}

proc otrchar::power_group {out related when edges template} {
    puts $out "      internal_power () \{"
    puts $out "        related_pin : \"$related\";"
    if {$when ne ""} { puts $out "        when : \"$when\";" }
    foreach edge {rise fall} {
        if {![dict exists $edges $edge]} continue
        otrchar::lib_table $out 8 ${edge}_power $template [dict get $edges $edge]
    }
    puts $out "      \}"
}

# Energy tables of an arc per state of the other inputs: state -> edge -> table.
proc otrchar::power_states {tables} {
    set groups [dict create]
    foreach edge {rise fall} {
        if {![dict exists $tables $edge]} continue
        foreach {state table} [dict get $tables $edge states] {
            dict set groups $state $edge $table
        }
    }
    return $groups
}

# The state whose rise and fall energy at the table's middle point is the
# greatest; a non-unate arc's unconditional power group is that state's.
proc otrchar::heaviest_state {groups} {
    set best ""
    set most ""
    dict for {state edges} $groups {
        set sum 0.0
        dict for {edge table} $edges {
            set sum [expr {$sum + [lindex $table 3 3]}]
        }
        if {$most eq "" || $sum > $most} {
            set most $sum
            set best $edges
        }
    }
    if {$best eq ""} { error "no energy table of any state" }
    return $best
}

proc otrchar::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# data: cell -> dict with area, leakage {state watts ...}, caps {pin {rise fall}},
# zcap, arcs {arc tables ...} where tables is edge -> {delay slew energy}.
proc otrchar::write_liberty {path corner data {prefix otr} {about "otter-fold cells"}} {
    variable slews
    set name ${prefix}_[dict get $corner name]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "library ($name) \{"
    puts $out "  comment : \"$about, written by char/char.tcl from ngspice runs on the netlists of signoff extract\";"
    foreach line {
        {delay_model : table_lookup;}
        {capacitive_load_unit (1, pf);}
        {current_unit : "1uA";}
        {leakage_power_unit : "1pW";}
        {pulling_resistance_unit : "1kohm";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {input_threshold_pct_fall : 50;}
        {input_threshold_pct_rise : 50;}
        {output_threshold_pct_fall : 50;}
        {output_threshold_pct_rise : 50;}
        {slew_lower_threshold_pct_fall : 20;}
        {slew_lower_threshold_pct_rise : 20;}
        {slew_upper_threshold_pct_fall : 80;}
        {slew_upper_threshold_pct_rise : 80;}
        {slew_derate_from_library : 1;}
        {default_max_transition : 2.5074;}
        {default_input_pin_cap : 0;}
        {default_output_pin_cap : 0;}
        {default_inout_pin_cap : 0;}
        {default_fanout_load : 1;}
        {default_leakage_power_density : 0;}
        {default_cell_leakage_power : 0;}
    } {
        puts $out "  $line"
    }
    puts $out "  nom_process : 1;"
    puts $out "  nom_temperature : [dict get $corner temp];"
    puts $out "  nom_voltage : [dict get $corner vdd];"
    puts $out "  operating_conditions ([dict get $corner name]) \{"
    puts $out "    process : 1;"
    puts $out "    temperature : [dict get $corner temp];"
    puts $out "    voltage : [dict get $corner vdd];"
    puts $out "  \}"
    puts $out "  default_operating_conditions : [dict get $corner name];"

    set templates [dict create]
    dict for {cell entry} $data {
        set loads [otrchar::cell_loads $cell]
        set key [join $loads ,]
        if {![dict exists $templates $key]} {
            dict set templates $key [dict size $templates]
        }
    }
    dict for {key number} $templates {
        set size [llength $slews]x[llength [split $key ,]]
        puts $out "  lu_table_template (delay_${size}_$number) \{"
        puts $out "    variable_1 : input_net_transition;"
        puts $out "    variable_2 : total_output_net_capacitance;"
        puts $out "    index_1 (\"[otrchar::lib_numbers $slews]\");"
        puts $out "    index_2 (\"[otrchar::lib_numbers [split $key ,]]\");"
        puts $out "  \}"
        puts $out "  power_lut_template (energy_${size}_$number) \{"
        puts $out "    variable_1 : input_transition_time;"
        puts $out "    variable_2 : total_output_net_capacitance;"
        puts $out "    index_1 (\"[otrchar::lib_numbers $slews]\");"
        puts $out "    index_2 (\"[otrchar::lib_numbers [split $key ,]]\");"
        puts $out "  \}"
    }

    dict for {cell entry} $data {
        set loads [otrchar::cell_loads $cell]
        set number [dict get $templates [join $loads ,]]
        set size [llength $slews]x[llength $loads]
        set delay_t delay_${size}_$number
        set energy_t energy_${size}_$number
        puts $out "  cell ($cell) \{"
        puts $out "    area : [format %.4f [dict get $entry area]];"
        set watts [lmap {state p} [dict get $entry leakage] { set p }]
        set mean [expr {[tcl::mathop::+ {*}$watts] / [llength $watts]}]
        puts $out "    cell_leakage_power : [format %.6g [expr {$mean * 1e12}]];"
        foreach {state p} [dict get $entry leakage] {
            puts $out "    leakage_power () \{"
            puts $out "      when : \"[otrchar::when $state]\";"
            puts $out "      value : [format %.6g [expr {$p * 1e12}]];"
            puts $out "    \}"
        }
        foreach pin [otrchar::get $cell inputs] {
            lassign [dict get $entry caps $pin] rise fall
            puts $out "    pin ($pin) \{"
            puts $out "      direction : input;"
            puts $out "      capacitance : [format %.6g [expr {max($rise, $fall)}]];"
            puts $out "      rise_capacitance : [format %.6g $rise];"
            puts $out "      fall_capacitance : [format %.6g $fall];"
            puts $out "      max_transition : [lindex $slews end];"
            puts $out "    \}"
        }
        set pin [otrchar::get $cell output]
        puts $out "    pin ($pin) \{"
        puts $out "      direction : output;"
        puts $out "      function : \"[otrchar::get $cell function]\";"
        if {[otrchar::get $cell three_state] ne ""} {
            puts $out "      three_state : \"[otrchar::get $cell three_state]\";"
            puts $out "      capacitance : [format %.6g [dict get $entry zcap]];"
        }
        puts $out "      max_capacitance : [lindex $loads end];"
        puts $out "      min_capacitance : [lindex $loads 0];"
        foreach {arc tables} [dict get $entry arcs] {
            set kind [dict get $arc kind]
            puts $out "      timing () \{"
            puts $out "        related_pin : \"[dict get $arc pin]\";"
            puts $out "        timing_sense : [dict get $arc sense];"
            puts $out "        timing_type : [dict get {combinational combinational enable three_state_enable disable three_state_disable} $kind];"
            foreach edge {rise fall} {
                if {![dict exists $tables $edge]} continue
                if {[otrchar::omitted $cell [dict get $corner name] $kind $edge]} continue
                otrchar::lib_table $out 8 cell_$edge $delay_t [dict get $tables $edge delay]
                otrchar::lib_table $out 8 ${edge}_transition $delay_t [dict get $tables $edge slew]
            }
            puts $out "      \}"
        }
        foreach {arc tables} [dict get $entry arcs] {
            if {[dict get $arc kind] eq "disable"} continue
            set related [dict get $arc pin]
            if {[dict get $arc sense] eq "non_unate"} {
                set groups [otrchar::power_states $tables]
                foreach {state edges} $groups {
                    otrchar::power_group $out $related [otrchar::when $state] $edges $energy_t
                }
                otrchar::power_group $out $related "" [otrchar::heaviest_state $groups] $energy_t
            } else {
                set edges [dict create]
                foreach edge {rise fall} {
                    if {[dict exists $tables $edge]} { dict set edges $edge [dict get $tables $edge energy] }
                }
                otrchar::power_group $out $related "" $edges $energy_t
            }
        }
        puts $out "    \}"
        puts $out "  \}"
    }
    puts $out "\}"
    close $out
}
