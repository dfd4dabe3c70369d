* otr_einvn_4 with an inverter on an input that the cell does not have
.subckt otr_einvn_4 Z A TE_B VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.72u l=0.13u
X1 Z A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X2 bb B VSS VSS sg13_lv_nmos w=0.72u l=0.13u
X3 bb B VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ends otr_einvn_4
