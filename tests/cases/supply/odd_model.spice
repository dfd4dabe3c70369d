* otr_einvn_4 with a thick-oxide device
.subckt otr_einvn_4 Z A TE_B VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.72u l=0.13u
X1 Z A VSS VSS sg13_hv_nmos w=0.72u l=0.45u
.ends otr_einvn_4
