# tclsh block/netlist.tcl OUT.v
# Gate-level netlist of the bus-select slice. Yosys cannot take it, because
# ORFS ends synthesis with check -assert, which fails on a bus net with two
# tri-state drivers.

set bits 4
set path [lindex $argv 0]
if {$path eq ""} {
    puts stderr "usage: tclsh block/netlist.tcl OUT.v"
    exit 2
}

set ports {clk rst_n sel_a_d sel_b_d owner_d rx_off_d}
set decl {
    "  input clk, rst_n, sel_a_d, sel_b_d, owner_d, rx_off_d;"
}
foreach name {a0 a1 b0 b1} {
    lappend ports $name
    lappend decl "  input \[[expr {$bits - 1}]:0\] $name;"
}
lappend ports q rx
lappend decl "  output \[[expr {$bits - 1}]:0\] q, rx;"
lappend decl "  wire sel_a, sel_b, owner, owner_b, rx_off;"
lappend decl "  wire \[[expr {$bits - 1}]:0\] ma, mb, bus;"

set cells {}
proc cell {type name pins} {
    set connections [lmap {pin net} $pins { format ".%s(%s)" $pin $net }]
    lappend ::cells "  $type $name ([join $connections {, }]);"
}

# SELECT AND OWNER REGISTERS
cell sg13g2_dfrbpq_1 sel_a_reg {CLK clk D sel_a_d RESET_B rst_n Q sel_a}
cell sg13g2_dfrbpq_1 sel_b_reg {CLK clk D sel_b_d RESET_B rst_n Q sel_b}
cell sg13g2_dfrbpq_1 owner_reg {CLK clk D owner_d RESET_B rst_n Q owner}
cell sg13g2_dfrbpq_1 rx_off_reg {CLK clk D rx_off_d RESET_B rst_n Q rx_off}

# DECODER
# Driver a is on while owner is low and driver b while it is high, so one
# driver per bit is enabled at a time.
cell sg13g2_inv_1 owner_inv {A owner Y owner_b}

# BUS
# Each bit has two inverting tri-state drivers, each fed by a multiplexer.
for {set i 0} {$i < $bits} {incr i} {
    cell otr_mux2_2 mux_a$i [list A0 a0\[$i\] A1 a1\[$i\] S sel_a X ma\[$i\]]
    cell otr_mux2_2 mux_b$i [list A0 b0\[$i\] A1 b1\[$i\] S sel_b X mb\[$i\]]
    cell otr_einvn_4 drive_a$i [list A ma\[$i\] TE_B owner Z bus\[$i\]]
    cell otr_einvn_4 drive_b$i [list A mb\[$i\] TE_B owner_b Z bus\[$i\]]
    cell sg13g2_dfrbpq_1 q_reg$i [list CLK clk D bus\[$i\] RESET_B rst_n Q q\[$i\]]
}

# RECEIVER SIDE
# The strong buffers carry the bus out to the receiver front end, and let go
# of rx while rx_off is set.
for {set i 0} {$i < $bits} {incr i} {
    cell otr_ebufn_8 drive_rx$i [list A bus\[$i\] TE_B rx_off Z rx\[$i\]]
}

set f [open $path w]
puts $f "// bus_select, written by block/netlist.tcl"
puts $f "module bus_select ([join $ports {, }]);"
puts $f [join $decl \n]
puts $f [join $cells \n]
puts $f "endmodule"
close $f
