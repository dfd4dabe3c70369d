* Z capacitance of otr_ebufn_8 with TE_B high against sg13g2_ebufn_8
* Written by char/supply.tcl; do not edit.

vdd vdd 0 {vdd}
vss vss 0 0
vte_b te_b 0 {vdd}
va_0 a_0 0 0
va_1 a_1 0 {vdd}
vz_ours_a0_rise z_ours_a0_rise 0 pwl(0 0 0.5n 0 0.661n {vdd})
xours_a0_rise z_ours_a0_rise a_0 te_b vdd vss otr_ebufn_8
vz_ours_a0_fall z_ours_a0_fall 0 pwl(0 {vdd} 0.5n {vdd} 0.661n 0)
xours_a0_fall z_ours_a0_fall a_0 te_b vdd vss otr_ebufn_8
vz_ours_a1_rise z_ours_a1_rise 0 pwl(0 0 0.5n 0 0.661n {vdd})
xours_a1_rise z_ours_a1_rise a_1 te_b vdd vss otr_ebufn_8
vz_ours_a1_fall z_ours_a1_fall 0 pwl(0 {vdd} 0.5n {vdd} 0.661n 0)
xours_a1_fall z_ours_a1_fall a_1 te_b vdd vss otr_ebufn_8
vz_kit_a0_rise z_kit_a0_rise 0 pwl(0 0 0.5n 0 0.661n {vdd})
xkit_a0_rise z_kit_a0_rise a_0 te_b vdd vss sg13g2_ebufn_8
vz_kit_a0_fall z_kit_a0_fall 0 pwl(0 {vdd} 0.5n {vdd} 0.661n 0)
xkit_a0_fall z_kit_a0_fall a_0 te_b vdd vss sg13g2_ebufn_8
vz_kit_a1_rise z_kit_a1_rise 0 pwl(0 0 0.5n 0 0.661n {vdd})
xkit_a1_rise z_kit_a1_rise a_1 te_b vdd vss sg13g2_ebufn_8
vz_kit_a1_fall z_kit_a1_fall 0 pwl(0 {vdd} 0.5n {vdd} 0.661n 0)
xkit_a1_fall z_kit_a1_fall a_1 te_b vdd vss sg13g2_ebufn_8

.control
tran 1p 3.25n 0 4.9p
meas tran ours_a0_rise_int integ i(vz_ours_a0_rise) from=0n to=3n
meas tran ours_a0_rise_rest find i(vz_ours_a0_rise) at=2.99n
meas tran ours_a0_rise_before find v(z_ours_a0_rise) at=0.4n
meas tran ours_a0_rise_after find v(z_ours_a0_rise) at=2.99n
let ours_a0_rise_ff = 1e15*abs(ours_a0_rise_int - ours_a0_rise_rest*3e-9)/abs(ours_a0_rise_after - ours_a0_rise_before)
meas tran ours_a0_fall_int integ i(vz_ours_a0_fall) from=0n to=3n
meas tran ours_a0_fall_rest find i(vz_ours_a0_fall) at=2.99n
meas tran ours_a0_fall_before find v(z_ours_a0_fall) at=0.4n
meas tran ours_a0_fall_after find v(z_ours_a0_fall) at=2.99n
let ours_a0_fall_ff = 1e15*abs(ours_a0_fall_int - ours_a0_fall_rest*3e-9)/abs(ours_a0_fall_after - ours_a0_fall_before)
meas tran ours_a1_rise_int integ i(vz_ours_a1_rise) from=0n to=3n
meas tran ours_a1_rise_rest find i(vz_ours_a1_rise) at=2.99n
meas tran ours_a1_rise_before find v(z_ours_a1_rise) at=0.4n
meas tran ours_a1_rise_after find v(z_ours_a1_rise) at=2.99n
let ours_a1_rise_ff = 1e15*abs(ours_a1_rise_int - ours_a1_rise_rest*3e-9)/abs(ours_a1_rise_after - ours_a1_rise_before)
meas tran ours_a1_fall_int integ i(vz_ours_a1_fall) from=0n to=3n
meas tran ours_a1_fall_rest find i(vz_ours_a1_fall) at=2.99n
meas tran ours_a1_fall_before find v(z_ours_a1_fall) at=0.4n
meas tran ours_a1_fall_after find v(z_ours_a1_fall) at=2.99n
let ours_a1_fall_ff = 1e15*abs(ours_a1_fall_int - ours_a1_fall_rest*3e-9)/abs(ours_a1_fall_after - ours_a1_fall_before)
meas tran kit_a0_rise_int integ i(vz_kit_a0_rise) from=0n to=3n
meas tran kit_a0_rise_rest find i(vz_kit_a0_rise) at=2.99n
meas tran kit_a0_rise_before find v(z_kit_a0_rise) at=0.4n
meas tran kit_a0_rise_after find v(z_kit_a0_rise) at=2.99n
let kit_a0_rise_ff = 1e15*abs(kit_a0_rise_int - kit_a0_rise_rest*3e-9)/abs(kit_a0_rise_after - kit_a0_rise_before)
meas tran kit_a0_fall_int integ i(vz_kit_a0_fall) from=0n to=3n
meas tran kit_a0_fall_rest find i(vz_kit_a0_fall) at=2.99n
meas tran kit_a0_fall_before find v(z_kit_a0_fall) at=0.4n
meas tran kit_a0_fall_after find v(z_kit_a0_fall) at=2.99n
let kit_a0_fall_ff = 1e15*abs(kit_a0_fall_int - kit_a0_fall_rest*3e-9)/abs(kit_a0_fall_after - kit_a0_fall_before)
meas tran kit_a1_rise_int integ i(vz_kit_a1_rise) from=0n to=3n
meas tran kit_a1_rise_rest find i(vz_kit_a1_rise) at=2.99n
meas tran kit_a1_rise_before find v(z_kit_a1_rise) at=0.4n
meas tran kit_a1_rise_after find v(z_kit_a1_rise) at=2.99n
let kit_a1_rise_ff = 1e15*abs(kit_a1_rise_int - kit_a1_rise_rest*3e-9)/abs(kit_a1_rise_after - kit_a1_rise_before)
meas tran kit_a1_fall_int integ i(vz_kit_a1_fall) from=0n to=3n
meas tran kit_a1_fall_rest find i(vz_kit_a1_fall) at=2.99n
meas tran kit_a1_fall_before find v(z_kit_a1_fall) at=0.4n
meas tran kit_a1_fall_after find v(z_kit_a1_fall) at=2.99n
let kit_a1_fall_ff = 1e15*abs(kit_a1_fall_int - kit_a1_fall_rest*3e-9)/abs(kit_a1_fall_after - kit_a1_fall_before)
compose ours_all values $&ours_a0_rise_ff $&ours_a0_fall_ff $&ours_a1_rise_ff $&ours_a1_fall_ff
let ours_ff = maximum(ours_all)
compose kit_all values $&kit_a0_rise_ff $&kit_a0_fall_ff $&kit_a1_rise_ff $&kit_a1_fall_ff
let kit_ff = maximum(kit_all)
echo "ours_a0_rise_ff = $&ours_a0_rise_ff"
echo "ours_a0_fall_ff = $&ours_a0_fall_ff"
echo "ours_a1_rise_ff = $&ours_a1_rise_ff"
echo "ours_a1_fall_ff = $&ours_a1_fall_ff"
echo "kit_a0_rise_ff = $&kit_a0_rise_ff"
echo "kit_a0_fall_ff = $&kit_a0_fall_ff"
echo "kit_a1_rise_ff = $&kit_a1_rise_ff"
echo "kit_a1_fall_ff = $&kit_a1_fall_ff"
echo "ours_ff = $&ours_ff"
echo "kit_ff = $&kit_ff"
let ratio = ours_ff/kit_ff
echo "ratio = $&ratio"
quit
.endc
.end
