* Loaded output slew of otr_ebufn_8 against sg13g2_ebufn_8, A to Z with TE_B low
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 1n 0 1.161n {vdd} 6n {vdd} 6.161n 0)
vte te_b 0 0
xours zo a te_b vdd vss otr_ebufn_8
xkit zk a te_b vdd vss sg13g2_ebufn_8
cours zo 0 312f
ckit zk 0 312f
.tran 2p 12n
.meas tran ours_rise trig v(zo) val='0.2*vdd' rise=1 targ v(zo) val='0.8*vdd' rise=1
.meas tran kit_rise trig v(zk) val='0.2*vdd' rise=1 targ v(zk) val='0.8*vdd' rise=1
.meas tran ours_fall trig v(zo) val='0.8*vdd' fall=1 targ v(zo) val='0.2*vdd' fall=1
.meas tran kit_fall trig v(zk) val='0.8*vdd' fall=1 targ v(zk) val='0.2*vdd' fall=1
.meas tran rise_ratio param='ours_rise/kit_rise'
.meas tran fall_ratio param='ours_fall/kit_fall'
.end
