# After "Area-Optimal Transistor Folding for 1-D Gridded Cell Design".

package provide otrfold 1.0

namespace eval otrfold {
    variable iterations 20
    variable alpha 1.5
    variable beta 1.0
    variable nodes 100000
    variable seed 1
    variable widest 2000 ;# tracks, 360 um
}

# PROBLEMS
# A problem is a dict with the keys rows, sizes (row -> {least greatest}),
# same, diff, budget, wire (0 or 1), merges and transistors. budget is "" for
# none, a number for all rows, or a list of {N ROWS} pairs. merges is a list of
# {M A B ZONE}, a row M whose legs span rows A and B and the zone between
# them. Each transistor is a dict of name, row, source, gate, drain, min and
# max; one that may take several rows is split into one such dict per row,
# all of the same name, and its width sums over them.

proc otrfold::fail {where message} {
    error "$where: $message" {} OTRFOLD
}

proc otrfold::read_text {path} {
    if {![file readable $path]} { otrfold::fail $path "cannot read the file" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Tcl reads 010 as octal and 0x8 as hex, so only plain decimal passes.
proc otrfold::whole {where value what} {
    if {[regexp {^(0|[1-9][0-9]*)$} $value]} { return $value }
    if {[regexp {^[0-9]+$} $value]} { otrfold::fail $where "$what '$value' has a leading zero" }
    otrfold::fail $where "$what '$value' is no whole number of tracks"
}

# A braced name such as {Z A} would pass as one net and come out as two
# words in the fold file. The rule is that of the reference reader.
proc otrfold::word {where value what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        otrfold::fail $where "$what '$value' is not a plain name (a letter or underscore, then letters, digits and underscores)"
    }
    return $value
}

proc otrfold::read_case {path} {
    set text [otrfold::read_text $path]
    set problem [dict create rows {} sizes {} same "" diff "" budget {} wire "" merges {} transistors {}]
    set names [dict create]
    set given [dict create]
    set number 0
    set lines 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set body [string trim [lindex [split $line #] 0]]
        if {$body eq ""} continue
        incr lines
        if {[catch {llength $body}]} { otrfold::fail $where "cannot parse '$body'" }
        set words $body
        set key [lindex $words 0]
        set fields {rows -1 size 4 gap 3 budget -1 wire 2 merge 5 t 8}
        if {![dict exists $fields $key]} { otrfold::fail $where "unknown line '$key'" }
        set count [dict get $fields $key]
        if {$count > 0 && [llength $words] != $count} {
            otrfold::fail $where "'$key' takes [expr {$count - 1}] fields, not [expr {[llength $words] - 1}]"
        }

        # lines that a second one would silently replace
        if {$key in {rows size gap wire}} {
            set head [lrange $words 0 [dict get {rows 0 size 1 gap 1 wire 0} $key]]
            if {[dict exists $given $head]} {
                otrfold::fail $where "'[join $head]' is given twice, first at line [dict get $given $head]"
            }
            dict set given $head $number
        }

        switch -- $key {
            rows {
                if {[llength $words] < 2} { otrfold::fail $where "'rows' names no row" }
                set rows {}
                foreach row [lrange $words 1 end] {
                    otrfold::word $where $row "row"
                    if {$row in $rows} { otrfold::fail $where "row $row is named twice" }
                    lappend rows $row
                }
                dict set problem rows $rows
            }
            size {
                lassign $words - row least greatest
                otrfold::known_row $where $problem $row
                otrfold::not_merged $where $problem $row "takes its sizes from the rows it merges"
                otrfold::whole $where $least "least size"
                otrfold::whole $where $greatest "greatest size"
                if {$least < 1 || $least > $greatest} {
                    otrfold::fail $where "size range $least .. $greatest of row $row is empty"
                }
                dict set problem sizes $row [list $least $greatest]
            }
            gap {
                lassign $words - kind slots
                if {$kind ni {same diff}} { otrfold::fail $where "gap is same or diff, not '$kind'" }
                otrfold::whole $where $slots "gap"
                if {$slots < 1} { otrfold::fail $where "gap $kind $slots is below one slot and lets strips on different nets touch" }
                dict set problem $kind $slots
            }
            budget {
                if {[llength $words] < 2} { otrfold::fail $where "'budget' takes a number of tracks" }
                set tracks [otrfold::whole $where [lindex $words 1] "budget"]
                set over [lrange $words 2 end]
                foreach row $over {
                    otrfold::known_row $where $problem $row
                    otrfold::not_merged $where $problem $row "has no budget of its own"
                }
                if {[llength [lsort -unique $over]] != [llength $over]} {
                    otrfold::fail $where "budget names a row twice"
                }
                dict lappend problem budget [list $tracks $over]
            }
            merge {
                lassign $words - merged a b zone
                otrfold::word $where $merged "row"
                otrfold::known_row $where $problem $a
                otrfold::known_row $where $problem $b
                if {$a eq $b} { otrfold::fail $where "row $a merged with itself" }
                if {$merged in [dict get $problem rows]} { otrfold::fail $where "merged row $merged is a row already" }
                foreach m [dict get $problem merges] {
                    if {$merged eq [lindex $m 0] || $a in [lrange $m 1 2] || $b in [lrange $m 1 2]} {
                        otrfold::fail $where "a row is merged twice"
                    }
                }
                foreach row [list $a $b] {
                    if {![string match p* $row]} { otrfold::fail $where "row $row is no p row; only p rows merge" }
                    if {![dict exists $problem sizes $row]} { otrfold::fail $where "row $row has no size line before the merge" }
                }
                otrfold::whole $where $zone "zone"
                if {$zone < 1} { otrfold::fail $where "zone of $zone tracks; merged rows need a zone between them" }
                lassign [dict get $problem sizes $a] least_a greatest_a
                lassign [dict get $problem sizes $b] least_b greatest_b
                dict set problem sizes $merged [list [expr {$least_a + $zone + $least_b}] [expr {$greatest_a + $zone + $greatest_b}]]
                dict lappend problem merges [list $merged $a $b $zone]
            }
            wire {
                set value [lindex $words 1]
                if {$value ni {on off}} { otrfold::fail $where "wire is on or off, not '$value'" }
                dict set problem wire [expr {$value eq "on"}]
            }
            t {
                lassign $words - name field source gate drain min max
                otrfold::word $where $name "transistor"
                foreach net [list $source $gate $drain] { otrfold::word $where $net "net" }
                set rows [split $field ,]
                foreach row $rows {
                    otrfold::known_row $where $problem $row
                    if {![dict exists $problem sizes $row]} { otrfold::fail $where "row $row has no size line" }
                }
                if {[llength [lsort -unique $rows]] != [llength $rows]} { otrfold::fail $where "$name names a row twice" }
                otrfold::whole $where $min "width"
                otrfold::whole $where $max "width"
                if {[dict exists $names $name]} {
                    otrfold::fail $where "transistor $name is given twice, first at line [dict get $names $name]"
                }
                dict set names $name $number
                otrfold::interval $where $problem $rows $name $min $max
                foreach row $rows {
                    dict lappend problem transistors [dict create name $name row $row \
                        source $source gate $gate drain $drain min $min max $max where $where]
                }
            }
        }
    }
    if {$lines == 0} { otrfold::fail $path "no case in the file, only comments and blank lines" }
    if {[dict get $problem rows] eq ""} { otrfold::fail $path "no 'rows' line" }
    foreach key {same diff wire} {
        if {[dict get $problem $key] eq ""} { otrfold::fail $path "no '[dict get {same {gap same} diff {gap diff} wire wire} $key]' line" }
    }
    # Sizes are grouped with the bridges between groups, which is only
    # the shortest order while a bridge is no narrower than a break.
    if {[dict get $problem diff] < [dict get $problem same]} {
        otrfold::fail $path "gap diff [dict get $problem diff] below gap same [dict get $problem same] is not modelled"
    }
    foreach row [dict get $problem rows] {
        if {![dict exists $problem sizes $row]} { otrfold::fail $path "row $row has no size line" }
    }
    if {[dict get $problem transistors] eq ""} { otrfold::fail $path "no transistor" }
    return $problem
}

proc otrfold::known_row {where problem row} {
    set merged [lmap m [otrfold::merges $problem] { lindex $m 0 }]
    if {$row ni [dict get $problem rows] && $row ni $merged} { otrfold::fail $where "unknown row '$row'" }
}

proc otrfold::not_merged {where problem row why} {
    foreach m [otrfold::merges $problem] {
        if {[lindex $m 0] eq $row} { otrfold::fail $where "merged row $row $why" }
    }
}

proc otrfold::merges {problem} {
    return [expr {[dict exists $problem merges] ? [dict get $problem merges] : {}}]
}

# Budgets as {N ROWS} pairs; a bare number or an empty row list covers every row
proc otrfold::budgets {problem} {
    set budget [dict get $problem budget]
    if {$budget eq ""} { return {} }
    if {[string is integer -strict $budget]} { return [list [list $budget [dict get $problem rows]]] }
    return [lmap b $budget {
        lassign $b tracks over
        list $tracks [expr {$over eq "" ? [dict get $problem rows] : $over}]
    }]
}

proc otrfold::interval {where problem rows name min max} {
    variable widest
    if {$min > $max} { otrfold::fail $where "width interval $min .. $max has min above max" }
    if {$min < 1} { otrfold::fail $where "width interval $min .. $max of $name starts below one track" }
    if {$max > $widest} { otrfold::fail $where "width $max of $name is above the limit of $widest tracks" }
    # Over several rows the solver finds whether the legs meet the interval.
    if {[llength $rows] > 1} {
        set least [tcl::mathfunc::min {*}[lmap row $rows { lindex [dict get $problem sizes $row] 0 }]]
        if {$max < $least} {
            otrfold::fail $where "width interval $min .. $max lies below the least leg size $least of rows [join $rows ,]"
        }
        return
    }
    set row [lindex $rows 0]
    lassign [dict get $problem sizes $row] least greatest
    if {$max < $least} {
        otrfold::fail $where "width interval $min .. $max lies below the least leg size $least of row $row"
    }
    # n legs reach every width from n least to n greatest
    set fewest [expr {($min + $greatest - 1) / $greatest}]
    if {$fewest > $max / $least} {
        otrfold::fail $where "no legs of $least to $greatest tracks sum to $min .. $max, so $name cannot be folded"
    }
}

# Problem of a library cell
proc otrfold::read_cell {root cell} {
    uplevel #0 [list source [file join $root layout template.tcl]]
    upvar #0 ::otr::T T
    set path [file join $root cells $cell $cell.spice]
    set text [otrfold::read_text $path]
    set problem [dict create rows {n p} \
        sizes [dict create n [list $T(leg_min) $T(sn_max)] p [list $T(leg_min) $T(sp_max)]] \
        same $T(break_slots) diff $T(break_slots) budget $T(s_budget) wire 1 merges {} transistors {}]

    # A rows file puts the cell on the double-height template, nb pb pt nt
    # from the bottom and m merged across the middle, within the budget in
    # each half.
    set rows_path [file join $root cells $cell $cell.rows]
    set placed ""
    if {[file exists $rows_path]} {
        set n [list $T(leg_min) $T(sn_max)]
        set p [list $T(leg_min) $T(sp_max)]
        set zone $T(zone)
        dict set problem rows {nb pb pt nt}
        dict set problem sizes [dict create nb $n pb $p pt $p nt $n \
            m [list [expr {2 * $T(leg_min) + $zone}] [expr {2 * $T(sp_max) + $zone}]]]
        dict set problem merges [list [list m pb pt $zone]]
        dict set problem budget [list [list $T(s_budget) {nb pb}] [list $T(s_budget) {pt nt}]]
        set placed [otrfold::read_rows $rows_path]
    }

    set inside 0
    set number 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside [expr {[lindex $words 1] eq $cell}]; continue }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match x* $first]} continue
        set model [lsearch -inline -regexp $words {^sg13_lv_[np]mos$}]
        if {$model eq ""} { otrfold::fail $where "cannot read '[string trim $line]'" }
        set at [lsearch -exact $words $model]
        if {$at != 5} { otrfold::fail $where "'[lindex $words 0]' has [expr {$at - 1}] terminals, not 4" }
        lassign $words name drain gate source
        # drop the X of the call
        set name [otrfold::word $where [string range $name 1 end] "transistor"]
        foreach net [list $drain $gate $source] { otrfold::word $where $net "net" }
        set polarity [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
        set rows $polarity
        if {$placed ne ""} {
            if {![dict exists $placed $name]} { otrfold::fail $where "$name has no line in $rows_path" }
            set rows [lindex [dict get $placed $name] 0]
            foreach row $rows {
                if {[string index $row 0] ne $polarity && !($row eq "m" && $polarity eq "p")} {
                    otrfold::fail [lindex [dict get $placed $name] 1] "$name is a $model and cannot take row $row"
                }
            }
            dict unset placed $name
        }
        if {![regexp {\mw=([0-9.]+)u\M} $line - microns]} { otrfold::fail $where "'$name' has no w" }
        set tracks [expr {$microns / $T(track)}]
        if {abs($tracks - round($tracks)) > 1e-6} {
            otrfold::fail $where "w=${microns}u of $name is no whole number of $T(track) um tracks"
        }
        set tracks [expr {int(round($tracks))}]
        otrfold::interval $where $problem $rows $name $tracks $tracks
        foreach row $rows {
            dict lappend problem transistors [dict create name $name row $row \
                source $source gate $gate drain $drain min $tracks max $tracks where $where]
        }
    }
    if {[dict get $problem transistors] eq ""} { otrfold::fail $path "no transistor of $cell" }
    if {$placed ne ""} {
        dict for {name entry} $placed {
            otrfold::fail [lindex $entry 1] "$name is no transistor of $cell"
        }
    }
    return $problem
}

# Rows file: NAME ROW ..., as name -> {rows where}
proc otrfold::read_rows {path} {
    set placed [dict create]
    set number 0
    foreach line [split [otrfold::read_text $path] \n] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {$words eq ""} continue
        if {[llength $words] < 2} { otrfold::fail $where "'[lindex $words 0]' names no row" }
        set name [lindex $words 0]
        set rows [lrange $words 1 end]
        foreach row $rows {
            if {$row ni {nb pb pt nt m}} { otrfold::fail $where "unknown row '$row'" }
        }
        if {[llength [lsort -unique $rows]] != [llength $rows]} { otrfold::fail $where "$name names a row twice" }
        if {[dict exists $placed $name]} { otrfold::fail $where "$name is given twice" }
        dict set placed $name [list $rows $where]
    }
    if {[dict size $placed] == 0} { otrfold::fail $path "no transistor in the rows file" }
    return $placed
}

# MODEL

proc otrfold::sizes {problem row} {
    lassign [dict get $problem sizes $row] least greatest
    set result {}
    for {set s $least} {$s <= $greatest} {incr s} { lappend result $s }
    return $result
}

# Most legs of size s
proc otrfold::most_legs {t s} {
    return [expr {[dict get $t max] / $s}]
}

proc otrfold::nets {problem} {
    set nets {}
    foreach t [dict get $problem transistors] {
        foreach key {source drain gate} { lappend nets [dict get $t $key] }
    }
    return [lsort -unique $nets]
}

# Clusters of G(row, s): the nets that the transistors able to take legs of
# size s can join, each as {nets transistors}
proc otrfold::clusters {problem row s} {
    set ts [dict get $problem transistors]
    set parent [dict create]
    set members {}
    set k 0
    foreach t $ts {
        if {[dict get $t row] eq $row && [otrfold::most_legs $t $s] > 0} {
            otrfold::union parent [dict get $t source] [dict get $t drain]
            lappend members $k
        }
        incr k
    }
    set groups [dict create]
    foreach k $members {
        dict lappend groups [otrfold::find parent [dict get [lindex $ts $k] source]] $k
    }
    set result {}
    dict for {root ks} $groups {
        set nets {}
        foreach k $ks { lappend nets [dict get [lindex $ts $k] source] [dict get [lindex $ts $k] drain] }
        lappend result [list [lsort -unique $nets] $ks]
    }
    return $result
}

# Linear form of {coefficient variable ...}
proc otrfold::linear {terms} {
    set text ""
    foreach {coefficient variable} $terms {
        if {$coefficient == 0} continue
        set size [format %.12g [expr {abs($coefficient)}]]
        set term [expr {$size eq "1" ? $variable : "$size $variable"}]
        if {$coefficient < 0} {
            append text " - $term"
        } elseif {$text eq ""} {
            set text $term
        } else {
            append text " + $term"
        }
    }
    return [string trim $text]
}

# LP text of the model and its cuts for the goal area or wire. Variable
# names carry the transistor index k, the net index m, the row name, the
# size s and the cluster index c. Cuts are {area N}, {fix N} and
# {support {row s c pieces}}, pieces being the net lists of a split cluster.
proc otrfold::model {problem cuts goal} {
    variable alpha
    variable beta
    set ts [dict get $problem transistors]
    set nets [otrfold::nets $problem]
    set rows [dict get $problem rows]
    set same [dict get $problem same]
    set diff [dict get $problem diff]
    set wire [dict get $problem wire]

    set constraints {}
    set general {area}
    set binary {}
    set bounds {}
    set local {}
    set global {}
    set widths [dict create]

    # merged rows and the rows whose greatest leg a budget bounds
    set merged_rows [dict create]
    foreach m [otrfold::merges $problem] {
        dict set merged_rows [lindex $m 0] [lrange $m 1 3]
    }
    set all_rows [concat $rows [dict keys $merged_rows]]
    set budgets [otrfold::budgets $problem]
    set capped [lsort -unique [concat {*}[lmap b $budgets { lindex $b 1 }]]]

    # (1) legs fill the interval, over every row of the transistor
    set k 0
    set sums [dict create]
    foreach t $ts {
        set row [dict get $t row]
        set name [dict get $t name]
        if {![dict exists $sums $name]} { dict set sums $name [list $k {}] }
        set terms {}
        foreach s [otrfold::sizes $problem $row] {
            if {[otrfold::most_legs $t $s] == 0} continue
            lappend terms $s l_${k}_$s
            lappend general l_${k}_$s
            lappend bounds "0 <= l_${k}_$s <= [otrfold::most_legs $t $s]"
            lappend local l_${k}_$s
        }
        dict set sums $name [list [lindex [dict get $sums $name] 0] [concat [lindex [dict get $sums $name] 1] $terms]]
        incr k
    }
    dict for {name sum} $sums {
        lassign $sum first terms
        set t [lindex $ts $first]
        if {$terms eq ""} { otrfold::fail [dict get $t where] "no leg size fits $name" }
        lappend constraints "size_lo_$first: [otrfold::linear $terms] >= [dict get $t min]"
        lappend constraints "size_hi_$first: [otrfold::linear $terms] <= [dict get $t max]"
    }

    foreach row $all_rows {
        set width {}
        foreach s [otrfold::sizes $problem $row] {
            # (2) net degree parity
            set odd [dict create]
            set m 0
            foreach net $nets {
                set terms {}
                set k 0
                foreach t $ts {
                    if {[dict get $t row] eq $row && [otrfold::most_legs $t $s] > 0} {
                        set ends [expr {([dict get $t source] eq $net) + ([dict get $t drain] eq $net)}]
                        if {$ends > 0} { lappend terms $ends l_${k}_$s }
                    }
                    incr k
                }
                if {$terms ne ""} {
                    lappend terms -2 i_${m}_${row}_$s -1 o_${m}_${row}_$s
                    lappend constraints "par_${row}_${s}_$m: [otrfold::linear $terms] = 0"
                    lappend general i_${m}_${row}_$s
                    lappend binary o_${m}_${row}_$s
                    dict set odd $net o_${m}_${row}_$s
                }
                incr m
            }
            if {[dict size $odd] == 0} continue

            # Trail bound: a cluster in use holds at least one trail and at
            # least one per pair of its odd nets, and the trails less one are
            # breaks. This is Theorem 3 wherever the cluster is connected.
            set trails {}
            set c 0
            foreach cluster [otrfold::clusters $problem $row $s] {
                lassign $cluster members ks
                set present p_${row}_${s}_$c
                set trail tr_${row}_${s}_$c
                foreach k $ks {
                    set most [otrfold::most_legs [lindex $ts $k] $s]
                    lappend constraints "on_${row}_${s}_${c}_$k: [otrfold::linear [list 1 l_${k}_$s -$most $present]] <= 0"
                }
                set terms [list 1 $trail -1 $present]
                lappend constraints "one_${row}_${s}_$c: [otrfold::linear $terms] >= 0"
                set terms [list 2 $trail]
                foreach net $members { lappend terms -1 [dict get $odd $net] }
                lappend constraints "half_${row}_${s}_$c: [otrfold::linear $terms] >= 0"
                lappend binary $present
                lappend general $trail
                lappend trails -1 $trail
                incr c
            }
            lappend constraints "brk_${row}_$s: [otrfold::linear [list 1 b_${row}_$s {*}$trails]] >= -1"
            lappend general b_${row}_$s

            # (5) sizes in use
            set k 0
            foreach t $ts {
                set most [otrfold::most_legs $t $s]
                if {[dict get $t row] eq $row && $most > 0} {
                    lappend constraints "use_${k}_$s: [otrfold::linear [list 1 l_${k}_$s -$most u_${row}_$s]] <= 0"
                    lappend width -1 l_${k}_$s
                }
                incr k
            }
            lappend binary u_${row}_$s
            lappend width -$same b_${row}_$s -$diff u_${row}_$s
            if {$row in $capped} {
                lappend constraints "max_${row}_$s: [otrfold::linear [list 1 x_$row -$s u_${row}_$s]] >= 0"
            }
            if {[dict exists $merged_rows $row]} {
                lassign [dict get $merged_rows $row] a b zone
                if {$a in $capped || $b in $capped} {
                    foreach {part least} [list $a [lindex [dict get $problem sizes $a] 0] $b [lindex [dict get $problem sizes $b] 0]] {
                        if {$part in $capped} {
                            lappend constraints "max_${row}_${part}_$s: [otrfold::linear [list 1 x_$part -$least u_${row}_$s]] >= 0"
                        }
                    }
                    set terms [list -[expr {$s - $zone}] u_${row}_$s]
                    set free 0
                    foreach part [list $a $b] {
                        if {$part in $capped} { lappend terms 1 x_$part } else { incr free [lindex [dict get $problem sizes $part] 1] }
                    }
                    lappend constraints "max_${row}_$s: [otrfold::linear $terms] >= [expr {-$free}]"
                }
            }

            # net groups, gates included
            if {$wire} {
                set m 0
                foreach net $nets {
                    set k 0
                    set touched 0
                    foreach t $ts {
                        set most [otrfold::most_legs $t $s]
                        if {[dict get $t row] eq $row && $most > 0
                            && $net in [list [dict get $t source] [dict get $t drain] [dict get $t gate]]} {
                            lappend constraints "grp_${m}_${row}_${s}_$k: [otrfold::linear [list 1 l_${k}_$s -$most g_${m}_${row}_$s]] <= 0"
                            set touched 1
                        }
                        incr k
                    }
                    if {$touched} {
                        lappend binary g_${m}_${row}_$s
                        lappend global g_${m}_${row}_$s
                    }
                    incr m
                }
            }
        }
        dict set widths $row $width
    }

    # (8) area covers every row; a row without legs adds nothing. A merged
    # row counts in both of its rows, which hold an empty slot before the
    # merged block and after it either their own strips past a bridge or one
    # more empty slot, so a merged strip never meets the cell's side.
    set used [dict create]
    foreach m [otrfold::merges $problem] {
        lassign $m merged a b
        set width [dict get $widths $merged]
        if {$width eq ""} continue
        foreach s [otrfold::sizes $problem $merged] {
            if {"u_${merged}_$s" in $binary} {
                lappend constraints "any_${merged}_$s: [otrfold::linear [list 1 any_$merged -1 u_${merged}_$s]] >= 0"
            }
        }
        lappend binary any_$merged
        foreach row [list $a $b] {
            set terms [list 1 pad_$row -1 any_$merged]
            foreach s [otrfold::sizes $problem $row] {
                if {"u_${row}_$s" in $binary} { lappend terms 1 u_${row}_$s }
            }
            lappend constraints "pad_$row: [otrfold::linear $terms] >= 0"
            lappend general pad_$row
            dict set widths $row [concat [dict get $widths $row] $width -1 any_$merged -1 pad_$row]
        }
        dict set used $merged 1
    }
    foreach row $rows {
        set width [dict get $widths $row]
        if {$width eq ""} continue
        lappend constraints "row_$row: [otrfold::linear [list 1 area {*}$width]] >= -$diff"
    }
    foreach row $capped {
        lappend general x_$row
        lappend bounds "x_$row <= [lindex [dict get $problem sizes $row] 1]"
    }
    set serial 0
    foreach budget $budgets {
        lassign $budget tracks over
        set terms [concat {*}[lmap row $over { list 1 x_$row }]]
        lappend constraints "budget_[incr serial]: [otrfold::linear $terms] <= $tracks"
    }

    # CUTS
    set present [dict create]
    set serial 0
    foreach cut $cuts {
        lassign $cut kind data
        incr serial
        switch -- $kind {
            area {
                lappend constraints "cut_area_$serial: area <= $data"
            }
            fix {
                lappend constraints "fix_area: area <= $data"
            }
            support {
                lassign $data row s c components
                set tag s${serial}
                set cluster [lindex [otrfold::clusters $problem $row $s] $c]
                set piece_of [dict create]
                set i 0
                foreach members $components {
                    foreach net $members { dict set piece_of $net $i }
                    incr i
                }
                # y is 1 exactly when the transistor has legs of size s
                set flags [list 1 ${tag}_z]
                set inside [dict create]
                foreach k [lindex $cluster 1] {
                    set y y_${k}_$s
                    if {![dict exists $present $y]} {
                        set most [otrfold::most_legs [lindex $ts $k] $s]
                        lappend constraints "${y}_lo: [otrfold::linear [list 1 l_${k}_$s -1 $y]] >= 0"
                        lappend constraints "${y}_hi: [otrfold::linear [list 1 l_${k}_$s -$most $y]] <= 0"
                        lappend binary $y
                        dict set present $y 1
                    }
                    set t [lindex $ts $k]
                    set a [expr {[dict exists $piece_of [dict get $t source]] ? [dict get $piece_of [dict get $t source]] : -1}]
                    set b [expr {[dict exists $piece_of [dict get $t drain]] ? [dict get $piece_of [dict get $t drain]] : -2}]
                    if {$a == $b} {
                        dict lappend inside $a $y
                    } else {
                        lappend flags 1 $y
                    }
                }
                # z is 1 while no transistor in use joins two pieces or
                # leaves them, and each piece in use then needs a trail.
                lappend constraints "${tag}_z: [otrfold::linear $flags] >= 1"
                lappend binary ${tag}_z
                set pieces [llength $components]
                set terms [list 1 tr_${row}_${s}_$c -$pieces ${tag}_z]
                set i 0
                foreach members $components {
                    set w ${tag}_w$i
                    set j 0
                    foreach y [expr {[dict exists $inside $i] ? [dict get $inside $i] : {}}] {
                        lappend constraints "${tag}_one_${i}_$j: [otrfold::linear [list 1 $w -1 $y]] >= 0"
                        incr j
                    }
                    set half [list 2 $w]
                    foreach net $members {
                        lappend half -1 o_[lsearch -exact $nets $net]_${row}_$s
                    }
                    lappend constraints "${tag}_half_$i: [otrfold::linear $half] >= 0"
                    lappend general $w
                    lappend terms -1 $w
                    incr i
                }
                lappend constraints "${tag}_trails: [otrfold::linear $terms] >= -$pieces"
            }
        }
    }

    # CostWires of equation (9) only ranks foldings of the fixed area.
    if {$goal eq "wire"} {
        set terms [concat [concat {*}[lmap v $local { list $alpha $v }]] [concat {*}[lmap v $global { list $beta $v }]]]
        set objective [otrfold::linear $terms]
    } else {
        set objective area
    }
    set lines [list "\\ otrfold model, goal $goal" "Minimize" " obj: $objective" "Subject To"]
    foreach c $constraints { lappend lines " $c" }
    lappend lines "Bounds" " area >= 0" {*}[lmap b $bounds { expr {" $b"} }]
    lappend lines "General" " [join [lsort -unique $general] { }]"
    lappend lines "Binary" " [join [lsort -unique $binary] { }]" "End"
    return [join $lines \n]
}

# SOLVER
# One thread and a fixed seed keep the runs repeatable. The solver gets a node
# limit and no time limit, because a result must not depend on machine speed.

proc otrfold::solve {lp folder} {
    variable nodes
    variable seed
    if {[auto_execok highs] eq ""} { error "highs is not on the PATH" {} OTRFOLD }
    file mkdir $folder
    set model [file join $folder model.lp]
    set options [file join $folder highs.opt]
    set solution [file join $folder solution.txt]
    file delete -force $solution
    set f [open $model w]
    puts $f $lp
    close $f

    # HiGHS writes HiGHS.log into the caller's directory unless told
    # otherwise, and parallel folds would then share one file.
    set f [open $options w]
    puts $f "threads = 1"
    puts $f "random_seed = $seed"
    puts $f "mip_rel_gap = 0"
    puts $f "mip_max_nodes = $nodes"
    puts $f "log_file = [file normalize [file join $folder solver.log]]"
    close $f

    catch {exec highs --model_file $model --options_file $options --solution_file $solution} output
    set f [open [file join $folder highs.log] w]
    puts $f $output
    close $f
    return [list {*}[otrfold::read_solution $solution] [otrfold::read_nodes [file join $folder solver.log]]]
}

# Branch-and-bound nodes of the solving report
proc otrfold::read_nodes {path} {
    if {![file readable $path]} { otrfold::fail $path "the solver wrote no log" }
    if {![regexp -line {^\s*Nodes\s+(\d+)\s*$} [otrfold::read_text $path] - nodes]} {
        otrfold::fail $path "no node count in the solving report"
    }
    return $nodes
}

proc otrfold::read_solution {path} {
    if {![file readable $path]} { otrfold::fail $path "the solver wrote no solution file" }
    set lines [split [otrfold::read_text $path] \n]
    set at [lsearch -exact $lines "Model status"]
    if {$at < 0} { otrfold::fail $path "no model status" }
    set text [string trim [lindex $lines [expr {$at + 1}]]]
    switch -- $text {
        "Optimal" { set status optimal }
        "Infeasible" { return [list infeasible {}] }
        "Solution limit reached" - "Node limit reached" - "Iteration limit reached" { set status limit }
        default { otrfold::fail $path "solver status '$text'" }
    }
    set at [lsearch -exact $lines "# Primal solution values"]
    if {$at < 0} { otrfold::fail $path "no primal solution section under status '$text'" }
    set primal [string trim [lindex $lines [expr {$at + 1}]]]
    if {$status eq "limit" && $primal eq "None"} { return [list limit {}] }
    if {$primal ne "Feasible"} {
        otrfold::fail $path "no feasible primal solution under status '$text'"
    }
    set at [lsearch -glob $lines "# Columns *"]
    if {$at < 0 || ![regexp {^# Columns (\d+)$} [lindex $lines $at] - count]} {
        otrfold::fail $path "no column count"
    }
    set values [dict create]
    for {set i 1} {$i <= $count} {incr i} {
        set line [lindex $lines [expr {$at + $i}]]
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            otrfold::fail "$path:[expr {$at + $i + 1}]" "cannot parse '$line'"
        }
        dict set values [lindex $line 0] [lindex $line 1]
    }
    return [list $status $values]
}

# SOLUTIONS
# Legs map a transistor index to {size count ...}.

proc otrfold::legs_of {problem values} {
    set legs [dict create]
    set k 0
    foreach t [dict get $problem transistors] {
        set list {}
        foreach s [otrfold::sizes $problem [dict get $t row]] {
            set name l_${k}_$s
            if {[dict exists $values $name]} {
                set count [expr {int(round([dict get $values $name]))}]
                if {$count > 0} { lappend list $s $count }
            }
        }
        dict set legs $k $list
        incr k
    }
    return $legs
}

# Exact breaks of G(row, s) as max(0, |Vo| / 2 + ECC - 1)
proc otrfold::graph {problem legs row s} {
    set degree [dict create]
    set parent [dict create]
    set count 0
    set k 0
    foreach t [dict get $problem transistors] {
        if {[dict get $t row] eq $row && [dict exists [dict get $legs $k] $s]} {
            set n [dict get [dict get $legs $k] $s]
            set a [dict get $t source]
            set b [dict get $t drain]
            dict incr degree $a $n
            dict incr degree $b $n
            incr count $n
            otrfold::union parent $a $b
        }
        incr k
    }
    set odd 0
    set roots [dict create]
    dict for {node d} $degree {
        set root [otrfold::find parent $node]
        if {![dict exists $roots $root]} { dict set roots $root 0 }
        if {$d % 2} { incr odd; dict incr roots $root }
    }
    set ecc 0
    dict for {root odds} $roots {
        if {$odds == 0} { incr ecc }
    }
    set breaks [expr {max(0, $odd / 2 + [otrfold::ecc_term $ecc] - 1)}]
    return [dict create legs $count odd $odd ecc $ecc components [dict size $roots] breaks $breaks]
}

# ECC term of Theorem 3
proc otrfold::ecc_term {ecc} {
    return $ecc
}

proc otrfold::find {var node} {
    upvar $var parent
    if {![dict exists $parent $node]} { dict set parent $node $node }
    while {[dict get $parent $node] ne $node} { set node [dict get $parent $node] }
    return $node
}

proc otrfold::union {var a b} {
    upvar $var parent
    set ra [otrfold::find parent $a]
    set rb [otrfold::find parent $b]
    if {$ra ne $rb} { dict set parent $ra $rb }
}

# Exact slots of every row, merged blocks with their empty slots included
proc otrfold::exact {problem legs} {
    set own [dict create]
    foreach row [concat [dict get $problem rows] [lmap m [otrfold::merges $problem] { lindex $m 0 }]] {
        dict set own $row [otrfold::own_slots $problem $legs $row]
    }
    set rows [dict create]
    foreach row [dict get $problem rows] { dict set rows $row [dict get $own $row] }
    foreach m [otrfold::merges $problem] {
        lassign $m merged a b
        set block [dict get $own $merged]
        if {$block == 0} continue
        foreach row [list $a $b] {
            set slots [dict get $own $row]
            dict set rows $row [expr {$slots ? 1 + $block + [dict get $problem diff] + $slots : $block + 2}]
        }
    }
    return [dict create rows $rows area [tcl::mathfunc::max {*}[dict values $rows]]]
}

proc otrfold::own_slots {problem legs row} {
    set slots 0
    set used 0
    foreach s [otrfold::sizes $problem $row] {
        set g [otrfold::graph $problem $legs $row $s]
        if {[dict get $g legs] == 0} continue
        incr used
        incr slots [expr {[dict get $g legs] + [dict get $problem same] * [dict get $g breaks]}]
    }
    if {$used > 1} { incr slots [expr {[dict get $problem diff] * ($used - 1)}] }
    return $slots
}

# Cuts for underestimated breaks. Where G(row, s) splits a cluster into
# pieces, the cut holds for every leg vector whose transistors of that
# cluster all lie within one piece each, the support found included.
proc otrfold::support_cuts {problem legs values cuts} {
    set ts [dict get $problem transistors]
    set found {}
    foreach row [concat [dict get $problem rows] [lmap m [otrfold::merges $problem] { lindex $m 0 }]] {
        foreach s [otrfold::sizes $problem $row] {
            set g [otrfold::graph $problem $legs $row $s]
            if {[dict get $g legs] == 0} continue
            set estimate [expr {[dict exists $values b_${row}_$s] ? round([dict get $values b_${row}_$s]) : 0}]
            if {[dict get $g breaks] <= $estimate} continue
            set c 0
            foreach cluster [otrfold::clusters $problem $row $s] {
                set parent [dict create]
                foreach k [lindex $cluster 1] {
                    if {![dict exists [dict get $legs $k] $s]} continue
                    otrfold::union parent [dict get [lindex $ts $k] source] [dict get [lindex $ts $k] drain]
                }
                set pieces [dict create]
                foreach net [dict keys $parent] { dict lappend pieces [otrfold::find parent $net] $net }
                if {[dict size $pieces] > 1} {
                    set components [lsort [lmap members [dict values $pieces] { lsort $members }]]
                    set cut [list support [list $row $s $c $components]]
                    if {$cut ni $cuts && $cut ni $found} { lappend found $cut }
                }
                incr c
            }
        }
    }
    return $found
}

# Algorithm 1 with correction cuts, on the area alone. With the wire term on,
# CostWires is then minimised at the proved area, and each of those foldings
# is evaluated exactly too, because the trail bound can still count two
# Eulerian pieces of one cluster as one trail.
proc otrfold::fold {problem folder} {
    variable iterations
    set cuts {}
    set best ""
    set best_area ""
    set run 0
    set nodes 0
    set proved 0
    set note ""

    # AREA
    while {$run < $iterations} {
        incr run
        lassign [otrfold::solve [otrfold::model $problem $cuts area] [file join $folder iteration$run]] status values count
        set nodes [expr {max($nodes, $count)}]
        if {$status eq "infeasible"} {
            if {$best eq ""} { error "no folding meets the intervals and sizes" {} OTRFOLD }
            set proved 1
            break
        }
        if {$status eq "limit" && $values eq ""} {
            if {$best eq ""} { error "the solver's node limit was reached before any folding was found" {} OTRFOLD }
            set note "the solver's node limit was reached"
            break
        }
        set legs [otrfold::legs_of $problem $values]
        set exact [dict get [otrfold::exact $problem $legs] area]
        set estimate [expr {round([dict get $values area])}]
        if {$estimate > $exact} {
            error "MILP area $estimate is above the exact area $exact" {} OTRFOLD
        }
        if {$best eq "" || $exact < $best_area} {
            set best $legs
            set best_area $exact
        }
        # A node-limited MILP gives no lower bound, and its solution ends the loop unproved.
        if {$status eq "limit"} { set note "the solver's node limit was reached"; break }
        if {$estimate == $exact} { set proved 1; break }
        set found [otrfold::support_cuts $problem $legs $values $cuts]
        if {$found eq ""} {
            error "exact area $exact is above the estimate $estimate, and no cut separates the folding" {} OTRFOLD
        }
        set cuts [concat $cuts $found [list [list area [expr {$best_area - 1}]]]]
    }
    if {!$proved && $note eq ""} { set note "the iteration limit $iterations was reached" }

    # WIRE
    set wire [expr {[dict get $problem wire] ? "skipped" : "off"}]
    if {$proved && [dict get $problem wire]} {
        set wire limit
        set cuts [lsearch -all -inline -not -index 0 $cuts area]
        while {$run < $iterations} {
            incr run
            set lp [otrfold::model $problem [concat $cuts [list [list fix $best_area]]] wire]
            lassign [otrfold::solve $lp [file join $folder iteration$run]] status values count
            set nodes [expr {max($nodes, $count)}]
            if {$status eq "infeasible"} {
                error "no folding of the proved area $best_area in the wire solve" {} OTRFOLD
            }
            if {$status eq "limit" && $values eq ""} break
            set legs [otrfold::legs_of $problem $values]
            set exact [dict get [otrfold::exact $problem $legs] area]
            if {$exact == $best_area} {
                set best $legs
                if {$status eq "optimal"} { set wire optimal }
                break
            }
            if {$status eq "limit"} break
            set found [otrfold::support_cuts $problem $legs $values $cuts]
            if {$found eq ""} {
                error "exact area $exact is above the fixed area $best_area, and no cut separates the folding" {} OTRFOLD
            }
            set cuts [concat $cuts $found]
        }
        if {$wire eq "limit"} {
            set note "the wire solve ended unproved after $run iterations, so the folding is the first one of the proved area"
        }
    }
    set state [expr {$proved && $wire ne "limit" ? "optimal" : "limit"}]
    return [dict create legs $best area $best_area state $state wire $wire iterations $run nodes $nodes note $note]
}

# CHAINS
# Extra edges pair the odd nodes of G(row, s), an Euler walk covers each
# component, and cutting the walk at the extra edges leaves a minimum trail
# cover. Trails and sizes are separated by breaks.

proc otrfold::chains {problem legs} {
    set merged [lmap m [otrfold::merges $problem] { lindex $m 0 }]
    set rows [otrfold::row_chains $problem $legs [concat [dict get $problem rows] $merged]]
    foreach m [otrfold::merges $problem] {
        lassign $m merged a b
        set block [dict get $rows $merged]
        if {$block eq ""} {
            dict unset rows $merged
            continue
        }
        set gap [lrepeat [llength $block] [list break]]
        foreach row [list $a $b] {
            set own [dict get $rows $row]
            if {$own eq ""} {
                dict set rows $row [list {break} {*}$gap {break}]
            } else {
                dict set rows $row [list {break} {*}$gap {*}[lrepeat [dict get $problem diff] [list break]] {*}$own]
            }
        }
        dict set rows $merged [list {break} {*}$block]
    }
    return $rows
}

proc otrfold::row_chains {problem legs rows_wanted} {
    set ts [dict get $problem transistors]
    set rows [dict create]
    foreach row $rows_wanted {
        set slots {}
        set first_group 1
        foreach s [lsort -integer -decreasing [otrfold::sizes $problem $row]] {
            set edges {}
            set k 0
            foreach t $ts {
                if {[dict get $t row] eq $row && [dict exists [dict get $legs $k] $s]} {
                    for {set i 0} {$i < [dict get [dict get $legs $k] $s]} {incr i} {
                        lappend edges [list $k [dict get $t source] [dict get $t drain]]
                    }
                }
                incr k
            }
            if {$edges eq ""} continue
            if {!$first_group} {
                for {set i 0} {$i < [dict get $problem diff]} {incr i} { lappend slots [list break] }
            }
            set first_group 0
            set first_trail 1
            foreach trail [otrfold::trails $edges] {
                if {!$first_trail} {
                    for {set i 0} {$i < [dict get $problem same]} {incr i} { lappend slots [list break] }
                }
                set first_trail 0
                foreach step $trail {
                    lassign $step k left right
                    set t [lindex $ts $k]
                    lappend slots [list leg [dict get $t name] $s $left [dict get $t gate] $right]
                }
            }
        }
        dict set rows $row $slots
    }
    return $rows
}

# Trail cover of edges {id a b}
proc otrfold::trails {edges} {
    set parent [dict create]
    foreach e $edges { otrfold::union parent [lindex $e 1] [lindex $e 2] }
    set components [dict create]
    foreach e $edges { dict lappend components [otrfold::find parent [lindex $e 1]] $e }
    set result {}
    foreach root [lsort [dict keys $components]] {
        set list [dict get $components $root]
        set degree [dict create]
        foreach e $list {
            dict incr degree [lindex $e 1]
            dict incr degree [lindex $e 2]
        }
        set odd [lsort [lmap node [dict keys $degree] { expr {[dict get $degree $node] % 2 ? $node : [continue]} }]]
        # pair odd nodes but the first and last
        for {set i 1} {$i + 1 < [llength $odd]} {incr i 2} {
            lappend list [list - [lindex $odd $i] [lindex $odd [expr {$i + 1}]]]
        }
        set start [expr {[llength $odd] ? [lindex $odd 0] : [lindex [lsort [dict keys $degree]] 0]}]
        set walk [otrfold::euler $list $start]
        set trail {}
        foreach step $walk {
            if {[lindex $step 0] eq "-"} {
                if {$trail ne ""} { lappend result $trail }
                set trail {}
            } else {
                lappend trail $step
            }
        }
        if {$trail ne ""} { lappend result $trail }
    }
    return $result
}

# Hierholzer walk from start
proc otrfold::euler {edges start} {
    set adjacent [dict create]
    set n 0
    foreach e $edges {
        lassign $e id a b
        dict lappend adjacent $a [list $n $b]
        dict lappend adjacent $b [list $n $a]
        incr n
    }
    dict for {node list} $adjacent {
        dict set adjacent $node [lsort -index 1 [lsort -integer -index 0 $list]]
    }

    # Each node keeps the place of its first unused edge, because a rescan
    # from the head of its list is quadratic in the parallel legs of a wide
    # transistor. For the same reason the stack is popped with its variable
    # emptied first, so lrange trims it in place rather than copying it.
    set used [lrepeat $n 0]
    set first [dict create]
    set stack [list [list $start ""]]
    set path {}
    while {[llength $stack]} {
        lassign [lindex $stack end] node via
        set list [dict get $adjacent $node]
        set at [expr {[dict exists $first $node] ? [dict get $first $node] : 0}]
        while {$at < [llength $list] && [lindex $used [lindex $list $at 0]]} { incr at }
        dict set first $node $at
        if {$at == [llength $list]} {
            lappend path [list $node $via]
            set stack [lrange $stack[set stack {}] 0 end-1]
        } else {
            lassign [lindex $list $at] edge to
            lset used $edge 1
            lappend stack [list $to $edge]
        }
    }
    set path [lreverse $path]
    set steps {}
    for {set i 1} {$i < [llength $path]} {incr i} {
        set from [lindex $path [expr {$i - 1}] 0]
        lassign [lindex $path $i] to via
        lappend steps [list [lindex [lindex $edges $via] 0] $from $to]
    }
    if {[llength $steps] != [llength $edges]} { error "walk covers [llength $steps] of [llength $edges] edges" }
    return $steps
}

# OUTPUT

# One line per transistor; one of several rows gets ROW: before each count
proc otrfold::describe {problem legs} {
    set parts [dict create]
    set rows [dict create]
    set k 0
    foreach t [dict get $problem transistors] {
        dict lappend rows [dict get $t name] [dict get $t row]
        incr k
    }
    set k 0
    foreach t [dict get $problem transistors] {
        set name [dict get $t name]
        set prefix [expr {[llength [dict get $rows $name]] > 1 ? "[dict get $t row]:" : ""}]
        if {![dict exists $parts $name]} { dict set parts $name {} }
        foreach {s count} [lsort -stride 2 -integer -index 0 [dict get $legs $k]] {
            dict lappend parts $name $prefix${count}x$s
        }
        incr k
    }
    return [lmap name [dict keys $parts] { string trimright "fold $name [join [dict get $parts $name] { }]" }]
}

proc otrfold::fold_text {cell rows source {problem ""}} {
    set lines [list "# $cell fold, generated by otrfold from $source" "cell $cell"]
    if {$problem eq ""} {
        set maxima [dict create]
        foreach row {n p} { dict set maxima $row [otrfold::greatest [dict get $rows $row]] }
    } else {
        set maxima [otrfold::maxima $problem $rows]
    }
    dict for {row greatest} $maxima { lappend lines "max $row $greatest" }
    dict for {row slots} $rows {
        lappend lines "" "row $row"
        foreach slot $slots { lappend lines [join $slot { }] }
    }
    return [join $lines \n]
}

proc otrfold::greatest {slots} {
    set greatest 0
    foreach slot $slots {
        if {[lindex $slot 0] eq "leg"} { set greatest [expr {max($greatest, [lindex $slot 2])}] }
    }
    return $greatest
}

# Greatest leg of every row that is not merged. Where the merged legs need
# more than the own legs of their two rows, the first row grows as far as its
# size line and budgets allow, then the second.
proc otrfold::maxima {problem rows} {
    set maxima [dict create]
    foreach row [dict get $problem rows] {
        set least [lindex [dict get $problem sizes $row] 0]
        dict set maxima $row [expr {max($least, [otrfold::greatest [dict get $rows $row]])}]
    }
    foreach m [otrfold::merges $problem] {
        lassign $m merged a b zone
        if {![dict exists $rows $merged]} continue
        set short [expr {[otrfold::greatest [dict get $rows $merged]] - $zone - [dict get $maxima $a] - [dict get $maxima $b]}]
        foreach row [list $a $b] {
            if {$short <= 0} break
            set room [expr {[lindex [dict get $problem sizes $row] 1] - [dict get $maxima $row]}]
            foreach budget [otrfold::budgets $problem] {
                lassign $budget tracks over
                if {$row ni $over} continue
                set sum 0
                foreach other $over { incr sum [dict get $maxima $other] }
                set room [expr {min($room, $tracks - $sum)}]
            }
            set grow [expr {max(0, min($room, $short))}]
            dict incr maxima $row $grow
            incr short -$grow
        }
        if {$short > 0} { error "merged legs of row $merged need $short tracks more than rows $a and $b allow" {} OTRFOLD }
    }
    return $maxima
}
