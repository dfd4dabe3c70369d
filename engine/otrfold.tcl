# After "Area-Optimal Transistor Folding for 1-D Gridded Cell Design".

package provide otrfold 1.0

namespace eval otrfold {
    variable iterations 20
    variable alpha 1.5
    variable beta 1.0
    variable nodes 100000
    variable seed 1
}

# PROBLEMS
# A problem is a dict with the keys rows, sizes (row -> {least greatest}),
# same, diff, budget ("" for none), wire (0 or 1) and transistors. Each
# transistor is a dict of name, row, source, gate, drain, min and max.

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

proc otrfold::whole {where value what} {
    if {![string is integer -strict $value] || $value < 0} {
        otrfold::fail $where "$what '$value' is no whole number of tracks"
    }
    return $value
}

proc otrfold::read_case {path} {
    set text [otrfold::read_text $path]
    set problem [dict create rows {} sizes {} same "" diff "" budget "" wire "" transistors {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set body [string trim [lindex [split $line #] 0]]
        if {$body eq ""} continue
        if {[catch {llength $body}]} { otrfold::fail $where "cannot parse '$body'" }
        set words $body
        set key [lindex $words 0]
        set fields {rows -1 size 4 gap 3 budget 2 wire 2 t 8}
        if {![dict exists $fields $key]} { otrfold::fail $where "unknown line '$key'" }
        set count [dict get $fields $key]
        if {$count > 0 && [llength $words] != $count} {
            otrfold::fail $where "'$key' takes [expr {$count - 1}] fields, not [expr {[llength $words] - 1}]"
        }
        switch -- $key {
            rows {
                if {[llength $words] < 2} { otrfold::fail $where "'rows' names no row" }
                dict set problem rows [lrange $words 1 end]
            }
            size {
                lassign $words - row least greatest
                otrfold::known_row $where $problem $row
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
                dict set problem $kind [otrfold::whole $where $slots "gap"]
            }
            budget {
                dict set problem budget [otrfold::whole $where [lindex $words 1] "budget"]
            }
            wire {
                set value [lindex $words 1]
                if {$value ni {on off}} { otrfold::fail $where "wire is on or off, not '$value'" }
                dict set problem wire [expr {$value eq "on"}]
            }
            t {
                lassign $words - name row source gate drain min max
                otrfold::known_row $where $problem $row
                if {![dict exists $problem sizes $row]} { otrfold::fail $where "row $row has no size line" }
                otrfold::whole $where $min "width"
                otrfold::whole $where $max "width"
                otrfold::interval $where $problem $row $min $max
                dict lappend problem transistors [dict create name $name row $row \
                    source $source gate $gate drain $drain min $min max $max where $where]
            }
        }
    }
    foreach key {same diff wire} {
        if {[dict get $problem $key] eq ""} { otrfold::fail $path "no '[dict get {same {gap same} diff {gap diff} wire wire} $key]' line" }
    }
    if {[dict get $problem rows] eq ""} { otrfold::fail $path "no 'rows' line" }
    foreach row [dict get $problem rows] {
        if {![dict exists $problem sizes $row]} { otrfold::fail $path "row $row has no size line" }
    }
    if {[dict get $problem transistors] eq ""} { otrfold::fail $path "no transistor" }
    return $problem
}

proc otrfold::known_row {where problem row} {
    if {$row ni [dict get $problem rows]} { otrfold::fail $where "unknown row '$row'" }
}

proc otrfold::interval {where problem row min max} {
    lassign [dict get $problem sizes $row] least greatest
    if {$min > $max} { otrfold::fail $where "width interval $min .. $max has min above max" }
    if {$max < $least} {
        otrfold::fail $where "width interval $min .. $max lies below the least leg size $least of row $row"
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
        same $T(break_slots) diff $T(break_slots) budget $T(s_budget) wire 1 transistors {}]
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
        set name [string range $name 1 end]
        set row [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
        if {![regexp {\mw=([0-9.]+)u\M} $line - microns]} { otrfold::fail $where "'$name' has no w" }
        set tracks [expr {$microns / $T(track)}]
        if {abs($tracks - round($tracks)) > 1e-6} {
            otrfold::fail $where "w=${microns}u of $name is no whole number of $T(track) um tracks"
        }
        set tracks [expr {int(round($tracks))}]
        otrfold::interval $where $problem $row $tracks $tracks
        dict lappend problem transistors [dict create name $name row $row \
            source $source gate $gate drain $drain min $tracks max $tracks where $where]
    }
    if {[dict get $problem transistors] eq ""} { otrfold::fail $path "no transistor of $cell" }
    return $problem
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

# LP text of the model and its cuts. Variable names carry the transistor
# index k, the net index m, the row name and the size s.
proc otrfold::model {problem cuts} {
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

    # (1) legs fill the interval
    set k 0
    foreach t $ts {
        set row [dict get $t row]
        set terms {}
        foreach s [otrfold::sizes $problem $row] {
            if {[otrfold::most_legs $t $s] == 0} continue
            lappend terms "$s l_${k}_$s"
            lappend general l_${k}_$s
            lappend bounds "0 <= l_${k}_$s <= [otrfold::most_legs $t $s]"
            lappend local l_${k}_$s
        }
        if {$terms eq ""} { otrfold::fail [dict get $t where] "no leg size fits [dict get $t name]" }
        lappend constraints "size_lo_$k: [join $terms { + }] >= [dict get $t min]"
        lappend constraints "size_hi_$k: [join $terms { + }] <= [dict get $t max]"
        incr k
    }

    foreach row $rows {
        set legs {}
        set breaks {}
        set uses {}
        foreach s [otrfold::sizes $problem $row] {
            # (2) net degree parity
            set odd {}
            set m 0
            foreach net $nets {
                set terms {}
                set k 0
                foreach t $ts {
                    if {[dict get $t row] eq $row && [otrfold::most_legs $t $s] > 0} {
                        set ends [expr {([dict get $t source] eq $net) + ([dict get $t drain] eq $net)}]
                        if {$ends > 0} { lappend terms "$ends l_${k}_$s" }
                    }
                    incr k
                }
                if {$terms ne ""} {
                    lappend constraints "par_${row}_${s}_$m: [join $terms { + }] - 2 i_${m}_${row}_$s - o_${m}_${row}_$s = 0"
                    lappend general i_${m}_${row}_$s
                    lappend binary o_${m}_${row}_$s
                    lappend odd o_${m}_${row}_$s
                }
                incr m
            }
            if {$odd eq ""} continue
            # (3), (4) semi-Eulerian breaks
            lappend constraints "brk_${row}_$s: 2 b_${row}_$s - [join $odd { - }] >= -2"
            lappend general b_${row}_$s
            lappend breaks b_${row}_$s
            # (5) sizes in use
            set k 0
            foreach t $ts {
                if {[dict get $t row] eq $row && [otrfold::most_legs $t $s] > 0} {
                    lappend constraints "use_${k}_$s: l_${k}_$s - [otrfold::most_legs $t $s] u_${row}_$s <= 0"
                    lappend legs l_${k}_$s
                }
                incr k
            }
            lappend binary u_${row}_$s
            lappend uses u_${row}_$s
            # greatest size for the budget
            if {[dict get $problem budget] ne ""} {
                lappend constraints "max_${row}_$s: x_$row - $s u_${row}_$s >= 0"
            }
            # net groups, gates included
            if {$wire} {
                set m 0
                foreach net $nets {
                    set k 0
                    set touched 0
                    foreach t $ts {
                        if {[dict get $t row] eq $row && [otrfold::most_legs $t $s] > 0
                            && $net in [list [dict get $t source] [dict get $t drain] [dict get $t gate]]} {
                            lappend constraints "grp_${m}_${row}_${s}_$k: l_${k}_$s - [otrfold::most_legs $t $s] g_${m}_${row}_$s <= 0"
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
        # (8) area covers every row
        set terms [concat $legs [lmap b $breaks { expr {"$same $b"} }] [lmap u $uses { expr {"$diff $u"} }]]
        lappend constraints "row_$row: area - [join $terms { - }] >= -$diff"
        if {[dict get $problem budget] ne ""} { lappend general x_$row }
    }
    if {[dict get $problem budget] ne ""} {
        lappend constraints "budget: [join [lmap row $rows { expr {"x_$row"} }] { + }] <= [dict get $problem budget]"
    }

    foreach cut $cuts {
        lassign $cut kind data
        switch -- $kind {
            area {
                lappend constraints "cut_area_[llength $constraints]: area <= $data"
            }
            pattern {
                lassign $data row s pattern exact tag
                # z is 1 whenever every l(., row, s) equals the pattern, and
                # then the breaks of G(row, s) must reach their exact count.
                set flags {}
                dict for {k value} $pattern {
                    set most [otrfold::most_legs [lindex $ts $k] $s]
                    set l l_${k}_$s
                    lappend constraints "${tag}_up_$k: $l - $most ${tag}_u_$k <= $value"
                    lappend constraints "${tag}_upl_$k: $l - [expr {$value + 1}] ${tag}_u_$k >= 0"
                    lappend binary ${tag}_u_$k
                    lappend flags ${tag}_u_$k
                    if {$value > 0} {
                        lappend constraints "${tag}_dn_$k: $l + $value ${tag}_d_$k >= $value"
                        lappend constraints "${tag}_dnl_$k: $l + [expr {$most - $value + 1}] ${tag}_d_$k <= [expr {$most}]"
                        lappend constraints "${tag}_one_$k: ${tag}_u_$k + ${tag}_d_$k <= 1"
                        lappend binary ${tag}_d_$k
                        lappend flags ${tag}_d_$k
                    }
                }
                lappend binary ${tag}_z
                lappend constraints "${tag}_z: ${tag}_z + [join $flags { + }] >= 1"
                lappend constraints "${tag}_b: b_${row}_$s - $exact ${tag}_z >= 0"
            }
        }
    }

    # The wire term is scaled to stay below one slot, because it must only
    # break ties between foldings of equal area.
    set objective "area"
    if {$wire} {
        set bound [expr {$alpha * [otrfold::legs_bound $problem] + $beta * [llength $global]}]
        set gamma [expr {1.0 / (1.0 + $bound)}]
        set cw [concat [lmap v $local { format "%.12g %s" [expr {$gamma * $alpha}] $v }] \
                       [lmap v $global { format "%.12g %s" [expr {$gamma * $beta}] $v }]]
        set objective "area + [join $cw { + }]"
    }
    set lines [list "\\ otrfold model" "Minimize" " obj: $objective" "Subject To"]
    foreach c $constraints { lappend lines " $c" }
    lappend lines "Bounds" " area >= 0" {*}[lmap b $bounds { expr {" $b"} }]
    lappend lines "General" " [join [lsort -unique $general] { }]"
    lappend lines "Binary" " [join [lsort -unique $binary] { }]" "End"
    return [join $lines \n]
}

proc otrfold::legs_bound {problem} {
    set total 0
    foreach t [dict get $problem transistors] {
        set least [lindex [dict get $problem sizes [dict get $t row]] 0]
        incr total [otrfold::most_legs $t $least]
    }
    return $total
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
    return [otrfold::read_solution $solution]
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
    if {$at < 0 || [string trim [lindex $lines [expr {$at + 1}]]] ne "Feasible"} {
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

# Exact slots of every row
proc otrfold::exact {problem legs} {
    set rows [dict create]
    foreach row [dict get $problem rows] {
        set slots 0
        set used 0
        foreach s [otrfold::sizes $problem $row] {
            set g [otrfold::graph $problem $legs $row $s]
            if {[dict get $g legs] == 0} continue
            incr used
            incr slots [expr {[dict get $g legs] + [dict get $problem same] * [dict get $g breaks]}]
        }
        if {$used > 1} { incr slots [expr {[dict get $problem diff] * ($used - 1)}] }
        dict set rows $row $slots
    }
    return [dict create rows $rows area [tcl::mathfunc::max {*}[dict values $rows]]]
}

# Cuts for underestimated breaks
proc otrfold::pattern_cuts {problem legs values serial} {
    set cuts {}
    foreach row [dict get $problem rows] {
        foreach s [otrfold::sizes $problem $row] {
            set g [otrfold::graph $problem $legs $row $s]
            if {[dict get $g legs] == 0} continue
            set estimate [expr {[dict exists $values b_${row}_$s] ? round([dict get $values b_${row}_$s]) : 0}]
            if {[dict get $g breaks] <= $estimate} continue
            set pattern [dict create]
            set k 0
            foreach t [dict get $problem transistors] {
                if {[dict get $t row] eq $row && [otrfold::most_legs $t $s] > 0} {
                    set n [expr {[dict exists [dict get $legs $k] $s] ? [dict get [dict get $legs $k] $s] : 0}]
                    dict set pattern $k $n
                }
                incr k
            }
            lappend cuts [list pattern [list $row $s $pattern [dict get $g breaks] c[incr serial]_${row}_$s]]
        }
    }
    return $cuts
}

# Algorithm 1 with correction cuts
proc otrfold::fold {problem folder} {
    variable iterations
    set cuts {}
    set best ""
    set best_area ""
    set state limit
    set serial 0
    for {set n 1} {$n <= $iterations} {incr n} {
        lassign [otrfold::solve [otrfold::model $problem $cuts] [file join $folder iteration$n]] status values
        if {$status eq "infeasible"} {
            if {$best eq ""} { error "no folding meets the intervals and sizes" {} OTRFOLD }
            set state optimal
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
        if {$status eq "limit"} { set state limit; break }
        # lower bound met
        if {$estimate == $exact} { set state optimal; break }
        set found [otrfold::pattern_cuts $problem $legs $values $serial]
        incr serial [llength $found]
        set cuts [concat $cuts $found [list [list area [expr {$best_area - 1}]]]]
    }
    return [list $best $best_area $state [expr {min($n, $iterations)}]]
}

# CHAINS
# Extra edges pair the odd nodes of G(row, s), an Euler walk covers each
# component, and cutting the walk at the extra edges leaves a minimum trail
# cover. Trails and sizes are separated by breaks.

proc otrfold::chains {problem legs} {
    set ts [dict get $problem transistors]
    set rows [dict create]
    foreach row [dict get $problem rows] {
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
    set used [dict create]
    set stack [list [list $start ""]]
    set path {}
    while {[llength $stack]} {
        lassign [lindex $stack end] node via
        set next ""
        foreach pair [dict get $adjacent $node] {
            if {![dict exists $used [lindex $pair 0]]} { set next $pair; break }
        }
        if {$next eq ""} {
            lappend path [list $node $via]
            set stack [lrange $stack 0 end-1]
        } else {
            dict set used [lindex $next 0] 1
            lappend stack [list [lindex $next 1] [lindex $next 0]]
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

proc otrfold::describe {problem legs} {
    set lines {}
    set k 0
    foreach t [dict get $problem transistors] {
        set parts {}
        foreach {s count} [lsort -stride 2 -integer -index 0 [dict get $legs $k]] {
            lappend parts ${count}x$s
        }
        lappend lines "fold [dict get $t name] [join $parts { }]"
        incr k
    }
    return $lines
}

proc otrfold::fold_text {cell rows source} {
    set lines [list "# $cell fold, generated by otrfold from $source" "cell $cell"]
    foreach row {n p} {
        set greatest 0
        foreach slot [dict get $rows $row] {
            if {[lindex $slot 0] eq "leg"} { set greatest [expr {max($greatest, [lindex $slot 2])}] }
        }
        lappend lines "max $row $greatest"
    }
    foreach row {n p} {
        lappend lines "" "row $row"
        foreach slot [dict get $rows $row] { lappend lines [join $slot { }] }
    }
    return [join $lines \n]
}
