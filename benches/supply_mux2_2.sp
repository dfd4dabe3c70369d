* Supply current of otr_mux2_2 against sg13g2_mux2_2, each output edge at 10 and 39 fF per unit of drive
* Written by char/supply.tcl; do not edit.

* INPUTS
va0 a0 0 pwl(0 0 0.5n 0 0.661n {vdd} 15.5n {vdd} 15.661n 0)
va1 a1 0 pwl(0 0 6.5n 0 6.661n {vdd} 9.5n {vdd} 9.661n 0 18.5n 0 18.661n {vdd})
vs s 0 pwl(0 0 3.5n 0 3.661n {vdd} 12.5n {vdd} 12.661n 0 21.5n 0 21.661n {vdd} 24.5n {vdd} 24.661n 0)

* CELLS
* Each cell has its own supply sources and load.
vdd_ours10 vdd_ours10 0 {vdd}
vss_ours10 vss_ours10 0 0
xours10 x_ours10 a0 a1 s vdd_ours10 vss_ours10 otr_mux2_2
cload_ours10 x_ours10 0 20f
vdd_ours39 vdd_ours39 0 {vdd}
vss_ours39 vss_ours39 0 0
xours39 x_ours39 a0 a1 s vdd_ours39 vss_ours39 otr_mux2_2
cload_ours39 x_ours39 0 78f
vdd_kit10 vdd_kit10 0 {vdd}
vss_kit10 vss_kit10 0 0
xkit10 x_kit10 a0 a1 s vdd_kit10 vss_kit10 sg13g2_mux2_2
cload_kit10 x_kit10 0 20f
vdd_kit39 vdd_kit39 0 {vdd}
vss_kit39 vss_kit39 0 0
xkit39 x_kit39 a0 a1 s vdd_kit39 vss_kit39 sg13g2_mux2_2
cload_kit39 x_kit39 0 78f

.control
tran 1p 27.25n 0 4.9p
meas tran ours10_a0_rise_vdd_lo min i(vdd_ours10) from=0n to=3n
meas tran ours10_a0_rise_vdd_hi max i(vdd_ours10) from=0n to=3n
meas tran ours10_a0_rise_vdd_int integ i(vdd_ours10) from=0n to=3n
meas tran ours10_a0_rise_vss_hi max i(vss_ours10) from=0n to=3n
meas tran ours10_a0_rise_vss_lo min i(vss_ours10) from=0n to=3n
meas tran ours10_a0_rise_vss_int integ i(vss_ours10) from=0n to=3n
let ours10_a0_rise_vdd_pk = -1e6*ours10_a0_rise_vdd_lo
let ours10_a0_rise_vdd_rev = 1e6*ours10_a0_rise_vdd_hi
let ours10_a0_rise_vdd_q = -1e15*ours10_a0_rise_vdd_int
let ours10_a0_rise_vss_pk = 1e6*ours10_a0_rise_vss_hi
let ours10_a0_rise_vss_rev = -1e6*ours10_a0_rise_vss_lo
let ours10_a0_rise_vss_q = 1e15*ours10_a0_rise_vss_int
meas tran ours10_s_rise_10_vdd_lo min i(vdd_ours10) from=3n to=6n
meas tran ours10_s_rise_10_vdd_hi max i(vdd_ours10) from=3n to=6n
meas tran ours10_s_rise_10_vdd_int integ i(vdd_ours10) from=3n to=6n
meas tran ours10_s_rise_10_vss_hi max i(vss_ours10) from=3n to=6n
meas tran ours10_s_rise_10_vss_lo min i(vss_ours10) from=3n to=6n
meas tran ours10_s_rise_10_vss_int integ i(vss_ours10) from=3n to=6n
let ours10_s_rise_10_vdd_pk = -1e6*ours10_s_rise_10_vdd_lo
let ours10_s_rise_10_vdd_rev = 1e6*ours10_s_rise_10_vdd_hi
let ours10_s_rise_10_vdd_q = -1e15*ours10_s_rise_10_vdd_int
let ours10_s_rise_10_vss_pk = 1e6*ours10_s_rise_10_vss_hi
let ours10_s_rise_10_vss_rev = -1e6*ours10_s_rise_10_vss_lo
let ours10_s_rise_10_vss_q = 1e15*ours10_s_rise_10_vss_int
meas tran ours10_a1_rise_vdd_lo min i(vdd_ours10) from=6n to=9n
meas tran ours10_a1_rise_vdd_hi max i(vdd_ours10) from=6n to=9n
meas tran ours10_a1_rise_vdd_int integ i(vdd_ours10) from=6n to=9n
meas tran ours10_a1_rise_vss_hi max i(vss_ours10) from=6n to=9n
meas tran ours10_a1_rise_vss_lo min i(vss_ours10) from=6n to=9n
meas tran ours10_a1_rise_vss_int integ i(vss_ours10) from=6n to=9n
let ours10_a1_rise_vdd_pk = -1e6*ours10_a1_rise_vdd_lo
let ours10_a1_rise_vdd_rev = 1e6*ours10_a1_rise_vdd_hi
let ours10_a1_rise_vdd_q = -1e15*ours10_a1_rise_vdd_int
let ours10_a1_rise_vss_pk = 1e6*ours10_a1_rise_vss_hi
let ours10_a1_rise_vss_rev = -1e6*ours10_a1_rise_vss_lo
let ours10_a1_rise_vss_q = 1e15*ours10_a1_rise_vss_int
meas tran ours10_a1_fall_vdd_lo min i(vdd_ours10) from=9n to=12n
meas tran ours10_a1_fall_vdd_hi max i(vdd_ours10) from=9n to=12n
meas tran ours10_a1_fall_vdd_int integ i(vdd_ours10) from=9n to=12n
meas tran ours10_a1_fall_vss_hi max i(vss_ours10) from=9n to=12n
meas tran ours10_a1_fall_vss_lo min i(vss_ours10) from=9n to=12n
meas tran ours10_a1_fall_vss_int integ i(vss_ours10) from=9n to=12n
let ours10_a1_fall_vdd_pk = -1e6*ours10_a1_fall_vdd_lo
let ours10_a1_fall_vdd_rev = 1e6*ours10_a1_fall_vdd_hi
let ours10_a1_fall_vdd_q = -1e15*ours10_a1_fall_vdd_int
let ours10_a1_fall_vss_pk = 1e6*ours10_a1_fall_vss_hi
let ours10_a1_fall_vss_rev = -1e6*ours10_a1_fall_vss_lo
let ours10_a1_fall_vss_q = 1e15*ours10_a1_fall_vss_int
meas tran ours10_s_fall_10_vdd_lo min i(vdd_ours10) from=12n to=15n
meas tran ours10_s_fall_10_vdd_hi max i(vdd_ours10) from=12n to=15n
meas tran ours10_s_fall_10_vdd_int integ i(vdd_ours10) from=12n to=15n
meas tran ours10_s_fall_10_vss_hi max i(vss_ours10) from=12n to=15n
meas tran ours10_s_fall_10_vss_lo min i(vss_ours10) from=12n to=15n
meas tran ours10_s_fall_10_vss_int integ i(vss_ours10) from=12n to=15n
let ours10_s_fall_10_vdd_pk = -1e6*ours10_s_fall_10_vdd_lo
let ours10_s_fall_10_vdd_rev = 1e6*ours10_s_fall_10_vdd_hi
let ours10_s_fall_10_vdd_q = -1e15*ours10_s_fall_10_vdd_int
let ours10_s_fall_10_vss_pk = 1e6*ours10_s_fall_10_vss_hi
let ours10_s_fall_10_vss_rev = -1e6*ours10_s_fall_10_vss_lo
let ours10_s_fall_10_vss_q = 1e15*ours10_s_fall_10_vss_int
meas tran ours10_a0_fall_vdd_lo min i(vdd_ours10) from=15n to=18n
meas tran ours10_a0_fall_vdd_hi max i(vdd_ours10) from=15n to=18n
meas tran ours10_a0_fall_vdd_int integ i(vdd_ours10) from=15n to=18n
meas tran ours10_a0_fall_vss_hi max i(vss_ours10) from=15n to=18n
meas tran ours10_a0_fall_vss_lo min i(vss_ours10) from=15n to=18n
meas tran ours10_a0_fall_vss_int integ i(vss_ours10) from=15n to=18n
let ours10_a0_fall_vdd_pk = -1e6*ours10_a0_fall_vdd_lo
let ours10_a0_fall_vdd_rev = 1e6*ours10_a0_fall_vdd_hi
let ours10_a0_fall_vdd_q = -1e15*ours10_a0_fall_vdd_int
let ours10_a0_fall_vss_pk = 1e6*ours10_a0_fall_vss_hi
let ours10_a0_fall_vss_rev = -1e6*ours10_a0_fall_vss_lo
let ours10_a0_fall_vss_q = 1e15*ours10_a0_fall_vss_int
meas tran ours10_s_rise_01_vdd_lo min i(vdd_ours10) from=21n to=24n
meas tran ours10_s_rise_01_vdd_hi max i(vdd_ours10) from=21n to=24n
meas tran ours10_s_rise_01_vdd_int integ i(vdd_ours10) from=21n to=24n
meas tran ours10_s_rise_01_vss_hi max i(vss_ours10) from=21n to=24n
meas tran ours10_s_rise_01_vss_lo min i(vss_ours10) from=21n to=24n
meas tran ours10_s_rise_01_vss_int integ i(vss_ours10) from=21n to=24n
let ours10_s_rise_01_vdd_pk = -1e6*ours10_s_rise_01_vdd_lo
let ours10_s_rise_01_vdd_rev = 1e6*ours10_s_rise_01_vdd_hi
let ours10_s_rise_01_vdd_q = -1e15*ours10_s_rise_01_vdd_int
let ours10_s_rise_01_vss_pk = 1e6*ours10_s_rise_01_vss_hi
let ours10_s_rise_01_vss_rev = -1e6*ours10_s_rise_01_vss_lo
let ours10_s_rise_01_vss_q = 1e15*ours10_s_rise_01_vss_int
meas tran ours10_s_fall_01_vdd_lo min i(vdd_ours10) from=24n to=27n
meas tran ours10_s_fall_01_vdd_hi max i(vdd_ours10) from=24n to=27n
meas tran ours10_s_fall_01_vdd_int integ i(vdd_ours10) from=24n to=27n
meas tran ours10_s_fall_01_vss_hi max i(vss_ours10) from=24n to=27n
meas tran ours10_s_fall_01_vss_lo min i(vss_ours10) from=24n to=27n
meas tran ours10_s_fall_01_vss_int integ i(vss_ours10) from=24n to=27n
let ours10_s_fall_01_vdd_pk = -1e6*ours10_s_fall_01_vdd_lo
let ours10_s_fall_01_vdd_rev = 1e6*ours10_s_fall_01_vdd_hi
let ours10_s_fall_01_vdd_q = -1e15*ours10_s_fall_01_vdd_int
let ours10_s_fall_01_vss_pk = 1e6*ours10_s_fall_01_vss_hi
let ours10_s_fall_01_vss_rev = -1e6*ours10_s_fall_01_vss_lo
let ours10_s_fall_01_vss_q = 1e15*ours10_s_fall_01_vss_int
compose ours10_vdd_all values $&ours10_a0_rise_vdd_pk $&ours10_s_rise_10_vdd_pk $&ours10_a1_rise_vdd_pk $&ours10_a1_fall_vdd_pk $&ours10_s_fall_10_vdd_pk $&ours10_a0_fall_vdd_pk $&ours10_s_rise_01_vdd_pk $&ours10_s_fall_01_vdd_pk
let ours10_vdd_pk = maximum(ours10_vdd_all)
compose ours10_vss_all values $&ours10_a0_rise_vss_pk $&ours10_s_rise_10_vss_pk $&ours10_a1_rise_vss_pk $&ours10_a1_fall_vss_pk $&ours10_s_fall_10_vss_pk $&ours10_a0_fall_vss_pk $&ours10_s_rise_01_vss_pk $&ours10_s_fall_01_vss_pk
let ours10_vss_pk = maximum(ours10_vss_all)
meas tran ours39_a0_rise_vdd_lo min i(vdd_ours39) from=0n to=3n
meas tran ours39_a0_rise_vdd_hi max i(vdd_ours39) from=0n to=3n
meas tran ours39_a0_rise_vdd_int integ i(vdd_ours39) from=0n to=3n
meas tran ours39_a0_rise_vss_hi max i(vss_ours39) from=0n to=3n
meas tran ours39_a0_rise_vss_lo min i(vss_ours39) from=0n to=3n
meas tran ours39_a0_rise_vss_int integ i(vss_ours39) from=0n to=3n
let ours39_a0_rise_vdd_pk = -1e6*ours39_a0_rise_vdd_lo
let ours39_a0_rise_vdd_rev = 1e6*ours39_a0_rise_vdd_hi
let ours39_a0_rise_vdd_q = -1e15*ours39_a0_rise_vdd_int
let ours39_a0_rise_vss_pk = 1e6*ours39_a0_rise_vss_hi
let ours39_a0_rise_vss_rev = -1e6*ours39_a0_rise_vss_lo
let ours39_a0_rise_vss_q = 1e15*ours39_a0_rise_vss_int
meas tran ours39_s_rise_10_vdd_lo min i(vdd_ours39) from=3n to=6n
meas tran ours39_s_rise_10_vdd_hi max i(vdd_ours39) from=3n to=6n
meas tran ours39_s_rise_10_vdd_int integ i(vdd_ours39) from=3n to=6n
meas tran ours39_s_rise_10_vss_hi max i(vss_ours39) from=3n to=6n
meas tran ours39_s_rise_10_vss_lo min i(vss_ours39) from=3n to=6n
meas tran ours39_s_rise_10_vss_int integ i(vss_ours39) from=3n to=6n
let ours39_s_rise_10_vdd_pk = -1e6*ours39_s_rise_10_vdd_lo
let ours39_s_rise_10_vdd_rev = 1e6*ours39_s_rise_10_vdd_hi
let ours39_s_rise_10_vdd_q = -1e15*ours39_s_rise_10_vdd_int
let ours39_s_rise_10_vss_pk = 1e6*ours39_s_rise_10_vss_hi
let ours39_s_rise_10_vss_rev = -1e6*ours39_s_rise_10_vss_lo
let ours39_s_rise_10_vss_q = 1e15*ours39_s_rise_10_vss_int
meas tran ours39_a1_rise_vdd_lo min i(vdd_ours39) from=6n to=9n
meas tran ours39_a1_rise_vdd_hi max i(vdd_ours39) from=6n to=9n
meas tran ours39_a1_rise_vdd_int integ i(vdd_ours39) from=6n to=9n
meas tran ours39_a1_rise_vss_hi max i(vss_ours39) from=6n to=9n
meas tran ours39_a1_rise_vss_lo min i(vss_ours39) from=6n to=9n
meas tran ours39_a1_rise_vss_int integ i(vss_ours39) from=6n to=9n
let ours39_a1_rise_vdd_pk = -1e6*ours39_a1_rise_vdd_lo
let ours39_a1_rise_vdd_rev = 1e6*ours39_a1_rise_vdd_hi
let ours39_a1_rise_vdd_q = -1e15*ours39_a1_rise_vdd_int
let ours39_a1_rise_vss_pk = 1e6*ours39_a1_rise_vss_hi
let ours39_a1_rise_vss_rev = -1e6*ours39_a1_rise_vss_lo
let ours39_a1_rise_vss_q = 1e15*ours39_a1_rise_vss_int
meas tran ours39_a1_fall_vdd_lo min i(vdd_ours39) from=9n to=12n
meas tran ours39_a1_fall_vdd_hi max i(vdd_ours39) from=9n to=12n
meas tran ours39_a1_fall_vdd_int integ i(vdd_ours39) from=9n to=12n
meas tran ours39_a1_fall_vss_hi max i(vss_ours39) from=9n to=12n
meas tran ours39_a1_fall_vss_lo min i(vss_ours39) from=9n to=12n
meas tran ours39_a1_fall_vss_int integ i(vss_ours39) from=9n to=12n
let ours39_a1_fall_vdd_pk = -1e6*ours39_a1_fall_vdd_lo
let ours39_a1_fall_vdd_rev = 1e6*ours39_a1_fall_vdd_hi
let ours39_a1_fall_vdd_q = -1e15*ours39_a1_fall_vdd_int
let ours39_a1_fall_vss_pk = 1e6*ours39_a1_fall_vss_hi
let ours39_a1_fall_vss_rev = -1e6*ours39_a1_fall_vss_lo
let ours39_a1_fall_vss_q = 1e15*ours39_a1_fall_vss_int
meas tran ours39_s_fall_10_vdd_lo min i(vdd_ours39) from=12n to=15n
meas tran ours39_s_fall_10_vdd_hi max i(vdd_ours39) from=12n to=15n
meas tran ours39_s_fall_10_vdd_int integ i(vdd_ours39) from=12n to=15n
meas tran ours39_s_fall_10_vss_hi max i(vss_ours39) from=12n to=15n
meas tran ours39_s_fall_10_vss_lo min i(vss_ours39) from=12n to=15n
meas tran ours39_s_fall_10_vss_int integ i(vss_ours39) from=12n to=15n
let ours39_s_fall_10_vdd_pk = -1e6*ours39_s_fall_10_vdd_lo
let ours39_s_fall_10_vdd_rev = 1e6*ours39_s_fall_10_vdd_hi
let ours39_s_fall_10_vdd_q = -1e15*ours39_s_fall_10_vdd_int
let ours39_s_fall_10_vss_pk = 1e6*ours39_s_fall_10_vss_hi
let ours39_s_fall_10_vss_rev = -1e6*ours39_s_fall_10_vss_lo
let ours39_s_fall_10_vss_q = 1e15*ours39_s_fall_10_vss_int
meas tran ours39_a0_fall_vdd_lo min i(vdd_ours39) from=15n to=18n
meas tran ours39_a0_fall_vdd_hi max i(vdd_ours39) from=15n to=18n
meas tran ours39_a0_fall_vdd_int integ i(vdd_ours39) from=15n to=18n
meas tran ours39_a0_fall_vss_hi max i(vss_ours39) from=15n to=18n
meas tran ours39_a0_fall_vss_lo min i(vss_ours39) from=15n to=18n
meas tran ours39_a0_fall_vss_int integ i(vss_ours39) from=15n to=18n
let ours39_a0_fall_vdd_pk = -1e6*ours39_a0_fall_vdd_lo
let ours39_a0_fall_vdd_rev = 1e6*ours39_a0_fall_vdd_hi
let ours39_a0_fall_vdd_q = -1e15*ours39_a0_fall_vdd_int
let ours39_a0_fall_vss_pk = 1e6*ours39_a0_fall_vss_hi
let ours39_a0_fall_vss_rev = -1e6*ours39_a0_fall_vss_lo
let ours39_a0_fall_vss_q = 1e15*ours39_a0_fall_vss_int
meas tran ours39_s_rise_01_vdd_lo min i(vdd_ours39) from=21n to=24n
meas tran ours39_s_rise_01_vdd_hi max i(vdd_ours39) from=21n to=24n
meas tran ours39_s_rise_01_vdd_int integ i(vdd_ours39) from=21n to=24n
meas tran ours39_s_rise_01_vss_hi max i(vss_ours39) from=21n to=24n
meas tran ours39_s_rise_01_vss_lo min i(vss_ours39) from=21n to=24n
meas tran ours39_s_rise_01_vss_int integ i(vss_ours39) from=21n to=24n
let ours39_s_rise_01_vdd_pk = -1e6*ours39_s_rise_01_vdd_lo
let ours39_s_rise_01_vdd_rev = 1e6*ours39_s_rise_01_vdd_hi
let ours39_s_rise_01_vdd_q = -1e15*ours39_s_rise_01_vdd_int
let ours39_s_rise_01_vss_pk = 1e6*ours39_s_rise_01_vss_hi
let ours39_s_rise_01_vss_rev = -1e6*ours39_s_rise_01_vss_lo
let ours39_s_rise_01_vss_q = 1e15*ours39_s_rise_01_vss_int
meas tran ours39_s_fall_01_vdd_lo min i(vdd_ours39) from=24n to=27n
meas tran ours39_s_fall_01_vdd_hi max i(vdd_ours39) from=24n to=27n
meas tran ours39_s_fall_01_vdd_int integ i(vdd_ours39) from=24n to=27n
meas tran ours39_s_fall_01_vss_hi max i(vss_ours39) from=24n to=27n
meas tran ours39_s_fall_01_vss_lo min i(vss_ours39) from=24n to=27n
meas tran ours39_s_fall_01_vss_int integ i(vss_ours39) from=24n to=27n
let ours39_s_fall_01_vdd_pk = -1e6*ours39_s_fall_01_vdd_lo
let ours39_s_fall_01_vdd_rev = 1e6*ours39_s_fall_01_vdd_hi
let ours39_s_fall_01_vdd_q = -1e15*ours39_s_fall_01_vdd_int
let ours39_s_fall_01_vss_pk = 1e6*ours39_s_fall_01_vss_hi
let ours39_s_fall_01_vss_rev = -1e6*ours39_s_fall_01_vss_lo
let ours39_s_fall_01_vss_q = 1e15*ours39_s_fall_01_vss_int
compose ours39_vdd_all values $&ours39_a0_rise_vdd_pk $&ours39_s_rise_10_vdd_pk $&ours39_a1_rise_vdd_pk $&ours39_a1_fall_vdd_pk $&ours39_s_fall_10_vdd_pk $&ours39_a0_fall_vdd_pk $&ours39_s_rise_01_vdd_pk $&ours39_s_fall_01_vdd_pk
let ours39_vdd_pk = maximum(ours39_vdd_all)
compose ours39_vss_all values $&ours39_a0_rise_vss_pk $&ours39_s_rise_10_vss_pk $&ours39_a1_rise_vss_pk $&ours39_a1_fall_vss_pk $&ours39_s_fall_10_vss_pk $&ours39_a0_fall_vss_pk $&ours39_s_rise_01_vss_pk $&ours39_s_fall_01_vss_pk
let ours39_vss_pk = maximum(ours39_vss_all)
meas tran kit10_a0_rise_vdd_lo min i(vdd_kit10) from=0n to=3n
meas tran kit10_a0_rise_vdd_hi max i(vdd_kit10) from=0n to=3n
meas tran kit10_a0_rise_vdd_int integ i(vdd_kit10) from=0n to=3n
meas tran kit10_a0_rise_vss_hi max i(vss_kit10) from=0n to=3n
meas tran kit10_a0_rise_vss_lo min i(vss_kit10) from=0n to=3n
meas tran kit10_a0_rise_vss_int integ i(vss_kit10) from=0n to=3n
let kit10_a0_rise_vdd_pk = -1e6*kit10_a0_rise_vdd_lo
let kit10_a0_rise_vdd_rev = 1e6*kit10_a0_rise_vdd_hi
let kit10_a0_rise_vdd_q = -1e15*kit10_a0_rise_vdd_int
let kit10_a0_rise_vss_pk = 1e6*kit10_a0_rise_vss_hi
let kit10_a0_rise_vss_rev = -1e6*kit10_a0_rise_vss_lo
let kit10_a0_rise_vss_q = 1e15*kit10_a0_rise_vss_int
meas tran kit10_s_rise_10_vdd_lo min i(vdd_kit10) from=3n to=6n
meas tran kit10_s_rise_10_vdd_hi max i(vdd_kit10) from=3n to=6n
meas tran kit10_s_rise_10_vdd_int integ i(vdd_kit10) from=3n to=6n
meas tran kit10_s_rise_10_vss_hi max i(vss_kit10) from=3n to=6n
meas tran kit10_s_rise_10_vss_lo min i(vss_kit10) from=3n to=6n
meas tran kit10_s_rise_10_vss_int integ i(vss_kit10) from=3n to=6n
let kit10_s_rise_10_vdd_pk = -1e6*kit10_s_rise_10_vdd_lo
let kit10_s_rise_10_vdd_rev = 1e6*kit10_s_rise_10_vdd_hi
let kit10_s_rise_10_vdd_q = -1e15*kit10_s_rise_10_vdd_int
let kit10_s_rise_10_vss_pk = 1e6*kit10_s_rise_10_vss_hi
let kit10_s_rise_10_vss_rev = -1e6*kit10_s_rise_10_vss_lo
let kit10_s_rise_10_vss_q = 1e15*kit10_s_rise_10_vss_int
meas tran kit10_a1_rise_vdd_lo min i(vdd_kit10) from=6n to=9n
meas tran kit10_a1_rise_vdd_hi max i(vdd_kit10) from=6n to=9n
meas tran kit10_a1_rise_vdd_int integ i(vdd_kit10) from=6n to=9n
meas tran kit10_a1_rise_vss_hi max i(vss_kit10) from=6n to=9n
meas tran kit10_a1_rise_vss_lo min i(vss_kit10) from=6n to=9n
meas tran kit10_a1_rise_vss_int integ i(vss_kit10) from=6n to=9n
let kit10_a1_rise_vdd_pk = -1e6*kit10_a1_rise_vdd_lo
let kit10_a1_rise_vdd_rev = 1e6*kit10_a1_rise_vdd_hi
let kit10_a1_rise_vdd_q = -1e15*kit10_a1_rise_vdd_int
let kit10_a1_rise_vss_pk = 1e6*kit10_a1_rise_vss_hi
let kit10_a1_rise_vss_rev = -1e6*kit10_a1_rise_vss_lo
let kit10_a1_rise_vss_q = 1e15*kit10_a1_rise_vss_int
meas tran kit10_a1_fall_vdd_lo min i(vdd_kit10) from=9n to=12n
meas tran kit10_a1_fall_vdd_hi max i(vdd_kit10) from=9n to=12n
meas tran kit10_a1_fall_vdd_int integ i(vdd_kit10) from=9n to=12n
meas tran kit10_a1_fall_vss_hi max i(vss_kit10) from=9n to=12n
meas tran kit10_a1_fall_vss_lo min i(vss_kit10) from=9n to=12n
meas tran kit10_a1_fall_vss_int integ i(vss_kit10) from=9n to=12n
let kit10_a1_fall_vdd_pk = -1e6*kit10_a1_fall_vdd_lo
let kit10_a1_fall_vdd_rev = 1e6*kit10_a1_fall_vdd_hi
let kit10_a1_fall_vdd_q = -1e15*kit10_a1_fall_vdd_int
let kit10_a1_fall_vss_pk = 1e6*kit10_a1_fall_vss_hi
let kit10_a1_fall_vss_rev = -1e6*kit10_a1_fall_vss_lo
let kit10_a1_fall_vss_q = 1e15*kit10_a1_fall_vss_int
meas tran kit10_s_fall_10_vdd_lo min i(vdd_kit10) from=12n to=15n
meas tran kit10_s_fall_10_vdd_hi max i(vdd_kit10) from=12n to=15n
meas tran kit10_s_fall_10_vdd_int integ i(vdd_kit10) from=12n to=15n
meas tran kit10_s_fall_10_vss_hi max i(vss_kit10) from=12n to=15n
meas tran kit10_s_fall_10_vss_lo min i(vss_kit10) from=12n to=15n
meas tran kit10_s_fall_10_vss_int integ i(vss_kit10) from=12n to=15n
let kit10_s_fall_10_vdd_pk = -1e6*kit10_s_fall_10_vdd_lo
let kit10_s_fall_10_vdd_rev = 1e6*kit10_s_fall_10_vdd_hi
let kit10_s_fall_10_vdd_q = -1e15*kit10_s_fall_10_vdd_int
let kit10_s_fall_10_vss_pk = 1e6*kit10_s_fall_10_vss_hi
let kit10_s_fall_10_vss_rev = -1e6*kit10_s_fall_10_vss_lo
let kit10_s_fall_10_vss_q = 1e15*kit10_s_fall_10_vss_int
meas tran kit10_a0_fall_vdd_lo min i(vdd_kit10) from=15n to=18n
meas tran kit10_a0_fall_vdd_hi max i(vdd_kit10) from=15n to=18n
meas tran kit10_a0_fall_vdd_int integ i(vdd_kit10) from=15n to=18n
meas tran kit10_a0_fall_vss_hi max i(vss_kit10) from=15n to=18n
meas tran kit10_a0_fall_vss_lo min i(vss_kit10) from=15n to=18n
meas tran kit10_a0_fall_vss_int integ i(vss_kit10) from=15n to=18n
let kit10_a0_fall_vdd_pk = -1e6*kit10_a0_fall_vdd_lo
let kit10_a0_fall_vdd_rev = 1e6*kit10_a0_fall_vdd_hi
let kit10_a0_fall_vdd_q = -1e15*kit10_a0_fall_vdd_int
let kit10_a0_fall_vss_pk = 1e6*kit10_a0_fall_vss_hi
let kit10_a0_fall_vss_rev = -1e6*kit10_a0_fall_vss_lo
let kit10_a0_fall_vss_q = 1e15*kit10_a0_fall_vss_int
meas tran kit10_s_rise_01_vdd_lo min i(vdd_kit10) from=21n to=24n
meas tran kit10_s_rise_01_vdd_hi max i(vdd_kit10) from=21n to=24n
meas tran kit10_s_rise_01_vdd_int integ i(vdd_kit10) from=21n to=24n
meas tran kit10_s_rise_01_vss_hi max i(vss_kit10) from=21n to=24n
meas tran kit10_s_rise_01_vss_lo min i(vss_kit10) from=21n to=24n
meas tran kit10_s_rise_01_vss_int integ i(vss_kit10) from=21n to=24n
let kit10_s_rise_01_vdd_pk = -1e6*kit10_s_rise_01_vdd_lo
let kit10_s_rise_01_vdd_rev = 1e6*kit10_s_rise_01_vdd_hi
let kit10_s_rise_01_vdd_q = -1e15*kit10_s_rise_01_vdd_int
let kit10_s_rise_01_vss_pk = 1e6*kit10_s_rise_01_vss_hi
let kit10_s_rise_01_vss_rev = -1e6*kit10_s_rise_01_vss_lo
let kit10_s_rise_01_vss_q = 1e15*kit10_s_rise_01_vss_int
meas tran kit10_s_fall_01_vdd_lo min i(vdd_kit10) from=24n to=27n
meas tran kit10_s_fall_01_vdd_hi max i(vdd_kit10) from=24n to=27n
meas tran kit10_s_fall_01_vdd_int integ i(vdd_kit10) from=24n to=27n
meas tran kit10_s_fall_01_vss_hi max i(vss_kit10) from=24n to=27n
meas tran kit10_s_fall_01_vss_lo min i(vss_kit10) from=24n to=27n
meas tran kit10_s_fall_01_vss_int integ i(vss_kit10) from=24n to=27n
let kit10_s_fall_01_vdd_pk = -1e6*kit10_s_fall_01_vdd_lo
let kit10_s_fall_01_vdd_rev = 1e6*kit10_s_fall_01_vdd_hi
let kit10_s_fall_01_vdd_q = -1e15*kit10_s_fall_01_vdd_int
let kit10_s_fall_01_vss_pk = 1e6*kit10_s_fall_01_vss_hi
let kit10_s_fall_01_vss_rev = -1e6*kit10_s_fall_01_vss_lo
let kit10_s_fall_01_vss_q = 1e15*kit10_s_fall_01_vss_int
compose kit10_vdd_all values $&kit10_a0_rise_vdd_pk $&kit10_s_rise_10_vdd_pk $&kit10_a1_rise_vdd_pk $&kit10_a1_fall_vdd_pk $&kit10_s_fall_10_vdd_pk $&kit10_a0_fall_vdd_pk $&kit10_s_rise_01_vdd_pk $&kit10_s_fall_01_vdd_pk
let kit10_vdd_pk = maximum(kit10_vdd_all)
compose kit10_vss_all values $&kit10_a0_rise_vss_pk $&kit10_s_rise_10_vss_pk $&kit10_a1_rise_vss_pk $&kit10_a1_fall_vss_pk $&kit10_s_fall_10_vss_pk $&kit10_a0_fall_vss_pk $&kit10_s_rise_01_vss_pk $&kit10_s_fall_01_vss_pk
let kit10_vss_pk = maximum(kit10_vss_all)
meas tran kit39_a0_rise_vdd_lo min i(vdd_kit39) from=0n to=3n
meas tran kit39_a0_rise_vdd_hi max i(vdd_kit39) from=0n to=3n
meas tran kit39_a0_rise_vdd_int integ i(vdd_kit39) from=0n to=3n
meas tran kit39_a0_rise_vss_hi max i(vss_kit39) from=0n to=3n
meas tran kit39_a0_rise_vss_lo min i(vss_kit39) from=0n to=3n
meas tran kit39_a0_rise_vss_int integ i(vss_kit39) from=0n to=3n
let kit39_a0_rise_vdd_pk = -1e6*kit39_a0_rise_vdd_lo
let kit39_a0_rise_vdd_rev = 1e6*kit39_a0_rise_vdd_hi
let kit39_a0_rise_vdd_q = -1e15*kit39_a0_rise_vdd_int
let kit39_a0_rise_vss_pk = 1e6*kit39_a0_rise_vss_hi
let kit39_a0_rise_vss_rev = -1e6*kit39_a0_rise_vss_lo
let kit39_a0_rise_vss_q = 1e15*kit39_a0_rise_vss_int
meas tran kit39_s_rise_10_vdd_lo min i(vdd_kit39) from=3n to=6n
meas tran kit39_s_rise_10_vdd_hi max i(vdd_kit39) from=3n to=6n
meas tran kit39_s_rise_10_vdd_int integ i(vdd_kit39) from=3n to=6n
meas tran kit39_s_rise_10_vss_hi max i(vss_kit39) from=3n to=6n
meas tran kit39_s_rise_10_vss_lo min i(vss_kit39) from=3n to=6n
meas tran kit39_s_rise_10_vss_int integ i(vss_kit39) from=3n to=6n
let kit39_s_rise_10_vdd_pk = -1e6*kit39_s_rise_10_vdd_lo
let kit39_s_rise_10_vdd_rev = 1e6*kit39_s_rise_10_vdd_hi
let kit39_s_rise_10_vdd_q = -1e15*kit39_s_rise_10_vdd_int
let kit39_s_rise_10_vss_pk = 1e6*kit39_s_rise_10_vss_hi
let kit39_s_rise_10_vss_rev = -1e6*kit39_s_rise_10_vss_lo
let kit39_s_rise_10_vss_q = 1e15*kit39_s_rise_10_vss_int
meas tran kit39_a1_rise_vdd_lo min i(vdd_kit39) from=6n to=9n
meas tran kit39_a1_rise_vdd_hi max i(vdd_kit39) from=6n to=9n
meas tran kit39_a1_rise_vdd_int integ i(vdd_kit39) from=6n to=9n
meas tran kit39_a1_rise_vss_hi max i(vss_kit39) from=6n to=9n
meas tran kit39_a1_rise_vss_lo min i(vss_kit39) from=6n to=9n
meas tran kit39_a1_rise_vss_int integ i(vss_kit39) from=6n to=9n
let kit39_a1_rise_vdd_pk = -1e6*kit39_a1_rise_vdd_lo
let kit39_a1_rise_vdd_rev = 1e6*kit39_a1_rise_vdd_hi
let kit39_a1_rise_vdd_q = -1e15*kit39_a1_rise_vdd_int
let kit39_a1_rise_vss_pk = 1e6*kit39_a1_rise_vss_hi
let kit39_a1_rise_vss_rev = -1e6*kit39_a1_rise_vss_lo
let kit39_a1_rise_vss_q = 1e15*kit39_a1_rise_vss_int
meas tran kit39_a1_fall_vdd_lo min i(vdd_kit39) from=9n to=12n
meas tran kit39_a1_fall_vdd_hi max i(vdd_kit39) from=9n to=12n
meas tran kit39_a1_fall_vdd_int integ i(vdd_kit39) from=9n to=12n
meas tran kit39_a1_fall_vss_hi max i(vss_kit39) from=9n to=12n
meas tran kit39_a1_fall_vss_lo min i(vss_kit39) from=9n to=12n
meas tran kit39_a1_fall_vss_int integ i(vss_kit39) from=9n to=12n
let kit39_a1_fall_vdd_pk = -1e6*kit39_a1_fall_vdd_lo
let kit39_a1_fall_vdd_rev = 1e6*kit39_a1_fall_vdd_hi
let kit39_a1_fall_vdd_q = -1e15*kit39_a1_fall_vdd_int
let kit39_a1_fall_vss_pk = 1e6*kit39_a1_fall_vss_hi
let kit39_a1_fall_vss_rev = -1e6*kit39_a1_fall_vss_lo
let kit39_a1_fall_vss_q = 1e15*kit39_a1_fall_vss_int
meas tran kit39_s_fall_10_vdd_lo min i(vdd_kit39) from=12n to=15n
meas tran kit39_s_fall_10_vdd_hi max i(vdd_kit39) from=12n to=15n
meas tran kit39_s_fall_10_vdd_int integ i(vdd_kit39) from=12n to=15n
meas tran kit39_s_fall_10_vss_hi max i(vss_kit39) from=12n to=15n
meas tran kit39_s_fall_10_vss_lo min i(vss_kit39) from=12n to=15n
meas tran kit39_s_fall_10_vss_int integ i(vss_kit39) from=12n to=15n
let kit39_s_fall_10_vdd_pk = -1e6*kit39_s_fall_10_vdd_lo
let kit39_s_fall_10_vdd_rev = 1e6*kit39_s_fall_10_vdd_hi
let kit39_s_fall_10_vdd_q = -1e15*kit39_s_fall_10_vdd_int
let kit39_s_fall_10_vss_pk = 1e6*kit39_s_fall_10_vss_hi
let kit39_s_fall_10_vss_rev = -1e6*kit39_s_fall_10_vss_lo
let kit39_s_fall_10_vss_q = 1e15*kit39_s_fall_10_vss_int
meas tran kit39_a0_fall_vdd_lo min i(vdd_kit39) from=15n to=18n
meas tran kit39_a0_fall_vdd_hi max i(vdd_kit39) from=15n to=18n
meas tran kit39_a0_fall_vdd_int integ i(vdd_kit39) from=15n to=18n
meas tran kit39_a0_fall_vss_hi max i(vss_kit39) from=15n to=18n
meas tran kit39_a0_fall_vss_lo min i(vss_kit39) from=15n to=18n
meas tran kit39_a0_fall_vss_int integ i(vss_kit39) from=15n to=18n
let kit39_a0_fall_vdd_pk = -1e6*kit39_a0_fall_vdd_lo
let kit39_a0_fall_vdd_rev = 1e6*kit39_a0_fall_vdd_hi
let kit39_a0_fall_vdd_q = -1e15*kit39_a0_fall_vdd_int
let kit39_a0_fall_vss_pk = 1e6*kit39_a0_fall_vss_hi
let kit39_a0_fall_vss_rev = -1e6*kit39_a0_fall_vss_lo
let kit39_a0_fall_vss_q = 1e15*kit39_a0_fall_vss_int
meas tran kit39_s_rise_01_vdd_lo min i(vdd_kit39) from=21n to=24n
meas tran kit39_s_rise_01_vdd_hi max i(vdd_kit39) from=21n to=24n
meas tran kit39_s_rise_01_vdd_int integ i(vdd_kit39) from=21n to=24n
meas tran kit39_s_rise_01_vss_hi max i(vss_kit39) from=21n to=24n
meas tran kit39_s_rise_01_vss_lo min i(vss_kit39) from=21n to=24n
meas tran kit39_s_rise_01_vss_int integ i(vss_kit39) from=21n to=24n
let kit39_s_rise_01_vdd_pk = -1e6*kit39_s_rise_01_vdd_lo
let kit39_s_rise_01_vdd_rev = 1e6*kit39_s_rise_01_vdd_hi
let kit39_s_rise_01_vdd_q = -1e15*kit39_s_rise_01_vdd_int
let kit39_s_rise_01_vss_pk = 1e6*kit39_s_rise_01_vss_hi
let kit39_s_rise_01_vss_rev = -1e6*kit39_s_rise_01_vss_lo
let kit39_s_rise_01_vss_q = 1e15*kit39_s_rise_01_vss_int
meas tran kit39_s_fall_01_vdd_lo min i(vdd_kit39) from=24n to=27n
meas tran kit39_s_fall_01_vdd_hi max i(vdd_kit39) from=24n to=27n
meas tran kit39_s_fall_01_vdd_int integ i(vdd_kit39) from=24n to=27n
meas tran kit39_s_fall_01_vss_hi max i(vss_kit39) from=24n to=27n
meas tran kit39_s_fall_01_vss_lo min i(vss_kit39) from=24n to=27n
meas tran kit39_s_fall_01_vss_int integ i(vss_kit39) from=24n to=27n
let kit39_s_fall_01_vdd_pk = -1e6*kit39_s_fall_01_vdd_lo
let kit39_s_fall_01_vdd_rev = 1e6*kit39_s_fall_01_vdd_hi
let kit39_s_fall_01_vdd_q = -1e15*kit39_s_fall_01_vdd_int
let kit39_s_fall_01_vss_pk = 1e6*kit39_s_fall_01_vss_hi
let kit39_s_fall_01_vss_rev = -1e6*kit39_s_fall_01_vss_lo
let kit39_s_fall_01_vss_q = 1e15*kit39_s_fall_01_vss_int
compose kit39_vdd_all values $&kit39_a0_rise_vdd_pk $&kit39_s_rise_10_vdd_pk $&kit39_a1_rise_vdd_pk $&kit39_a1_fall_vdd_pk $&kit39_s_fall_10_vdd_pk $&kit39_a0_fall_vdd_pk $&kit39_s_rise_01_vdd_pk $&kit39_s_fall_01_vdd_pk
let kit39_vdd_pk = maximum(kit39_vdd_all)
compose kit39_vss_all values $&kit39_a0_rise_vss_pk $&kit39_s_rise_10_vss_pk $&kit39_a1_rise_vss_pk $&kit39_a1_fall_vss_pk $&kit39_s_fall_10_vss_pk $&kit39_a0_fall_vss_pk $&kit39_s_rise_01_vss_pk $&kit39_s_fall_01_vss_pk
let kit39_vss_pk = maximum(kit39_vss_all)
echo "ours10_a0_rise_vdd_pk = $&ours10_a0_rise_vdd_pk"
echo "ours10_a0_rise_vdd_rev = $&ours10_a0_rise_vdd_rev"
echo "ours10_a0_rise_vdd_q = $&ours10_a0_rise_vdd_q"
echo "ours10_a0_rise_vss_pk = $&ours10_a0_rise_vss_pk"
echo "ours10_a0_rise_vss_rev = $&ours10_a0_rise_vss_rev"
echo "ours10_a0_rise_vss_q = $&ours10_a0_rise_vss_q"
echo "ours10_s_rise_10_vdd_pk = $&ours10_s_rise_10_vdd_pk"
echo "ours10_s_rise_10_vdd_rev = $&ours10_s_rise_10_vdd_rev"
echo "ours10_s_rise_10_vdd_q = $&ours10_s_rise_10_vdd_q"
echo "ours10_s_rise_10_vss_pk = $&ours10_s_rise_10_vss_pk"
echo "ours10_s_rise_10_vss_rev = $&ours10_s_rise_10_vss_rev"
echo "ours10_s_rise_10_vss_q = $&ours10_s_rise_10_vss_q"
echo "ours10_a1_rise_vdd_pk = $&ours10_a1_rise_vdd_pk"
echo "ours10_a1_rise_vdd_rev = $&ours10_a1_rise_vdd_rev"
echo "ours10_a1_rise_vdd_q = $&ours10_a1_rise_vdd_q"
echo "ours10_a1_rise_vss_pk = $&ours10_a1_rise_vss_pk"
echo "ours10_a1_rise_vss_rev = $&ours10_a1_rise_vss_rev"
echo "ours10_a1_rise_vss_q = $&ours10_a1_rise_vss_q"
echo "ours10_a1_fall_vdd_pk = $&ours10_a1_fall_vdd_pk"
echo "ours10_a1_fall_vdd_rev = $&ours10_a1_fall_vdd_rev"
echo "ours10_a1_fall_vdd_q = $&ours10_a1_fall_vdd_q"
echo "ours10_a1_fall_vss_pk = $&ours10_a1_fall_vss_pk"
echo "ours10_a1_fall_vss_rev = $&ours10_a1_fall_vss_rev"
echo "ours10_a1_fall_vss_q = $&ours10_a1_fall_vss_q"
echo "ours10_s_fall_10_vdd_pk = $&ours10_s_fall_10_vdd_pk"
echo "ours10_s_fall_10_vdd_rev = $&ours10_s_fall_10_vdd_rev"
echo "ours10_s_fall_10_vdd_q = $&ours10_s_fall_10_vdd_q"
echo "ours10_s_fall_10_vss_pk = $&ours10_s_fall_10_vss_pk"
echo "ours10_s_fall_10_vss_rev = $&ours10_s_fall_10_vss_rev"
echo "ours10_s_fall_10_vss_q = $&ours10_s_fall_10_vss_q"
echo "ours10_a0_fall_vdd_pk = $&ours10_a0_fall_vdd_pk"
echo "ours10_a0_fall_vdd_rev = $&ours10_a0_fall_vdd_rev"
echo "ours10_a0_fall_vdd_q = $&ours10_a0_fall_vdd_q"
echo "ours10_a0_fall_vss_pk = $&ours10_a0_fall_vss_pk"
echo "ours10_a0_fall_vss_rev = $&ours10_a0_fall_vss_rev"
echo "ours10_a0_fall_vss_q = $&ours10_a0_fall_vss_q"
echo "ours10_s_rise_01_vdd_pk = $&ours10_s_rise_01_vdd_pk"
echo "ours10_s_rise_01_vdd_rev = $&ours10_s_rise_01_vdd_rev"
echo "ours10_s_rise_01_vdd_q = $&ours10_s_rise_01_vdd_q"
echo "ours10_s_rise_01_vss_pk = $&ours10_s_rise_01_vss_pk"
echo "ours10_s_rise_01_vss_rev = $&ours10_s_rise_01_vss_rev"
echo "ours10_s_rise_01_vss_q = $&ours10_s_rise_01_vss_q"
echo "ours10_s_fall_01_vdd_pk = $&ours10_s_fall_01_vdd_pk"
echo "ours10_s_fall_01_vdd_rev = $&ours10_s_fall_01_vdd_rev"
echo "ours10_s_fall_01_vdd_q = $&ours10_s_fall_01_vdd_q"
echo "ours10_s_fall_01_vss_pk = $&ours10_s_fall_01_vss_pk"
echo "ours10_s_fall_01_vss_rev = $&ours10_s_fall_01_vss_rev"
echo "ours10_s_fall_01_vss_q = $&ours10_s_fall_01_vss_q"
echo "ours10_vdd_pk = $&ours10_vdd_pk"
echo "ours10_vss_pk = $&ours10_vss_pk"
echo "ours39_a0_rise_vdd_pk = $&ours39_a0_rise_vdd_pk"
echo "ours39_a0_rise_vdd_rev = $&ours39_a0_rise_vdd_rev"
echo "ours39_a0_rise_vdd_q = $&ours39_a0_rise_vdd_q"
echo "ours39_a0_rise_vss_pk = $&ours39_a0_rise_vss_pk"
echo "ours39_a0_rise_vss_rev = $&ours39_a0_rise_vss_rev"
echo "ours39_a0_rise_vss_q = $&ours39_a0_rise_vss_q"
echo "ours39_s_rise_10_vdd_pk = $&ours39_s_rise_10_vdd_pk"
echo "ours39_s_rise_10_vdd_rev = $&ours39_s_rise_10_vdd_rev"
echo "ours39_s_rise_10_vdd_q = $&ours39_s_rise_10_vdd_q"
echo "ours39_s_rise_10_vss_pk = $&ours39_s_rise_10_vss_pk"
echo "ours39_s_rise_10_vss_rev = $&ours39_s_rise_10_vss_rev"
echo "ours39_s_rise_10_vss_q = $&ours39_s_rise_10_vss_q"
echo "ours39_a1_rise_vdd_pk = $&ours39_a1_rise_vdd_pk"
echo "ours39_a1_rise_vdd_rev = $&ours39_a1_rise_vdd_rev"
echo "ours39_a1_rise_vdd_q = $&ours39_a1_rise_vdd_q"
echo "ours39_a1_rise_vss_pk = $&ours39_a1_rise_vss_pk"
echo "ours39_a1_rise_vss_rev = $&ours39_a1_rise_vss_rev"
echo "ours39_a1_rise_vss_q = $&ours39_a1_rise_vss_q"
echo "ours39_a1_fall_vdd_pk = $&ours39_a1_fall_vdd_pk"
echo "ours39_a1_fall_vdd_rev = $&ours39_a1_fall_vdd_rev"
echo "ours39_a1_fall_vdd_q = $&ours39_a1_fall_vdd_q"
echo "ours39_a1_fall_vss_pk = $&ours39_a1_fall_vss_pk"
echo "ours39_a1_fall_vss_rev = $&ours39_a1_fall_vss_rev"
echo "ours39_a1_fall_vss_q = $&ours39_a1_fall_vss_q"
echo "ours39_s_fall_10_vdd_pk = $&ours39_s_fall_10_vdd_pk"
echo "ours39_s_fall_10_vdd_rev = $&ours39_s_fall_10_vdd_rev"
echo "ours39_s_fall_10_vdd_q = $&ours39_s_fall_10_vdd_q"
echo "ours39_s_fall_10_vss_pk = $&ours39_s_fall_10_vss_pk"
echo "ours39_s_fall_10_vss_rev = $&ours39_s_fall_10_vss_rev"
echo "ours39_s_fall_10_vss_q = $&ours39_s_fall_10_vss_q"
echo "ours39_a0_fall_vdd_pk = $&ours39_a0_fall_vdd_pk"
echo "ours39_a0_fall_vdd_rev = $&ours39_a0_fall_vdd_rev"
echo "ours39_a0_fall_vdd_q = $&ours39_a0_fall_vdd_q"
echo "ours39_a0_fall_vss_pk = $&ours39_a0_fall_vss_pk"
echo "ours39_a0_fall_vss_rev = $&ours39_a0_fall_vss_rev"
echo "ours39_a0_fall_vss_q = $&ours39_a0_fall_vss_q"
echo "ours39_s_rise_01_vdd_pk = $&ours39_s_rise_01_vdd_pk"
echo "ours39_s_rise_01_vdd_rev = $&ours39_s_rise_01_vdd_rev"
echo "ours39_s_rise_01_vdd_q = $&ours39_s_rise_01_vdd_q"
echo "ours39_s_rise_01_vss_pk = $&ours39_s_rise_01_vss_pk"
echo "ours39_s_rise_01_vss_rev = $&ours39_s_rise_01_vss_rev"
echo "ours39_s_rise_01_vss_q = $&ours39_s_rise_01_vss_q"
echo "ours39_s_fall_01_vdd_pk = $&ours39_s_fall_01_vdd_pk"
echo "ours39_s_fall_01_vdd_rev = $&ours39_s_fall_01_vdd_rev"
echo "ours39_s_fall_01_vdd_q = $&ours39_s_fall_01_vdd_q"
echo "ours39_s_fall_01_vss_pk = $&ours39_s_fall_01_vss_pk"
echo "ours39_s_fall_01_vss_rev = $&ours39_s_fall_01_vss_rev"
echo "ours39_s_fall_01_vss_q = $&ours39_s_fall_01_vss_q"
echo "ours39_vdd_pk = $&ours39_vdd_pk"
echo "ours39_vss_pk = $&ours39_vss_pk"
echo "kit10_a0_rise_vdd_pk = $&kit10_a0_rise_vdd_pk"
echo "kit10_a0_rise_vdd_rev = $&kit10_a0_rise_vdd_rev"
echo "kit10_a0_rise_vdd_q = $&kit10_a0_rise_vdd_q"
echo "kit10_a0_rise_vss_pk = $&kit10_a0_rise_vss_pk"
echo "kit10_a0_rise_vss_rev = $&kit10_a0_rise_vss_rev"
echo "kit10_a0_rise_vss_q = $&kit10_a0_rise_vss_q"
echo "kit10_s_rise_10_vdd_pk = $&kit10_s_rise_10_vdd_pk"
echo "kit10_s_rise_10_vdd_rev = $&kit10_s_rise_10_vdd_rev"
echo "kit10_s_rise_10_vdd_q = $&kit10_s_rise_10_vdd_q"
echo "kit10_s_rise_10_vss_pk = $&kit10_s_rise_10_vss_pk"
echo "kit10_s_rise_10_vss_rev = $&kit10_s_rise_10_vss_rev"
echo "kit10_s_rise_10_vss_q = $&kit10_s_rise_10_vss_q"
echo "kit10_a1_rise_vdd_pk = $&kit10_a1_rise_vdd_pk"
echo "kit10_a1_rise_vdd_rev = $&kit10_a1_rise_vdd_rev"
echo "kit10_a1_rise_vdd_q = $&kit10_a1_rise_vdd_q"
echo "kit10_a1_rise_vss_pk = $&kit10_a1_rise_vss_pk"
echo "kit10_a1_rise_vss_rev = $&kit10_a1_rise_vss_rev"
echo "kit10_a1_rise_vss_q = $&kit10_a1_rise_vss_q"
echo "kit10_a1_fall_vdd_pk = $&kit10_a1_fall_vdd_pk"
echo "kit10_a1_fall_vdd_rev = $&kit10_a1_fall_vdd_rev"
echo "kit10_a1_fall_vdd_q = $&kit10_a1_fall_vdd_q"
echo "kit10_a1_fall_vss_pk = $&kit10_a1_fall_vss_pk"
echo "kit10_a1_fall_vss_rev = $&kit10_a1_fall_vss_rev"
echo "kit10_a1_fall_vss_q = $&kit10_a1_fall_vss_q"
echo "kit10_s_fall_10_vdd_pk = $&kit10_s_fall_10_vdd_pk"
echo "kit10_s_fall_10_vdd_rev = $&kit10_s_fall_10_vdd_rev"
echo "kit10_s_fall_10_vdd_q = $&kit10_s_fall_10_vdd_q"
echo "kit10_s_fall_10_vss_pk = $&kit10_s_fall_10_vss_pk"
echo "kit10_s_fall_10_vss_rev = $&kit10_s_fall_10_vss_rev"
echo "kit10_s_fall_10_vss_q = $&kit10_s_fall_10_vss_q"
echo "kit10_a0_fall_vdd_pk = $&kit10_a0_fall_vdd_pk"
echo "kit10_a0_fall_vdd_rev = $&kit10_a0_fall_vdd_rev"
echo "kit10_a0_fall_vdd_q = $&kit10_a0_fall_vdd_q"
echo "kit10_a0_fall_vss_pk = $&kit10_a0_fall_vss_pk"
echo "kit10_a0_fall_vss_rev = $&kit10_a0_fall_vss_rev"
echo "kit10_a0_fall_vss_q = $&kit10_a0_fall_vss_q"
echo "kit10_s_rise_01_vdd_pk = $&kit10_s_rise_01_vdd_pk"
echo "kit10_s_rise_01_vdd_rev = $&kit10_s_rise_01_vdd_rev"
echo "kit10_s_rise_01_vdd_q = $&kit10_s_rise_01_vdd_q"
echo "kit10_s_rise_01_vss_pk = $&kit10_s_rise_01_vss_pk"
echo "kit10_s_rise_01_vss_rev = $&kit10_s_rise_01_vss_rev"
echo "kit10_s_rise_01_vss_q = $&kit10_s_rise_01_vss_q"
echo "kit10_s_fall_01_vdd_pk = $&kit10_s_fall_01_vdd_pk"
echo "kit10_s_fall_01_vdd_rev = $&kit10_s_fall_01_vdd_rev"
echo "kit10_s_fall_01_vdd_q = $&kit10_s_fall_01_vdd_q"
echo "kit10_s_fall_01_vss_pk = $&kit10_s_fall_01_vss_pk"
echo "kit10_s_fall_01_vss_rev = $&kit10_s_fall_01_vss_rev"
echo "kit10_s_fall_01_vss_q = $&kit10_s_fall_01_vss_q"
echo "kit10_vdd_pk = $&kit10_vdd_pk"
echo "kit10_vss_pk = $&kit10_vss_pk"
echo "kit39_a0_rise_vdd_pk = $&kit39_a0_rise_vdd_pk"
echo "kit39_a0_rise_vdd_rev = $&kit39_a0_rise_vdd_rev"
echo "kit39_a0_rise_vdd_q = $&kit39_a0_rise_vdd_q"
echo "kit39_a0_rise_vss_pk = $&kit39_a0_rise_vss_pk"
echo "kit39_a0_rise_vss_rev = $&kit39_a0_rise_vss_rev"
echo "kit39_a0_rise_vss_q = $&kit39_a0_rise_vss_q"
echo "kit39_s_rise_10_vdd_pk = $&kit39_s_rise_10_vdd_pk"
echo "kit39_s_rise_10_vdd_rev = $&kit39_s_rise_10_vdd_rev"
echo "kit39_s_rise_10_vdd_q = $&kit39_s_rise_10_vdd_q"
echo "kit39_s_rise_10_vss_pk = $&kit39_s_rise_10_vss_pk"
echo "kit39_s_rise_10_vss_rev = $&kit39_s_rise_10_vss_rev"
echo "kit39_s_rise_10_vss_q = $&kit39_s_rise_10_vss_q"
echo "kit39_a1_rise_vdd_pk = $&kit39_a1_rise_vdd_pk"
echo "kit39_a1_rise_vdd_rev = $&kit39_a1_rise_vdd_rev"
echo "kit39_a1_rise_vdd_q = $&kit39_a1_rise_vdd_q"
echo "kit39_a1_rise_vss_pk = $&kit39_a1_rise_vss_pk"
echo "kit39_a1_rise_vss_rev = $&kit39_a1_rise_vss_rev"
echo "kit39_a1_rise_vss_q = $&kit39_a1_rise_vss_q"
echo "kit39_a1_fall_vdd_pk = $&kit39_a1_fall_vdd_pk"
echo "kit39_a1_fall_vdd_rev = $&kit39_a1_fall_vdd_rev"
echo "kit39_a1_fall_vdd_q = $&kit39_a1_fall_vdd_q"
echo "kit39_a1_fall_vss_pk = $&kit39_a1_fall_vss_pk"
echo "kit39_a1_fall_vss_rev = $&kit39_a1_fall_vss_rev"
echo "kit39_a1_fall_vss_q = $&kit39_a1_fall_vss_q"
echo "kit39_s_fall_10_vdd_pk = $&kit39_s_fall_10_vdd_pk"
echo "kit39_s_fall_10_vdd_rev = $&kit39_s_fall_10_vdd_rev"
echo "kit39_s_fall_10_vdd_q = $&kit39_s_fall_10_vdd_q"
echo "kit39_s_fall_10_vss_pk = $&kit39_s_fall_10_vss_pk"
echo "kit39_s_fall_10_vss_rev = $&kit39_s_fall_10_vss_rev"
echo "kit39_s_fall_10_vss_q = $&kit39_s_fall_10_vss_q"
echo "kit39_a0_fall_vdd_pk = $&kit39_a0_fall_vdd_pk"
echo "kit39_a0_fall_vdd_rev = $&kit39_a0_fall_vdd_rev"
echo "kit39_a0_fall_vdd_q = $&kit39_a0_fall_vdd_q"
echo "kit39_a0_fall_vss_pk = $&kit39_a0_fall_vss_pk"
echo "kit39_a0_fall_vss_rev = $&kit39_a0_fall_vss_rev"
echo "kit39_a0_fall_vss_q = $&kit39_a0_fall_vss_q"
echo "kit39_s_rise_01_vdd_pk = $&kit39_s_rise_01_vdd_pk"
echo "kit39_s_rise_01_vdd_rev = $&kit39_s_rise_01_vdd_rev"
echo "kit39_s_rise_01_vdd_q = $&kit39_s_rise_01_vdd_q"
echo "kit39_s_rise_01_vss_pk = $&kit39_s_rise_01_vss_pk"
echo "kit39_s_rise_01_vss_rev = $&kit39_s_rise_01_vss_rev"
echo "kit39_s_rise_01_vss_q = $&kit39_s_rise_01_vss_q"
echo "kit39_s_fall_01_vdd_pk = $&kit39_s_fall_01_vdd_pk"
echo "kit39_s_fall_01_vdd_rev = $&kit39_s_fall_01_vdd_rev"
echo "kit39_s_fall_01_vdd_q = $&kit39_s_fall_01_vdd_q"
echo "kit39_s_fall_01_vss_pk = $&kit39_s_fall_01_vss_pk"
echo "kit39_s_fall_01_vss_rev = $&kit39_s_fall_01_vss_rev"
echo "kit39_s_fall_01_vss_q = $&kit39_s_fall_01_vss_q"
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
