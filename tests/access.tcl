# openroad -no_init -exit tests/access.tcl, with CELL, LEF, SITES and ORIENT
# in the environment. Places CELL in orientation ORIENT at every offset of
# its sites against the routing tracks (7 in x, 8 in y) and runs the
# detailed router's pin access; a placement without an access pattern is
# named in a DRT-0087 warning.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set cell $::env(CELL)
set orient $::env(ORIENT)

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(SITES)
read_lef $::env(LEF)

set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech] top]
set block [odb::dbBlock_create $chip top]
$block setDefUnits 1000
set master [$db findMaster $cell]
if {$master eq "NULL"} { error "access.tcl: no cell $cell in $::env(LEF)" }

# A site is 480 nm against a Metal2 pitch of 420 nm, so seven sites take
# every offset in x. Rows 11.34 um apart take all eight offsets against the
# 480 nm Metal1 and Metal3 pitch, for single and double rows alike.
set step_x [expr {480 + 24 * 420}]
set step_y [expr {3 * 3780}]
$block setDieArea [odb::new_Rect 0 0 [expr {20160 + 8 * $step_x}] [expr {22680 + 9 * $step_y}]]
for {set row 0} {$row < 8} {incr row} {
    for {set k 0} {$k < 7} {incr k} {
        set inst [odb::dbInst_create $block $master at_${row}_$k]
        $inst setOrient $orient
        $inst setLocation [expr {20160 + $k * $step_x}] [expr {22680 + $row * $step_y}]
        $inst setPlacementStatus FIRM
        foreach term [$master getMTerms] {
            if {[$term getSigType] in {POWER GROUND}} continue
            set net [odb::dbNet_create $block n_${row}_${k}_[$term getName]]
            [$inst findITerm [$term getName]] connect $net
        }
    }
}

source $platform/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5
if {[catch {pin_access} message]} {
    puts "access: $message"
} else {
    puts "access: every placement has a pattern"
}
