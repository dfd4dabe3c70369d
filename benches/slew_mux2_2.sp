* Loaded output slew of otr_mux2_2 against sg13g2_mux2_2, A0 to X with S low
vdd vdd 0 {vdd}
vss vss 0 0
va0 a0 0 pwl(0 0 1n 0 1.161n {vdd} 6n {vdd} 6.161n 0)
va1 a1 0 0
vs s 0 0
xours xo a0 a1 s vdd vss otr_mux2_2
xkit xk a0 a1 s vdd vss sg13g2_mux2_2
cours xo 0 78f
ckit xk 0 78f
.tran 2p 12n
.meas tran ours_rise trig v(xo) val='0.2*vdd' rise=1 targ v(xo) val='0.8*vdd' rise=1
.meas tran kit_rise trig v(xk) val='0.2*vdd' rise=1 targ v(xk) val='0.8*vdd' rise=1
.meas tran ours_fall trig v(xo) val='0.8*vdd' fall=1 targ v(xo) val='0.2*vdd' fall=1
.meas tran kit_fall trig v(xk) val='0.8*vdd' fall=1 targ v(xk) val='0.2*vdd' fall=1
.meas tran rise_ratio param='ours_rise/kit_rise'
.meas tran fall_ratio param='ours_fall/kit_fall'
.end
