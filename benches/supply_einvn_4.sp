* Supply current of otr_einvn_4 against sg13g2_einvn_4, each output edge at 10 and 39 fF per unit of drive
* Written by char/supply.tcl; do not edit.

* INPUTS
va a 0 pwl(0 0 0.5n 0 0.661n {vdd} 3.5n {vdd} 3.661n 0 9.5n 0 9.661n {vdd} 18.5n {vdd} 18.661n 0)
vte_b te_b 0 pwl(0 0 6.5n 0 6.661n {vdd} 12.5n {vdd} 12.661n 0 15.5n 0 15.661n {vdd} 21.5n {vdd} 21.661n 0)
vhold_g hold_g 0 pwl(0 0 9n 0 9.05n 10.0 11.45n 10.0 11.5n 0 18n 0 18.05n 10.0 20.45n 10.0 20.5n 0)
vhold_v hold_v 0 pwl(0 {vdd} 17.9n {vdd} 17.91n 0)

* CELLS
* Each cell has its own supply sources and load.
vdd_ours10 vdd_ours10 0 {vdd}
vss_ours10 vss_ours10 0 0
xours10 z_ours10 a te_b vdd_ours10 vss_ours10 otr_einvn_4
cload_ours10 z_ours10 0 40f
bhold_ours10 z_ours10 0 i=v(hold_g)*(v(z_ours10)-v(hold_v))
vdd_ours39 vdd_ours39 0 {vdd}
vss_ours39 vss_ours39 0 0
xours39 z_ours39 a te_b vdd_ours39 vss_ours39 otr_einvn_4
cload_ours39 z_ours39 0 156f
bhold_ours39 z_ours39 0 i=v(hold_g)*(v(z_ours39)-v(hold_v))
vdd_kit10 vdd_kit10 0 {vdd}
vss_kit10 vss_kit10 0 0
xkit10 z_kit10 a te_b vdd_kit10 vss_kit10 sg13g2_einvn_4
cload_kit10 z_kit10 0 40f
bhold_kit10 z_kit10 0 i=v(hold_g)*(v(z_kit10)-v(hold_v))
vdd_kit39 vdd_kit39 0 {vdd}
vss_kit39 vss_kit39 0 0
xkit39 z_kit39 a te_b vdd_kit39 vss_kit39 sg13g2_einvn_4
cload_kit39 z_kit39 0 156f
bhold_kit39 z_kit39 0 i=v(hold_g)*(v(z_kit39)-v(hold_v))

.control
tran 1p 24.25n 0 4.9p
meas tran ours10_a_rise_vdd_lo min i(vdd_ours10) from=0n to=3n
meas tran ours10_a_rise_vdd_hi max i(vdd_ours10) from=0n to=3n
meas tran ours10_a_rise_vdd_int integ i(vdd_ours10) from=0n to=3n
meas tran ours10_a_rise_vss_hi max i(vss_ours10) from=0n to=3n
meas tran ours10_a_rise_vss_lo min i(vss_ours10) from=0n to=3n
meas tran ours10_a_rise_vss_int integ i(vss_ours10) from=0n to=3n
let ours10_a_rise_vdd_pk = -1e6*ours10_a_rise_vdd_lo
let ours10_a_rise_vdd_rev = 1e6*ours10_a_rise_vdd_hi
let ours10_a_rise_vdd_q = -1e15*ours10_a_rise_vdd_int
let ours10_a_rise_vss_pk = 1e6*ours10_a_rise_vss_hi
let ours10_a_rise_vss_rev = -1e6*ours10_a_rise_vss_lo
let ours10_a_rise_vss_q = 1e15*ours10_a_rise_vss_int
meas tran ours10_a_fall_vdd_lo min i(vdd_ours10) from=3n to=6n
meas tran ours10_a_fall_vdd_hi max i(vdd_ours10) from=3n to=6n
meas tran ours10_a_fall_vdd_int integ i(vdd_ours10) from=3n to=6n
meas tran ours10_a_fall_vss_hi max i(vss_ours10) from=3n to=6n
meas tran ours10_a_fall_vss_lo min i(vss_ours10) from=3n to=6n
meas tran ours10_a_fall_vss_int integ i(vss_ours10) from=3n to=6n
let ours10_a_fall_vdd_pk = -1e6*ours10_a_fall_vdd_lo
let ours10_a_fall_vdd_rev = 1e6*ours10_a_fall_vdd_hi
let ours10_a_fall_vdd_q = -1e15*ours10_a_fall_vdd_int
let ours10_a_fall_vss_pk = 1e6*ours10_a_fall_vss_hi
let ours10_a_fall_vss_rev = -1e6*ours10_a_fall_vss_lo
let ours10_a_fall_vss_q = 1e15*ours10_a_fall_vss_int
meas tran ours10_te_b_rise_z1_vdd_lo min i(vdd_ours10) from=6n to=9n
meas tran ours10_te_b_rise_z1_vdd_hi max i(vdd_ours10) from=6n to=9n
meas tran ours10_te_b_rise_z1_vdd_int integ i(vdd_ours10) from=6n to=9n
meas tran ours10_te_b_rise_z1_vss_hi max i(vss_ours10) from=6n to=9n
meas tran ours10_te_b_rise_z1_vss_lo min i(vss_ours10) from=6n to=9n
meas tran ours10_te_b_rise_z1_vss_int integ i(vss_ours10) from=6n to=9n
let ours10_te_b_rise_z1_vdd_pk = -1e6*ours10_te_b_rise_z1_vdd_lo
let ours10_te_b_rise_z1_vdd_rev = 1e6*ours10_te_b_rise_z1_vdd_hi
let ours10_te_b_rise_z1_vdd_q = -1e15*ours10_te_b_rise_z1_vdd_int
let ours10_te_b_rise_z1_vss_pk = 1e6*ours10_te_b_rise_z1_vss_hi
let ours10_te_b_rise_z1_vss_rev = -1e6*ours10_te_b_rise_z1_vss_lo
let ours10_te_b_rise_z1_vss_q = 1e15*ours10_te_b_rise_z1_vss_int
meas tran ours10_te_b_fall_z0_vdd_lo min i(vdd_ours10) from=12n to=15n
meas tran ours10_te_b_fall_z0_vdd_hi max i(vdd_ours10) from=12n to=15n
meas tran ours10_te_b_fall_z0_vdd_int integ i(vdd_ours10) from=12n to=15n
meas tran ours10_te_b_fall_z0_vss_hi max i(vss_ours10) from=12n to=15n
meas tran ours10_te_b_fall_z0_vss_lo min i(vss_ours10) from=12n to=15n
meas tran ours10_te_b_fall_z0_vss_int integ i(vss_ours10) from=12n to=15n
let ours10_te_b_fall_z0_vdd_pk = -1e6*ours10_te_b_fall_z0_vdd_lo
let ours10_te_b_fall_z0_vdd_rev = 1e6*ours10_te_b_fall_z0_vdd_hi
let ours10_te_b_fall_z0_vdd_q = -1e15*ours10_te_b_fall_z0_vdd_int
let ours10_te_b_fall_z0_vss_pk = 1e6*ours10_te_b_fall_z0_vss_hi
let ours10_te_b_fall_z0_vss_rev = -1e6*ours10_te_b_fall_z0_vss_lo
let ours10_te_b_fall_z0_vss_q = 1e15*ours10_te_b_fall_z0_vss_int
meas tran ours10_te_b_rise_z0_vdd_lo min i(vdd_ours10) from=15n to=18n
meas tran ours10_te_b_rise_z0_vdd_hi max i(vdd_ours10) from=15n to=18n
meas tran ours10_te_b_rise_z0_vdd_int integ i(vdd_ours10) from=15n to=18n
meas tran ours10_te_b_rise_z0_vss_hi max i(vss_ours10) from=15n to=18n
meas tran ours10_te_b_rise_z0_vss_lo min i(vss_ours10) from=15n to=18n
meas tran ours10_te_b_rise_z0_vss_int integ i(vss_ours10) from=15n to=18n
let ours10_te_b_rise_z0_vdd_pk = -1e6*ours10_te_b_rise_z0_vdd_lo
let ours10_te_b_rise_z0_vdd_rev = 1e6*ours10_te_b_rise_z0_vdd_hi
let ours10_te_b_rise_z0_vdd_q = -1e15*ours10_te_b_rise_z0_vdd_int
let ours10_te_b_rise_z0_vss_pk = 1e6*ours10_te_b_rise_z0_vss_hi
let ours10_te_b_rise_z0_vss_rev = -1e6*ours10_te_b_rise_z0_vss_lo
let ours10_te_b_rise_z0_vss_q = 1e15*ours10_te_b_rise_z0_vss_int
meas tran ours10_te_b_fall_z1_vdd_lo min i(vdd_ours10) from=21n to=24n
meas tran ours10_te_b_fall_z1_vdd_hi max i(vdd_ours10) from=21n to=24n
meas tran ours10_te_b_fall_z1_vdd_int integ i(vdd_ours10) from=21n to=24n
meas tran ours10_te_b_fall_z1_vss_hi max i(vss_ours10) from=21n to=24n
meas tran ours10_te_b_fall_z1_vss_lo min i(vss_ours10) from=21n to=24n
meas tran ours10_te_b_fall_z1_vss_int integ i(vss_ours10) from=21n to=24n
let ours10_te_b_fall_z1_vdd_pk = -1e6*ours10_te_b_fall_z1_vdd_lo
let ours10_te_b_fall_z1_vdd_rev = 1e6*ours10_te_b_fall_z1_vdd_hi
let ours10_te_b_fall_z1_vdd_q = -1e15*ours10_te_b_fall_z1_vdd_int
let ours10_te_b_fall_z1_vss_pk = 1e6*ours10_te_b_fall_z1_vss_hi
let ours10_te_b_fall_z1_vss_rev = -1e6*ours10_te_b_fall_z1_vss_lo
let ours10_te_b_fall_z1_vss_q = 1e15*ours10_te_b_fall_z1_vss_int
compose ours10_vdd_all values $&ours10_a_rise_vdd_pk $&ours10_a_fall_vdd_pk $&ours10_te_b_rise_z1_vdd_pk $&ours10_te_b_fall_z0_vdd_pk $&ours10_te_b_rise_z0_vdd_pk $&ours10_te_b_fall_z1_vdd_pk
let ours10_vdd_pk = maximum(ours10_vdd_all)
compose ours10_vss_all values $&ours10_a_rise_vss_pk $&ours10_a_fall_vss_pk $&ours10_te_b_rise_z1_vss_pk $&ours10_te_b_fall_z0_vss_pk $&ours10_te_b_rise_z0_vss_pk $&ours10_te_b_fall_z1_vss_pk
let ours10_vss_pk = maximum(ours10_vss_all)
meas tran ours39_a_rise_vdd_lo min i(vdd_ours39) from=0n to=3n
meas tran ours39_a_rise_vdd_hi max i(vdd_ours39) from=0n to=3n
meas tran ours39_a_rise_vdd_int integ i(vdd_ours39) from=0n to=3n
meas tran ours39_a_rise_vss_hi max i(vss_ours39) from=0n to=3n
meas tran ours39_a_rise_vss_lo min i(vss_ours39) from=0n to=3n
meas tran ours39_a_rise_vss_int integ i(vss_ours39) from=0n to=3n
let ours39_a_rise_vdd_pk = -1e6*ours39_a_rise_vdd_lo
let ours39_a_rise_vdd_rev = 1e6*ours39_a_rise_vdd_hi
let ours39_a_rise_vdd_q = -1e15*ours39_a_rise_vdd_int
let ours39_a_rise_vss_pk = 1e6*ours39_a_rise_vss_hi
let ours39_a_rise_vss_rev = -1e6*ours39_a_rise_vss_lo
let ours39_a_rise_vss_q = 1e15*ours39_a_rise_vss_int
meas tran ours39_a_fall_vdd_lo min i(vdd_ours39) from=3n to=6n
meas tran ours39_a_fall_vdd_hi max i(vdd_ours39) from=3n to=6n
meas tran ours39_a_fall_vdd_int integ i(vdd_ours39) from=3n to=6n
meas tran ours39_a_fall_vss_hi max i(vss_ours39) from=3n to=6n
meas tran ours39_a_fall_vss_lo min i(vss_ours39) from=3n to=6n
meas tran ours39_a_fall_vss_int integ i(vss_ours39) from=3n to=6n
let ours39_a_fall_vdd_pk = -1e6*ours39_a_fall_vdd_lo
let ours39_a_fall_vdd_rev = 1e6*ours39_a_fall_vdd_hi
let ours39_a_fall_vdd_q = -1e15*ours39_a_fall_vdd_int
let ours39_a_fall_vss_pk = 1e6*ours39_a_fall_vss_hi
let ours39_a_fall_vss_rev = -1e6*ours39_a_fall_vss_lo
let ours39_a_fall_vss_q = 1e15*ours39_a_fall_vss_int
meas tran ours39_te_b_rise_z1_vdd_lo min i(vdd_ours39) from=6n to=9n
meas tran ours39_te_b_rise_z1_vdd_hi max i(vdd_ours39) from=6n to=9n
meas tran ours39_te_b_rise_z1_vdd_int integ i(vdd_ours39) from=6n to=9n
meas tran ours39_te_b_rise_z1_vss_hi max i(vss_ours39) from=6n to=9n
meas tran ours39_te_b_rise_z1_vss_lo min i(vss_ours39) from=6n to=9n
meas tran ours39_te_b_rise_z1_vss_int integ i(vss_ours39) from=6n to=9n
let ours39_te_b_rise_z1_vdd_pk = -1e6*ours39_te_b_rise_z1_vdd_lo
let ours39_te_b_rise_z1_vdd_rev = 1e6*ours39_te_b_rise_z1_vdd_hi
let ours39_te_b_rise_z1_vdd_q = -1e15*ours39_te_b_rise_z1_vdd_int
let ours39_te_b_rise_z1_vss_pk = 1e6*ours39_te_b_rise_z1_vss_hi
let ours39_te_b_rise_z1_vss_rev = -1e6*ours39_te_b_rise_z1_vss_lo
let ours39_te_b_rise_z1_vss_q = 1e15*ours39_te_b_rise_z1_vss_int
meas tran ours39_te_b_fall_z0_vdd_lo min i(vdd_ours39) from=12n to=15n
meas tran ours39_te_b_fall_z0_vdd_hi max i(vdd_ours39) from=12n to=15n
meas tran ours39_te_b_fall_z0_vdd_int integ i(vdd_ours39) from=12n to=15n
meas tran ours39_te_b_fall_z0_vss_hi max i(vss_ours39) from=12n to=15n
meas tran ours39_te_b_fall_z0_vss_lo min i(vss_ours39) from=12n to=15n
meas tran ours39_te_b_fall_z0_vss_int integ i(vss_ours39) from=12n to=15n
let ours39_te_b_fall_z0_vdd_pk = -1e6*ours39_te_b_fall_z0_vdd_lo
let ours39_te_b_fall_z0_vdd_rev = 1e6*ours39_te_b_fall_z0_vdd_hi
let ours39_te_b_fall_z0_vdd_q = -1e15*ours39_te_b_fall_z0_vdd_int
let ours39_te_b_fall_z0_vss_pk = 1e6*ours39_te_b_fall_z0_vss_hi
let ours39_te_b_fall_z0_vss_rev = -1e6*ours39_te_b_fall_z0_vss_lo
let ours39_te_b_fall_z0_vss_q = 1e15*ours39_te_b_fall_z0_vss_int
meas tran ours39_te_b_rise_z0_vdd_lo min i(vdd_ours39) from=15n to=18n
meas tran ours39_te_b_rise_z0_vdd_hi max i(vdd_ours39) from=15n to=18n
meas tran ours39_te_b_rise_z0_vdd_int integ i(vdd_ours39) from=15n to=18n
meas tran ours39_te_b_rise_z0_vss_hi max i(vss_ours39) from=15n to=18n
meas tran ours39_te_b_rise_z0_vss_lo min i(vss_ours39) from=15n to=18n
meas tran ours39_te_b_rise_z0_vss_int integ i(vss_ours39) from=15n to=18n
let ours39_te_b_rise_z0_vdd_pk = -1e6*ours39_te_b_rise_z0_vdd_lo
let ours39_te_b_rise_z0_vdd_rev = 1e6*ours39_te_b_rise_z0_vdd_hi
let ours39_te_b_rise_z0_vdd_q = -1e15*ours39_te_b_rise_z0_vdd_int
let ours39_te_b_rise_z0_vss_pk = 1e6*ours39_te_b_rise_z0_vss_hi
let ours39_te_b_rise_z0_vss_rev = -1e6*ours39_te_b_rise_z0_vss_lo
let ours39_te_b_rise_z0_vss_q = 1e15*ours39_te_b_rise_z0_vss_int
meas tran ours39_te_b_fall_z1_vdd_lo min i(vdd_ours39) from=21n to=24n
meas tran ours39_te_b_fall_z1_vdd_hi max i(vdd_ours39) from=21n to=24n
meas tran ours39_te_b_fall_z1_vdd_int integ i(vdd_ours39) from=21n to=24n
meas tran ours39_te_b_fall_z1_vss_hi max i(vss_ours39) from=21n to=24n
meas tran ours39_te_b_fall_z1_vss_lo min i(vss_ours39) from=21n to=24n
meas tran ours39_te_b_fall_z1_vss_int integ i(vss_ours39) from=21n to=24n
let ours39_te_b_fall_z1_vdd_pk = -1e6*ours39_te_b_fall_z1_vdd_lo
let ours39_te_b_fall_z1_vdd_rev = 1e6*ours39_te_b_fall_z1_vdd_hi
let ours39_te_b_fall_z1_vdd_q = -1e15*ours39_te_b_fall_z1_vdd_int
let ours39_te_b_fall_z1_vss_pk = 1e6*ours39_te_b_fall_z1_vss_hi
let ours39_te_b_fall_z1_vss_rev = -1e6*ours39_te_b_fall_z1_vss_lo
let ours39_te_b_fall_z1_vss_q = 1e15*ours39_te_b_fall_z1_vss_int
compose ours39_vdd_all values $&ours39_a_rise_vdd_pk $&ours39_a_fall_vdd_pk $&ours39_te_b_rise_z1_vdd_pk $&ours39_te_b_fall_z0_vdd_pk $&ours39_te_b_rise_z0_vdd_pk $&ours39_te_b_fall_z1_vdd_pk
let ours39_vdd_pk = maximum(ours39_vdd_all)
compose ours39_vss_all values $&ours39_a_rise_vss_pk $&ours39_a_fall_vss_pk $&ours39_te_b_rise_z1_vss_pk $&ours39_te_b_fall_z0_vss_pk $&ours39_te_b_rise_z0_vss_pk $&ours39_te_b_fall_z1_vss_pk
let ours39_vss_pk = maximum(ours39_vss_all)
meas tran kit10_a_rise_vdd_lo min i(vdd_kit10) from=0n to=3n
meas tran kit10_a_rise_vdd_hi max i(vdd_kit10) from=0n to=3n
meas tran kit10_a_rise_vdd_int integ i(vdd_kit10) from=0n to=3n
meas tran kit10_a_rise_vss_hi max i(vss_kit10) from=0n to=3n
meas tran kit10_a_rise_vss_lo min i(vss_kit10) from=0n to=3n
meas tran kit10_a_rise_vss_int integ i(vss_kit10) from=0n to=3n
let kit10_a_rise_vdd_pk = -1e6*kit10_a_rise_vdd_lo
let kit10_a_rise_vdd_rev = 1e6*kit10_a_rise_vdd_hi
let kit10_a_rise_vdd_q = -1e15*kit10_a_rise_vdd_int
let kit10_a_rise_vss_pk = 1e6*kit10_a_rise_vss_hi
let kit10_a_rise_vss_rev = -1e6*kit10_a_rise_vss_lo
let kit10_a_rise_vss_q = 1e15*kit10_a_rise_vss_int
meas tran kit10_a_fall_vdd_lo min i(vdd_kit10) from=3n to=6n
meas tran kit10_a_fall_vdd_hi max i(vdd_kit10) from=3n to=6n
meas tran kit10_a_fall_vdd_int integ i(vdd_kit10) from=3n to=6n
meas tran kit10_a_fall_vss_hi max i(vss_kit10) from=3n to=6n
meas tran kit10_a_fall_vss_lo min i(vss_kit10) from=3n to=6n
meas tran kit10_a_fall_vss_int integ i(vss_kit10) from=3n to=6n
let kit10_a_fall_vdd_pk = -1e6*kit10_a_fall_vdd_lo
let kit10_a_fall_vdd_rev = 1e6*kit10_a_fall_vdd_hi
let kit10_a_fall_vdd_q = -1e15*kit10_a_fall_vdd_int
let kit10_a_fall_vss_pk = 1e6*kit10_a_fall_vss_hi
let kit10_a_fall_vss_rev = -1e6*kit10_a_fall_vss_lo
let kit10_a_fall_vss_q = 1e15*kit10_a_fall_vss_int
meas tran kit10_te_b_rise_z1_vdd_lo min i(vdd_kit10) from=6n to=9n
meas tran kit10_te_b_rise_z1_vdd_hi max i(vdd_kit10) from=6n to=9n
meas tran kit10_te_b_rise_z1_vdd_int integ i(vdd_kit10) from=6n to=9n
meas tran kit10_te_b_rise_z1_vss_hi max i(vss_kit10) from=6n to=9n
meas tran kit10_te_b_rise_z1_vss_lo min i(vss_kit10) from=6n to=9n
meas tran kit10_te_b_rise_z1_vss_int integ i(vss_kit10) from=6n to=9n
let kit10_te_b_rise_z1_vdd_pk = -1e6*kit10_te_b_rise_z1_vdd_lo
let kit10_te_b_rise_z1_vdd_rev = 1e6*kit10_te_b_rise_z1_vdd_hi
let kit10_te_b_rise_z1_vdd_q = -1e15*kit10_te_b_rise_z1_vdd_int
let kit10_te_b_rise_z1_vss_pk = 1e6*kit10_te_b_rise_z1_vss_hi
let kit10_te_b_rise_z1_vss_rev = -1e6*kit10_te_b_rise_z1_vss_lo
let kit10_te_b_rise_z1_vss_q = 1e15*kit10_te_b_rise_z1_vss_int
meas tran kit10_te_b_fall_z0_vdd_lo min i(vdd_kit10) from=12n to=15n
meas tran kit10_te_b_fall_z0_vdd_hi max i(vdd_kit10) from=12n to=15n
meas tran kit10_te_b_fall_z0_vdd_int integ i(vdd_kit10) from=12n to=15n
meas tran kit10_te_b_fall_z0_vss_hi max i(vss_kit10) from=12n to=15n
meas tran kit10_te_b_fall_z0_vss_lo min i(vss_kit10) from=12n to=15n
meas tran kit10_te_b_fall_z0_vss_int integ i(vss_kit10) from=12n to=15n
let kit10_te_b_fall_z0_vdd_pk = -1e6*kit10_te_b_fall_z0_vdd_lo
let kit10_te_b_fall_z0_vdd_rev = 1e6*kit10_te_b_fall_z0_vdd_hi
let kit10_te_b_fall_z0_vdd_q = -1e15*kit10_te_b_fall_z0_vdd_int
let kit10_te_b_fall_z0_vss_pk = 1e6*kit10_te_b_fall_z0_vss_hi
let kit10_te_b_fall_z0_vss_rev = -1e6*kit10_te_b_fall_z0_vss_lo
let kit10_te_b_fall_z0_vss_q = 1e15*kit10_te_b_fall_z0_vss_int
meas tran kit10_te_b_rise_z0_vdd_lo min i(vdd_kit10) from=15n to=18n
meas tran kit10_te_b_rise_z0_vdd_hi max i(vdd_kit10) from=15n to=18n
meas tran kit10_te_b_rise_z0_vdd_int integ i(vdd_kit10) from=15n to=18n
meas tran kit10_te_b_rise_z0_vss_hi max i(vss_kit10) from=15n to=18n
meas tran kit10_te_b_rise_z0_vss_lo min i(vss_kit10) from=15n to=18n
meas tran kit10_te_b_rise_z0_vss_int integ i(vss_kit10) from=15n to=18n
let kit10_te_b_rise_z0_vdd_pk = -1e6*kit10_te_b_rise_z0_vdd_lo
let kit10_te_b_rise_z0_vdd_rev = 1e6*kit10_te_b_rise_z0_vdd_hi
let kit10_te_b_rise_z0_vdd_q = -1e15*kit10_te_b_rise_z0_vdd_int
let kit10_te_b_rise_z0_vss_pk = 1e6*kit10_te_b_rise_z0_vss_hi
let kit10_te_b_rise_z0_vss_rev = -1e6*kit10_te_b_rise_z0_vss_lo
let kit10_te_b_rise_z0_vss_q = 1e15*kit10_te_b_rise_z0_vss_int
meas tran kit10_te_b_fall_z1_vdd_lo min i(vdd_kit10) from=21n to=24n
meas tran kit10_te_b_fall_z1_vdd_hi max i(vdd_kit10) from=21n to=24n
meas tran kit10_te_b_fall_z1_vdd_int integ i(vdd_kit10) from=21n to=24n
meas tran kit10_te_b_fall_z1_vss_hi max i(vss_kit10) from=21n to=24n
meas tran kit10_te_b_fall_z1_vss_lo min i(vss_kit10) from=21n to=24n
meas tran kit10_te_b_fall_z1_vss_int integ i(vss_kit10) from=21n to=24n
let kit10_te_b_fall_z1_vdd_pk = -1e6*kit10_te_b_fall_z1_vdd_lo
let kit10_te_b_fall_z1_vdd_rev = 1e6*kit10_te_b_fall_z1_vdd_hi
let kit10_te_b_fall_z1_vdd_q = -1e15*kit10_te_b_fall_z1_vdd_int
let kit10_te_b_fall_z1_vss_pk = 1e6*kit10_te_b_fall_z1_vss_hi
let kit10_te_b_fall_z1_vss_rev = -1e6*kit10_te_b_fall_z1_vss_lo
let kit10_te_b_fall_z1_vss_q = 1e15*kit10_te_b_fall_z1_vss_int
compose kit10_vdd_all values $&kit10_a_rise_vdd_pk $&kit10_a_fall_vdd_pk $&kit10_te_b_rise_z1_vdd_pk $&kit10_te_b_fall_z0_vdd_pk $&kit10_te_b_rise_z0_vdd_pk $&kit10_te_b_fall_z1_vdd_pk
let kit10_vdd_pk = maximum(kit10_vdd_all)
compose kit10_vss_all values $&kit10_a_rise_vss_pk $&kit10_a_fall_vss_pk $&kit10_te_b_rise_z1_vss_pk $&kit10_te_b_fall_z0_vss_pk $&kit10_te_b_rise_z0_vss_pk $&kit10_te_b_fall_z1_vss_pk
let kit10_vss_pk = maximum(kit10_vss_all)
meas tran kit39_a_rise_vdd_lo min i(vdd_kit39) from=0n to=3n
meas tran kit39_a_rise_vdd_hi max i(vdd_kit39) from=0n to=3n
meas tran kit39_a_rise_vdd_int integ i(vdd_kit39) from=0n to=3n
meas tran kit39_a_rise_vss_hi max i(vss_kit39) from=0n to=3n
meas tran kit39_a_rise_vss_lo min i(vss_kit39) from=0n to=3n
meas tran kit39_a_rise_vss_int integ i(vss_kit39) from=0n to=3n
let kit39_a_rise_vdd_pk = -1e6*kit39_a_rise_vdd_lo
let kit39_a_rise_vdd_rev = 1e6*kit39_a_rise_vdd_hi
let kit39_a_rise_vdd_q = -1e15*kit39_a_rise_vdd_int
let kit39_a_rise_vss_pk = 1e6*kit39_a_rise_vss_hi
let kit39_a_rise_vss_rev = -1e6*kit39_a_rise_vss_lo
let kit39_a_rise_vss_q = 1e15*kit39_a_rise_vss_int
meas tran kit39_a_fall_vdd_lo min i(vdd_kit39) from=3n to=6n
meas tran kit39_a_fall_vdd_hi max i(vdd_kit39) from=3n to=6n
meas tran kit39_a_fall_vdd_int integ i(vdd_kit39) from=3n to=6n
meas tran kit39_a_fall_vss_hi max i(vss_kit39) from=3n to=6n
meas tran kit39_a_fall_vss_lo min i(vss_kit39) from=3n to=6n
meas tran kit39_a_fall_vss_int integ i(vss_kit39) from=3n to=6n
let kit39_a_fall_vdd_pk = -1e6*kit39_a_fall_vdd_lo
let kit39_a_fall_vdd_rev = 1e6*kit39_a_fall_vdd_hi
let kit39_a_fall_vdd_q = -1e15*kit39_a_fall_vdd_int
let kit39_a_fall_vss_pk = 1e6*kit39_a_fall_vss_hi
let kit39_a_fall_vss_rev = -1e6*kit39_a_fall_vss_lo
let kit39_a_fall_vss_q = 1e15*kit39_a_fall_vss_int
meas tran kit39_te_b_rise_z1_vdd_lo min i(vdd_kit39) from=6n to=9n
meas tran kit39_te_b_rise_z1_vdd_hi max i(vdd_kit39) from=6n to=9n
meas tran kit39_te_b_rise_z1_vdd_int integ i(vdd_kit39) from=6n to=9n
meas tran kit39_te_b_rise_z1_vss_hi max i(vss_kit39) from=6n to=9n
meas tran kit39_te_b_rise_z1_vss_lo min i(vss_kit39) from=6n to=9n
meas tran kit39_te_b_rise_z1_vss_int integ i(vss_kit39) from=6n to=9n
let kit39_te_b_rise_z1_vdd_pk = -1e6*kit39_te_b_rise_z1_vdd_lo
let kit39_te_b_rise_z1_vdd_rev = 1e6*kit39_te_b_rise_z1_vdd_hi
let kit39_te_b_rise_z1_vdd_q = -1e15*kit39_te_b_rise_z1_vdd_int
let kit39_te_b_rise_z1_vss_pk = 1e6*kit39_te_b_rise_z1_vss_hi
let kit39_te_b_rise_z1_vss_rev = -1e6*kit39_te_b_rise_z1_vss_lo
let kit39_te_b_rise_z1_vss_q = 1e15*kit39_te_b_rise_z1_vss_int
meas tran kit39_te_b_fall_z0_vdd_lo min i(vdd_kit39) from=12n to=15n
meas tran kit39_te_b_fall_z0_vdd_hi max i(vdd_kit39) from=12n to=15n
meas tran kit39_te_b_fall_z0_vdd_int integ i(vdd_kit39) from=12n to=15n
meas tran kit39_te_b_fall_z0_vss_hi max i(vss_kit39) from=12n to=15n
meas tran kit39_te_b_fall_z0_vss_lo min i(vss_kit39) from=12n to=15n
meas tran kit39_te_b_fall_z0_vss_int integ i(vss_kit39) from=12n to=15n
let kit39_te_b_fall_z0_vdd_pk = -1e6*kit39_te_b_fall_z0_vdd_lo
let kit39_te_b_fall_z0_vdd_rev = 1e6*kit39_te_b_fall_z0_vdd_hi
let kit39_te_b_fall_z0_vdd_q = -1e15*kit39_te_b_fall_z0_vdd_int
let kit39_te_b_fall_z0_vss_pk = 1e6*kit39_te_b_fall_z0_vss_hi
let kit39_te_b_fall_z0_vss_rev = -1e6*kit39_te_b_fall_z0_vss_lo
let kit39_te_b_fall_z0_vss_q = 1e15*kit39_te_b_fall_z0_vss_int
meas tran kit39_te_b_rise_z0_vdd_lo min i(vdd_kit39) from=15n to=18n
meas tran kit39_te_b_rise_z0_vdd_hi max i(vdd_kit39) from=15n to=18n
meas tran kit39_te_b_rise_z0_vdd_int integ i(vdd_kit39) from=15n to=18n
meas tran kit39_te_b_rise_z0_vss_hi max i(vss_kit39) from=15n to=18n
meas tran kit39_te_b_rise_z0_vss_lo min i(vss_kit39) from=15n to=18n
meas tran kit39_te_b_rise_z0_vss_int integ i(vss_kit39) from=15n to=18n
let kit39_te_b_rise_z0_vdd_pk = -1e6*kit39_te_b_rise_z0_vdd_lo
let kit39_te_b_rise_z0_vdd_rev = 1e6*kit39_te_b_rise_z0_vdd_hi
let kit39_te_b_rise_z0_vdd_q = -1e15*kit39_te_b_rise_z0_vdd_int
let kit39_te_b_rise_z0_vss_pk = 1e6*kit39_te_b_rise_z0_vss_hi
let kit39_te_b_rise_z0_vss_rev = -1e6*kit39_te_b_rise_z0_vss_lo
let kit39_te_b_rise_z0_vss_q = 1e15*kit39_te_b_rise_z0_vss_int
meas tran kit39_te_b_fall_z1_vdd_lo min i(vdd_kit39) from=21n to=24n
meas tran kit39_te_b_fall_z1_vdd_hi max i(vdd_kit39) from=21n to=24n
meas tran kit39_te_b_fall_z1_vdd_int integ i(vdd_kit39) from=21n to=24n
meas tran kit39_te_b_fall_z1_vss_hi max i(vss_kit39) from=21n to=24n
meas tran kit39_te_b_fall_z1_vss_lo min i(vss_kit39) from=21n to=24n
meas tran kit39_te_b_fall_z1_vss_int integ i(vss_kit39) from=21n to=24n
let kit39_te_b_fall_z1_vdd_pk = -1e6*kit39_te_b_fall_z1_vdd_lo
let kit39_te_b_fall_z1_vdd_rev = 1e6*kit39_te_b_fall_z1_vdd_hi
let kit39_te_b_fall_z1_vdd_q = -1e15*kit39_te_b_fall_z1_vdd_int
let kit39_te_b_fall_z1_vss_pk = 1e6*kit39_te_b_fall_z1_vss_hi
let kit39_te_b_fall_z1_vss_rev = -1e6*kit39_te_b_fall_z1_vss_lo
let kit39_te_b_fall_z1_vss_q = 1e15*kit39_te_b_fall_z1_vss_int
compose kit39_vdd_all values $&kit39_a_rise_vdd_pk $&kit39_a_fall_vdd_pk $&kit39_te_b_rise_z1_vdd_pk $&kit39_te_b_fall_z0_vdd_pk $&kit39_te_b_rise_z0_vdd_pk $&kit39_te_b_fall_z1_vdd_pk
let kit39_vdd_pk = maximum(kit39_vdd_all)
compose kit39_vss_all values $&kit39_a_rise_vss_pk $&kit39_a_fall_vss_pk $&kit39_te_b_rise_z1_vss_pk $&kit39_te_b_fall_z0_vss_pk $&kit39_te_b_rise_z0_vss_pk $&kit39_te_b_fall_z1_vss_pk
let kit39_vss_pk = maximum(kit39_vss_all)
echo "ours10_a_rise_vdd_pk = $&ours10_a_rise_vdd_pk"
echo "ours10_a_rise_vdd_rev = $&ours10_a_rise_vdd_rev"
echo "ours10_a_rise_vdd_q = $&ours10_a_rise_vdd_q"
echo "ours10_a_rise_vss_pk = $&ours10_a_rise_vss_pk"
echo "ours10_a_rise_vss_rev = $&ours10_a_rise_vss_rev"
echo "ours10_a_rise_vss_q = $&ours10_a_rise_vss_q"
echo "ours10_a_fall_vdd_pk = $&ours10_a_fall_vdd_pk"
echo "ours10_a_fall_vdd_rev = $&ours10_a_fall_vdd_rev"
echo "ours10_a_fall_vdd_q = $&ours10_a_fall_vdd_q"
echo "ours10_a_fall_vss_pk = $&ours10_a_fall_vss_pk"
echo "ours10_a_fall_vss_rev = $&ours10_a_fall_vss_rev"
echo "ours10_a_fall_vss_q = $&ours10_a_fall_vss_q"
echo "ours10_te_b_rise_z1_vdd_pk = $&ours10_te_b_rise_z1_vdd_pk"
echo "ours10_te_b_rise_z1_vdd_rev = $&ours10_te_b_rise_z1_vdd_rev"
echo "ours10_te_b_rise_z1_vdd_q = $&ours10_te_b_rise_z1_vdd_q"
echo "ours10_te_b_rise_z1_vss_pk = $&ours10_te_b_rise_z1_vss_pk"
echo "ours10_te_b_rise_z1_vss_rev = $&ours10_te_b_rise_z1_vss_rev"
echo "ours10_te_b_rise_z1_vss_q = $&ours10_te_b_rise_z1_vss_q"
echo "ours10_te_b_fall_z0_vdd_pk = $&ours10_te_b_fall_z0_vdd_pk"
echo "ours10_te_b_fall_z0_vdd_rev = $&ours10_te_b_fall_z0_vdd_rev"
echo "ours10_te_b_fall_z0_vdd_q = $&ours10_te_b_fall_z0_vdd_q"
echo "ours10_te_b_fall_z0_vss_pk = $&ours10_te_b_fall_z0_vss_pk"
echo "ours10_te_b_fall_z0_vss_rev = $&ours10_te_b_fall_z0_vss_rev"
echo "ours10_te_b_fall_z0_vss_q = $&ours10_te_b_fall_z0_vss_q"
echo "ours10_te_b_rise_z0_vdd_pk = $&ours10_te_b_rise_z0_vdd_pk"
echo "ours10_te_b_rise_z0_vdd_rev = $&ours10_te_b_rise_z0_vdd_rev"
echo "ours10_te_b_rise_z0_vdd_q = $&ours10_te_b_rise_z0_vdd_q"
echo "ours10_te_b_rise_z0_vss_pk = $&ours10_te_b_rise_z0_vss_pk"
echo "ours10_te_b_rise_z0_vss_rev = $&ours10_te_b_rise_z0_vss_rev"
echo "ours10_te_b_rise_z0_vss_q = $&ours10_te_b_rise_z0_vss_q"
echo "ours10_te_b_fall_z1_vdd_pk = $&ours10_te_b_fall_z1_vdd_pk"
echo "ours10_te_b_fall_z1_vdd_rev = $&ours10_te_b_fall_z1_vdd_rev"
echo "ours10_te_b_fall_z1_vdd_q = $&ours10_te_b_fall_z1_vdd_q"
echo "ours10_te_b_fall_z1_vss_pk = $&ours10_te_b_fall_z1_vss_pk"
echo "ours10_te_b_fall_z1_vss_rev = $&ours10_te_b_fall_z1_vss_rev"
echo "ours10_te_b_fall_z1_vss_q = $&ours10_te_b_fall_z1_vss_q"
echo "ours10_vdd_pk = $&ours10_vdd_pk"
echo "ours10_vss_pk = $&ours10_vss_pk"
echo "ours39_a_rise_vdd_pk = $&ours39_a_rise_vdd_pk"
echo "ours39_a_rise_vdd_rev = $&ours39_a_rise_vdd_rev"
echo "ours39_a_rise_vdd_q = $&ours39_a_rise_vdd_q"
echo "ours39_a_rise_vss_pk = $&ours39_a_rise_vss_pk"
echo "ours39_a_rise_vss_rev = $&ours39_a_rise_vss_rev"
echo "ours39_a_rise_vss_q = $&ours39_a_rise_vss_q"
echo "ours39_a_fall_vdd_pk = $&ours39_a_fall_vdd_pk"
echo "ours39_a_fall_vdd_rev = $&ours39_a_fall_vdd_rev"
echo "ours39_a_fall_vdd_q = $&ours39_a_fall_vdd_q"
echo "ours39_a_fall_vss_pk = $&ours39_a_fall_vss_pk"
echo "ours39_a_fall_vss_rev = $&ours39_a_fall_vss_rev"
echo "ours39_a_fall_vss_q = $&ours39_a_fall_vss_q"
echo "ours39_te_b_rise_z1_vdd_pk = $&ours39_te_b_rise_z1_vdd_pk"
echo "ours39_te_b_rise_z1_vdd_rev = $&ours39_te_b_rise_z1_vdd_rev"
echo "ours39_te_b_rise_z1_vdd_q = $&ours39_te_b_rise_z1_vdd_q"
echo "ours39_te_b_rise_z1_vss_pk = $&ours39_te_b_rise_z1_vss_pk"
echo "ours39_te_b_rise_z1_vss_rev = $&ours39_te_b_rise_z1_vss_rev"
echo "ours39_te_b_rise_z1_vss_q = $&ours39_te_b_rise_z1_vss_q"
echo "ours39_te_b_fall_z0_vdd_pk = $&ours39_te_b_fall_z0_vdd_pk"
echo "ours39_te_b_fall_z0_vdd_rev = $&ours39_te_b_fall_z0_vdd_rev"
echo "ours39_te_b_fall_z0_vdd_q = $&ours39_te_b_fall_z0_vdd_q"
echo "ours39_te_b_fall_z0_vss_pk = $&ours39_te_b_fall_z0_vss_pk"
echo "ours39_te_b_fall_z0_vss_rev = $&ours39_te_b_fall_z0_vss_rev"
echo "ours39_te_b_fall_z0_vss_q = $&ours39_te_b_fall_z0_vss_q"
echo "ours39_te_b_rise_z0_vdd_pk = $&ours39_te_b_rise_z0_vdd_pk"
echo "ours39_te_b_rise_z0_vdd_rev = $&ours39_te_b_rise_z0_vdd_rev"
echo "ours39_te_b_rise_z0_vdd_q = $&ours39_te_b_rise_z0_vdd_q"
echo "ours39_te_b_rise_z0_vss_pk = $&ours39_te_b_rise_z0_vss_pk"
echo "ours39_te_b_rise_z0_vss_rev = $&ours39_te_b_rise_z0_vss_rev"
echo "ours39_te_b_rise_z0_vss_q = $&ours39_te_b_rise_z0_vss_q"
echo "ours39_te_b_fall_z1_vdd_pk = $&ours39_te_b_fall_z1_vdd_pk"
echo "ours39_te_b_fall_z1_vdd_rev = $&ours39_te_b_fall_z1_vdd_rev"
echo "ours39_te_b_fall_z1_vdd_q = $&ours39_te_b_fall_z1_vdd_q"
echo "ours39_te_b_fall_z1_vss_pk = $&ours39_te_b_fall_z1_vss_pk"
echo "ours39_te_b_fall_z1_vss_rev = $&ours39_te_b_fall_z1_vss_rev"
echo "ours39_te_b_fall_z1_vss_q = $&ours39_te_b_fall_z1_vss_q"
echo "ours39_vdd_pk = $&ours39_vdd_pk"
echo "ours39_vss_pk = $&ours39_vss_pk"
echo "kit10_a_rise_vdd_pk = $&kit10_a_rise_vdd_pk"
echo "kit10_a_rise_vdd_rev = $&kit10_a_rise_vdd_rev"
echo "kit10_a_rise_vdd_q = $&kit10_a_rise_vdd_q"
echo "kit10_a_rise_vss_pk = $&kit10_a_rise_vss_pk"
echo "kit10_a_rise_vss_rev = $&kit10_a_rise_vss_rev"
echo "kit10_a_rise_vss_q = $&kit10_a_rise_vss_q"
echo "kit10_a_fall_vdd_pk = $&kit10_a_fall_vdd_pk"
echo "kit10_a_fall_vdd_rev = $&kit10_a_fall_vdd_rev"
echo "kit10_a_fall_vdd_q = $&kit10_a_fall_vdd_q"
echo "kit10_a_fall_vss_pk = $&kit10_a_fall_vss_pk"
echo "kit10_a_fall_vss_rev = $&kit10_a_fall_vss_rev"
echo "kit10_a_fall_vss_q = $&kit10_a_fall_vss_q"
echo "kit10_te_b_rise_z1_vdd_pk = $&kit10_te_b_rise_z1_vdd_pk"
echo "kit10_te_b_rise_z1_vdd_rev = $&kit10_te_b_rise_z1_vdd_rev"
echo "kit10_te_b_rise_z1_vdd_q = $&kit10_te_b_rise_z1_vdd_q"
echo "kit10_te_b_rise_z1_vss_pk = $&kit10_te_b_rise_z1_vss_pk"
echo "kit10_te_b_rise_z1_vss_rev = $&kit10_te_b_rise_z1_vss_rev"
echo "kit10_te_b_rise_z1_vss_q = $&kit10_te_b_rise_z1_vss_q"
echo "kit10_te_b_fall_z0_vdd_pk = $&kit10_te_b_fall_z0_vdd_pk"
echo "kit10_te_b_fall_z0_vdd_rev = $&kit10_te_b_fall_z0_vdd_rev"
echo "kit10_te_b_fall_z0_vdd_q = $&kit10_te_b_fall_z0_vdd_q"
echo "kit10_te_b_fall_z0_vss_pk = $&kit10_te_b_fall_z0_vss_pk"
echo "kit10_te_b_fall_z0_vss_rev = $&kit10_te_b_fall_z0_vss_rev"
echo "kit10_te_b_fall_z0_vss_q = $&kit10_te_b_fall_z0_vss_q"
echo "kit10_te_b_rise_z0_vdd_pk = $&kit10_te_b_rise_z0_vdd_pk"
echo "kit10_te_b_rise_z0_vdd_rev = $&kit10_te_b_rise_z0_vdd_rev"
echo "kit10_te_b_rise_z0_vdd_q = $&kit10_te_b_rise_z0_vdd_q"
echo "kit10_te_b_rise_z0_vss_pk = $&kit10_te_b_rise_z0_vss_pk"
echo "kit10_te_b_rise_z0_vss_rev = $&kit10_te_b_rise_z0_vss_rev"
echo "kit10_te_b_rise_z0_vss_q = $&kit10_te_b_rise_z0_vss_q"
echo "kit10_te_b_fall_z1_vdd_pk = $&kit10_te_b_fall_z1_vdd_pk"
echo "kit10_te_b_fall_z1_vdd_rev = $&kit10_te_b_fall_z1_vdd_rev"
echo "kit10_te_b_fall_z1_vdd_q = $&kit10_te_b_fall_z1_vdd_q"
echo "kit10_te_b_fall_z1_vss_pk = $&kit10_te_b_fall_z1_vss_pk"
echo "kit10_te_b_fall_z1_vss_rev = $&kit10_te_b_fall_z1_vss_rev"
echo "kit10_te_b_fall_z1_vss_q = $&kit10_te_b_fall_z1_vss_q"
echo "kit10_vdd_pk = $&kit10_vdd_pk"
echo "kit10_vss_pk = $&kit10_vss_pk"
echo "kit39_a_rise_vdd_pk = $&kit39_a_rise_vdd_pk"
echo "kit39_a_rise_vdd_rev = $&kit39_a_rise_vdd_rev"
echo "kit39_a_rise_vdd_q = $&kit39_a_rise_vdd_q"
echo "kit39_a_rise_vss_pk = $&kit39_a_rise_vss_pk"
echo "kit39_a_rise_vss_rev = $&kit39_a_rise_vss_rev"
echo "kit39_a_rise_vss_q = $&kit39_a_rise_vss_q"
echo "kit39_a_fall_vdd_pk = $&kit39_a_fall_vdd_pk"
echo "kit39_a_fall_vdd_rev = $&kit39_a_fall_vdd_rev"
echo "kit39_a_fall_vdd_q = $&kit39_a_fall_vdd_q"
echo "kit39_a_fall_vss_pk = $&kit39_a_fall_vss_pk"
echo "kit39_a_fall_vss_rev = $&kit39_a_fall_vss_rev"
echo "kit39_a_fall_vss_q = $&kit39_a_fall_vss_q"
echo "kit39_te_b_rise_z1_vdd_pk = $&kit39_te_b_rise_z1_vdd_pk"
echo "kit39_te_b_rise_z1_vdd_rev = $&kit39_te_b_rise_z1_vdd_rev"
echo "kit39_te_b_rise_z1_vdd_q = $&kit39_te_b_rise_z1_vdd_q"
echo "kit39_te_b_rise_z1_vss_pk = $&kit39_te_b_rise_z1_vss_pk"
echo "kit39_te_b_rise_z1_vss_rev = $&kit39_te_b_rise_z1_vss_rev"
echo "kit39_te_b_rise_z1_vss_q = $&kit39_te_b_rise_z1_vss_q"
echo "kit39_te_b_fall_z0_vdd_pk = $&kit39_te_b_fall_z0_vdd_pk"
echo "kit39_te_b_fall_z0_vdd_rev = $&kit39_te_b_fall_z0_vdd_rev"
echo "kit39_te_b_fall_z0_vdd_q = $&kit39_te_b_fall_z0_vdd_q"
echo "kit39_te_b_fall_z0_vss_pk = $&kit39_te_b_fall_z0_vss_pk"
echo "kit39_te_b_fall_z0_vss_rev = $&kit39_te_b_fall_z0_vss_rev"
echo "kit39_te_b_fall_z0_vss_q = $&kit39_te_b_fall_z0_vss_q"
echo "kit39_te_b_rise_z0_vdd_pk = $&kit39_te_b_rise_z0_vdd_pk"
echo "kit39_te_b_rise_z0_vdd_rev = $&kit39_te_b_rise_z0_vdd_rev"
echo "kit39_te_b_rise_z0_vdd_q = $&kit39_te_b_rise_z0_vdd_q"
echo "kit39_te_b_rise_z0_vss_pk = $&kit39_te_b_rise_z0_vss_pk"
echo "kit39_te_b_rise_z0_vss_rev = $&kit39_te_b_rise_z0_vss_rev"
echo "kit39_te_b_rise_z0_vss_q = $&kit39_te_b_rise_z0_vss_q"
echo "kit39_te_b_fall_z1_vdd_pk = $&kit39_te_b_fall_z1_vdd_pk"
echo "kit39_te_b_fall_z1_vdd_rev = $&kit39_te_b_fall_z1_vdd_rev"
echo "kit39_te_b_fall_z1_vdd_q = $&kit39_te_b_fall_z1_vdd_q"
echo "kit39_te_b_fall_z1_vss_pk = $&kit39_te_b_fall_z1_vss_pk"
echo "kit39_te_b_fall_z1_vss_rev = $&kit39_te_b_fall_z1_vss_rev"
echo "kit39_te_b_fall_z1_vss_q = $&kit39_te_b_fall_z1_vss_q"
echo "kit39_vdd_pk = $&kit39_vdd_pk"
echo "kit39_vss_pk = $&kit39_vss_pk"
let vdd_ratio_10 = ours10_vdd_pk/kit10_vdd_pk
echo "vdd_ratio = $&vdd_ratio_10"
let vdd_ratio_39 = ours39_vdd_pk/kit39_vdd_pk
echo "vdd_ratio = $&vdd_ratio_39"
let vss_ratio_10 = ours10_vss_pk/kit10_vss_pk
echo "vss_ratio = $&vss_ratio_10"
let vss_ratio_39 = ours39_vss_pk/kit39_vss_pk
echo "vss_ratio = $&vss_ratio_39"
quit
.endc
.end
