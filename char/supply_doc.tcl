# Writes doc/supply.rst from signoff's run and the split of make supply-split:
#   tclsh char/supply_doc.tcl OUT
set here [file dirname [file normalize [info script]]]
source [file join $here supply.tcl]
source [file join $here supply_cells.tcl]
source [file join $here rst.tcl]

namespace eval supply_doc {
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable agree 0.005           ;# split totals against the bench's peaks
}

# NUMBERS

proc supply_doc::number {value} {
    set size [expr {abs($value)}]
    if {$size >= 100} { return [format %.0f $value] }
    if {$size >= 10} { return [format %.1f $value] }
    if {$size >= 1} { return [format %.2f $value] }
    return [format %.3f $value]
}

proc supply_doc::pair {ours kit} {
    return "[supply_doc::number $ours] / [supply_doc::number $kit]"
}

# SOURCES
# The rows of values.csv for one spec row, by corner, in the order printed

proc supply_doc::row_values {values row} {
    set found [dict create]
    foreach entry $values {
        lassign $entry name corner value
        if {$name eq $row} { dict lappend found $corner $value }
    }
    return $found
}

proc supply_doc::expect {found corner count what} {
    if {![dict exists $found $corner]} { error "values.csv: no $what at $corner" }
    set values [dict get $found $corner]
    if {[llength $values] != $count} {
        error "values.csv: $what at $corner has [llength $values] values, not $count"
    }
    return $values
}

proc supply_doc::close_to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

# Reads split files: dict corner -> list of peaks
proc supply_doc::read_split {path name} {
    if {![file readable $path]} { error "$path: cannot read; make supply-split writes it" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set head [lindex $lines 0]
    if {[catch {dict get $head cell} cell] || $cell ne $name} { error "$path: not a split of $name" }
    set peaks {}
    foreach line [lrange $lines 1 end] {
        foreach key {who load rail edge time total groups wiring} {
            if {[catch {dict get $line $key}]} { error "$path: a peak line has no $key" }
        }
        lappend peaks $line
    }
    if {[llength $peaks] != 8} { error "$path: [llength $peaks] peaks, not 8" }
    return $peaks
}

proc supply_doc::peak_of {peaks who load rail} {
    foreach peak $peaks {
        if {[dict get $peak who] eq $who && [dict get $peak load] == $load && [dict get $peak rail] eq $rail} {
            return $peak
        }
    }
    error "split: no peak of $who at $load fF per unit of drive on $rail"
}

# Gathers every figure of one cell; fails on anything missing or out of step
proc supply_doc::gather {root values name splits} {
    variable corners
    variable agree
    set short [supply::short $name]
    set data [dict create]
    foreach corner $corners {
        set context "supply_$short at $corner: "
        set figures [supply::bench_figures $root supply_$short $corner]
        set table [supply::edge_figures $figures $name $context]
        dict set data $corner edges $table
        set split [dict get $splits $corner]
        foreach rail {vdd vss} {
            set printed [supply_doc::expect [supply_doc::row_values $values supply_${short}_$rail] $corner 2 supply_${short}_$rail]
            foreach load $supply::loads ratio $printed {
                set ours [supply::largest $table $load ours ${rail}_pk]
                set kit [supply::largest $table $load kit ${rail}_pk]
                set computed [expr {[lindex $ours 1] / [lindex $kit 1]}]
                if {![supply_doc::close_to $computed $ratio 0.001]} {
                    error "${context}$rail ratio $ratio in values.csv, but the edges give [format %.5f $computed]"
                }
                foreach who {ours kit} largest [list $ours $kit] {
                    set peak [supply_doc::peak_of $split $who $load $rail]
                    if {![supply_doc::close_to [dict get $peak total] [lindex $largest 1] $agree]} {
                        error "${context}the split's $who peak on $rail at $load fF per unit of drive is\
                            [dict get $peak total] uA, the bench's [lindex $largest 1] uA"
                    }
                }
                dict set data $corner peaks $load $rail [list [lindex $ours 0] [lindex $ours 1] [lindex $kit 0] [lindex $kit 1] $ratio]
            }
        }
        if {[supply::get $name enable] ne ""} {
            set ratio [supply_doc::expect [supply_doc::row_values $values zcap_$short] $corner 1 zcap_$short]
            set figures [supply::bench_figures $root zcap_$short $corner]
            set ours [supply::one $figures ours_ff "zcap_$short at $corner: "]
            set kit [supply::one $figures kit_ff "zcap_$short at $corner: "]
            if {![supply_doc::close_to [expr {$ours / $kit}] $ratio 0.001]} {
                error "zcap_$short at $corner: ratio $ratio in values.csv, but the bench gives $ours / $kit fF"
            }
            dict set data $corner zcap [list $ours $kit $ratio]
        }
    }
    return $data
}

# The group whose current at the peak exceeds the kit's by the most:
# {group excess}
proc supply_doc::cause {ours kit} {
    set best {}
    set kits [dict get $kit groups]
    dict set kits "wiring capacitance" [dict get $kit wiring]
    set mine [dict get $ours groups]
    dict set mine "wiring capacitance" [dict get $ours wiring]
    dict for {group current} $mine {
        set other [expr {[dict exists $kits $group] ? [dict get $kits $group] : 0.0}]
        set excess [expr {$current - $other}]
        if {$best eq "" || $excess > [lindex $best 1]} { set best [list $group $excess] }
    }
    return $best
}

# WRITER

proc supply_doc::write {root out} {
    variable corners
    set values [supply::read_values [file join $root build signoff otr spec values.csv]]
    set cells [dict keys $supply::cells]
    set all [dict create]
    set splits [dict create]
    foreach name $cells {
        foreach corner $corners {
            dict set splits $name $corner [supply_doc::read_split \
                [file join $root build supply $name.$corner.split] $name]
        }
        dict set all $name [supply_doc::gather $root $values $name [dict get $splits $name]]
    }

    set lines [list \
        ".. Written by char/supply_doc.tcl from the benches of signoff's run and make supply-split; do not edit." \
        "" "Supply current" "==============" "" \
        "Each cell is simulated beside its kit reference, both as signoff extract writes them,\
        each on its own VDD and VSS sources, with the same input ramps (0.161 ns from 0 to 100 %)\
        and the same load: 10 and 39 fF per unit of drive, both in one ngspice run per corner.\
        Every output edge runs in its own 3 ns window (benches/supply_NAME.sp, written by char/supply.tcl)." \
        "" \
        "A peak is the largest current out of VDD into the cell, or out of the cell into VSS.\
        A reverse figure is the largest current against that sense, and is negative where none flows.\
        A charge is the integral over the window. The spec rows supply_NAME_vdd and supply_NAME_vss hold\
        the cell's largest peak over all its edges, over the kit reference's, to at most 1.0 at both\
        corners and both loads." \
        "" "Cell peaks" "----------" ""]
    set rows {}
    foreach name $cells {
        set kit [supply::get $name kit]
        foreach corner $corners {
            foreach load $supply::loads {
                foreach rail {vdd vss} {
                    lassign [dict get $all $name $corner peaks $load $rail] edge ours kit_edge kit_value ratio
                    lappend rows [list $name $corner [expr {$load * [supply::get $name drive]}] [string toupper $rail] \
                        [supply_doc::number $ours] [supply_doc::number $kit_value] [format %.3f $ratio] $edge $kit_edge]
                }
            }
        }
    }
    lappend lines {*}[rst::table {Cell Corner "Load (fF)" Rail "Ours (uA)" "Kit (uA)" Ratio "Our edge" "Kit edge"} $rows]
    lappend lines "" "Loads are the external load on the output. The edges are named in the tables of each cell below."

    # MISSES
    lappend lines "" "Misses" "------" ""
    set misses 0
    foreach name $cells {
        foreach rail {vdd vss} {
            set worst {}
            foreach corner $corners {
                foreach load $supply::loads {
                    set ratio [lindex [dict get $all $name $corner peaks $load $rail] 4]
                    if {$worst eq "" || $ratio > [lindex $worst 0]} { set worst [list $ratio $corner $load] }
                }
            }
            lassign $worst ratio corner load
            if {$ratio <= 1.0} continue
            incr misses
            set split [dict get $splits $name $corner]
            set ours [supply_doc::peak_of $split ours $load $rail]
            set kit [supply_doc::peak_of $split kit $load $rail]
            lassign [supply_doc::cause $ours $kit] group excess
            lappend lines [format "- %s, %s: %.3f at %s and %g fF per unit of drive (%s against %s uA).\
                The %s draws %s uA more than the kit's at the instant of each cell's peak." \
                $name [string toupper $rail] $ratio $corner $load \
                [supply_doc::number [dict get $ours total]] [supply_doc::number [dict get $kit total]] \
                $group [supply_doc::number $excess]]
        }
    }
    if {$misses == 0} { lappend lines "Every supply row holds." }

    # Z CAPACITANCE
    lappend lines "" "Z capacitance" "-------------" "" \
        "Z is driven across the supply with TE_B high, once up and once down in each state of A,\
        and the charge over the swing less the standing current gives the capacitance. The larger\
        of the four is kept, as the characteriser does (benches/zcap_NAME.sp). The spec row\
        zcap_NAME holds the ratio to at most 1.0." ""
    set rows {}
    foreach name $cells {
        if {[supply::get $name enable] eq ""} continue
        foreach corner $corners {
            lassign [dict get $all $name $corner zcap] ours kit ratio
            lappend rows [list $name $corner [supply_doc::number $ours] [supply_doc::number $kit] [format %.3f $ratio]]
        }
    }
    lappend lines {*}[rst::table {Cell Corner "Ours (fF)" "Kit (fF)" Ratio} $rows]

    # SPLIT
    lappend lines "" "Split at the peak" "-----------------" "" \
        "At the sample of each cell's largest peak, the current of each device group is read from\
        zero-volt sources between the rail and the group's sources, drains and bulks in the extracted\
        netlist (char/split.tcl). A group is a set of devices joined by their channels: the output\
        stack or stage drives the output, the predriver and the first stage drive its gates, and the\
        enable and select inverters drive TE and Sb. Wiring capacitance is the rest of the rail's\
        current. Each cell is read at its own peak, so our edge and the kit's can differ.\
        Figures are ours / the kit's, in uA."
    foreach name $cells {
        set groups {}
        foreach corner $corners {
            foreach peak [dict get $splits $name $corner] {
                foreach {group current} [dict get $peak groups] {
                    if {$group ni $groups} { lappend groups $group }
                }
            }
        }
        set groups [lsort $groups]
        set header [list Corner "Load (fF)" Rail Edges Time "Total"]
        foreach group $groups { lappend header [string totitle $group 0 0] }
        lappend header "Wiring"
        set rows {}
        foreach corner $corners {
            foreach load $supply::loads {
                foreach rail {vdd vss} {
                    set ours [supply_doc::peak_of [dict get $splits $name $corner] ours $load $rail]
                    set kit [supply_doc::peak_of [dict get $splits $name $corner] kit $load $rail]
                    set row [list $corner [expr {$load * [supply::get $name drive]}] [string toupper $rail] \
                        "[dict get $ours edge] / [dict get $kit edge]" \
                        [format "%.3f / %.3f ns" [dict get $ours time] [dict get $kit time]] \
                        [supply_doc::pair [dict get $ours total] [dict get $kit total]]]
                    foreach group $groups {
                        set a [expr {[dict exists $ours groups $group] ? [dict get $ours groups $group] : 0.0}]
                        set b [expr {[dict exists $kit groups $group] ? [dict get $kit groups $group] : 0.0}]
                        lappend row [supply_doc::pair $a $b]
                    }
                    lappend row [supply_doc::pair [dict get $ours wiring] [dict get $kit wiring]]
                    lappend rows $row
                }
            }
        }
        lappend lines "" "$name against [supply::get $name kit]:" ""
        lappend lines {*}[rst::table $header $rows]
    }

    # EDGES
    lappend lines "" "Edges" "-----" "" \
        "Every edge of every cell, ours / the kit's. Peaks and reverse peaks are in uA and charges in fC.\
        A peak below about 50 uA can move by 3 % with the simulator's time step, the cell peaks by 0.1 %."
    foreach name $cells {
        lappend lines "" "$name against [supply::get $name kit]" [string repeat ~ [string length "$name against [supply::get $name kit]"]] ""
        set descriptions [supply::edges $name]
        set rows {}
        foreach {edge description} $descriptions {
            lappend rows [list $edge $description]
        }
        lappend lines {*}[rst::table {Edge Description} $rows]
        foreach corner $corners {
            set table [dict get $all $name $corner edges]
            set rows {}
            foreach {edge description} $descriptions {
                foreach load $supply::loads {
                    set row [list $edge [expr {$load * [supply::get $name drive]}]]
                    foreach quantity {vdd_pk vss_pk vdd_rev vss_rev vdd_q vss_q} {
                        lappend row [supply_doc::pair [dict get $table $load ours $edge $quantity] \
                            [dict get $table $load kit $edge $quantity]]
                    }
                    lappend rows $row
                }
            }
            lappend lines "" "At $corner:" ""
            lappend lines {*}[rst::table {Edge "Load (fF)" "VDD peak" "VSS peak" "VDD reverse" "VSS reverse" "VDD charge" "VSS charge"} $rows]
        }
    }
    lappend lines "" ".. The sweep's tables are written by make supply-sweep, a study that CI does not run." \
        "" ".. include:: supply_sweep.rst"

    set text {}
    foreach line $lines {
        if {[string length $line] > 78 && ![regexp {^[= ]+$|^\S+  |^\.\.} $line]} {
            set indent [expr {[string match "- *" $line] ? "  " : ""}]
            set line [string map [list \n "\n$indent"] [rst::wrap $line [expr {78 - [string length $indent]}]]]
        }
        lappend text $line
    }
    file mkdir [file dirname $out]
    set f [open $out w]
    puts $f [join $text \n]
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh char/supply_doc.tcl OUT"
        exit 2
    }
    supply_doc::write [file dirname $here] [lindex $argv 0]
}
