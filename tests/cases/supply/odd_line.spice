* otr_einvn_4 with a resistor, which the split cannot place in a group
.subckt otr_einvn_4 Z A TE_B VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.72u l=0.13u
R1 Z A 10
.ends otr_einvn_4
