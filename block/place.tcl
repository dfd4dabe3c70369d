# Two receiver buffers are fixed with their merged columns under the core's
# VDD strap, one in a double row as placed and one in a flipped double row,
# so that the strap's via stacks land on their middle rails.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]

# STRAP
set strap ""
foreach net [$block getNets] {
    if {[$net getName] ne "VDD"} continue
    foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
            if {[$wire isVia] || [[$wire getTechLayer] getName] ne "TopMetal1"} continue
            if {[$wire xMin] > [$core xMin] && [$wire xMax] < [$core xMax]} { set strap $wire }
        }
    }
}
if {$strap eq ""} { error "place.tcl: no VDD strap on TopMetal1 inside the core" }

# DOUBLE ROWS
set rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "otr_DoubleSite"} { lappend rows $row }
}
if {[llength $rows] < 2} { error "place.tcl: [llength $rows] rows of otr_DoubleSite" }
set rows [lsort -command {apply {{a b} { expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $rows]

# Slots 4 to 11 of otr_ebufn_8 hold the merged strip, centred 3.825 um from
# the cell's left edge.
set site [expr {round(0.48 * $dbu)}]
set centre [expr {([$strap xMin] + [$strap xMax]) / 2}]
set x0 [lindex [[lindex $rows 0] getOrigin] 0]
set x [expr {$x0 + round((($centre - round(3.825 * $dbu)) - $x0) / double($site)) * $site}]

foreach name {drive_rx0 drive_rx1} row [lrange $rows 0 1] {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "place.tcl: no instance $name" }
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
    puts "place.tcl: $name at [expr {$x / double($dbu)}] [expr {[lindex [$row getOrigin] 1] / double($dbu)}] [$row getOrient]"
}
