* A small netlist in the form signoff extract writes, for the sweep's netlist test
.subckt otr_einvn_4 Z A TE_B VDD VSS
X0 Z A nmid VSS sg13_lv_nmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
Cw0 A Z 1e-16
.ends
