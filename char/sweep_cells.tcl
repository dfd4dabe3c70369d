# Output-stage designs and sweep points, for make supply-sweep. Widths are
# whole tracks (0.18 um); the engine folds each point into real legs.
if {[info procs ::sweep::design] eq ""} {
    source [file join [file dirname [file normalize [info script]]] sweep.tcl]
}

# otr_einvn_4. The stack order is set per stack: "data" puts the data
# device (gate A) at Z and the enable device at the rail, "enable" the
# reverse. A shaping option moves some n tracks onto a later gate:
#   tg K      K tracks of the n data device gated by a copy of A through a
#             transmission gate of 2-track devices with gates on the rails,
#             charged by A's driver and quiet on the cell's rails
#   pass K    as tg K through an n pass device alone, which lifts the copy
#             to VDD less its threshold
#   inv K     K tracks of the n enable device gated by a second enable
#             inverter of 2-track devices, whose p charges them from VDD
#             and draws nothing from VSS at the falling edge's peak

proc sweep::einvn {p} {
    dict with p {}
    set t [list [list N0 TE TE_B VSS n $inv_n] [list P0 TE TE_B VDD p $inv_p]]
    foreach {type rail mid en_gate data_w en_w order} [list \
            n VSS nmid TE $n_data $n_en $n_order p VDD pmid TE_B $p_data $p_en $p_order] {
        set up [string toupper $type]
        if {$order eq "data"} {
            lappend t [list ${up}1 Z A $mid $type $data_w] [list ${up}2 $mid $en_gate $rail $type $en_w]
        } elseif {$order eq "enable"} {
            lappend t [list ${up}1 Z $en_gate $mid $type $en_w] [list ${up}2 $mid A $rail $type $data_w]
        } else {
            error "stack order '$order' is neither data nor enable"
        }
    }
    switch -- [lindex $shape 0] {
        none {}
        tg {
            set data [expr {$n_order eq "data" ? "N1" : "N2"}]
            set t [sweep::split_gate $t $data [lindex $shape 1] AL L]
            lappend t [list TN AL VDD A n 2] [list TP AL VSS A p 2]
        }
        pass {
            set data [expr {$n_order eq "data" ? "N1" : "N2"}]
            set t [sweep::split_gate $t $data [lindex $shape 1] AL L]
            lappend t [list TN AL VDD A n 2]
        }
        inv {
            set en [expr {$n_order eq "data" ? "N2" : "N1"}]
            set t [sweep::split_gate $t $en [lindex $shape 1] TEL L]
            lappend t [list N0L TEL TE_B VSS n 2] [list P0L TEL TE_B VDD p 2]
        }
        default { error "unknown shaping '$shape'" }
    }
    return $t
}

# otr_mux2_2. Shaping moves K tracks of the output n device onto a copy of
# xb through a transmission gate (tg K) or an n pass device alone (pass K),
# both of 2 tracks with gates on the rails; xb's first stage charges it
# through VDD, so neither draws from VSS at the falling edge's peak.

proc sweep::mux {p} {
    dict with p {}
    set t [list [list N0 Sb S VSS n $inv_n] [list P0 Sb S VDD p $inv_p] \
        [list N2 na0 Sb VSS n $n1] [list N1 xb A0 na0 n $n1] \
        [list N4 na1 S VSS n $n1] [list N3 xb A1 na1 n $n1] \
        [list P1 pa0 S VDD p $p1] [list P2 xb A0 pa0 p $p1] \
        [list P3 pa1 Sb VDD p $p1] [list P4 xb A1 pa1 p $p1] \
        [list N5 X xb VSS n $out_n] [list P5 X xb VDD p $out_p]]
    switch -- [lindex $shape 0] {
        none {}
        tg {
            set t [sweep::split_gate $t N5 [lindex $shape 1] xl L]
            lappend t [list TN xl VDD xb n 2] [list TP xl VSS xb p 2]
        }
        pass {
            set t [sweep::split_gate $t N5 [lindex $shape 1] xl L]
            lappend t [list TN xl VDD xb n 2]
        }
        default { error "unknown shaping '$shape'" }
    }
    return $t
}

# POINTS
# The base of each design is the drawn cell. Widths go two whole-track steps
# below and one above it where the template has those legs: the enable
# inverter's p of otr_einvn_4 is at the least leg and the first stage n of
# otr_mux2_2 one track above it.

sweep::design otr_einvn_4 -devices sweep::einvn -input A -inverting 1 -static {TE_B 0} \
    -base {p_order enable n_order enable p_en 30 p_data 25 n_en 20 n_data 20 inv_p 2 inv_n 4 shape none} \
    -points {
    drawn      {}                                        "the drawn cell"
    release2   {p_order data n_order data p_data 30 p_en 25 inv_p 5} "release 2: data devices at Z, enable inverter p 5"
    data_at_z  {p_order data n_order data p_data 30 p_en 25} "data devices at Z in both stacks"
    p_only     {n_order data}                            "enable device at Z in the p stack alone"
    tg_4       {shape {tg 4}}                            "4 n data tracks behind a transmission gate"
    tg_8       {shape {tg 8}}                            "8 n data tracks behind a transmission gate"
    pass_4     {shape {pass 4}}                          "4 n data tracks behind an n pass device"
    inv_8      {shape {inv 8}}                           "8 n enable tracks on a second enable inverter"
} -steps {
    p_en       "p enable device"    {20 25 35}
    p_data     "p data device"      {15 20 30}
    n_en       "n enable device"    {16 18 24}
    n_data     "n data device"      {16 18 24}
    inv_p      "enable inverter p"  {3 4}
}

sweep::design otr_mux2_2 -devices sweep::mux -input A0 -inverting 0 -static {A1 0 S 0} \
    -base {out_p 13 out_n 9 n1 3 p1 5 inv_p 5 inv_n 3 shape none} \
    -points {
    drawn      {}                                        "the drawn cell"
    release2   {out_p 15 p1 6}                           "release 2: output p 15, first stage p 6"
    tg_3       {shape {tg 3}}                            "3 output n tracks behind a transmission gate"
    tg_6       {shape {tg 6}}                            "6 output n tracks behind a transmission gate"
    pass_3     {shape {pass 3}}                          "3 output n tracks behind an n pass device"
} -steps {
    out_p      "output p"           {11 12 14}
    out_n      "output n"           {7 8 12}
    n1         "first stage n"      {2 4}
    p1         "first stage p"      {3 4 6}
    inv_p      "select inverter p"  {3 4}
}
