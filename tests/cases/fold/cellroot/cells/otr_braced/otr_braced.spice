* otr_braced inverter with a braced input net
.subckt otr_braced Y A{1} VDD VSS
XN0 Y A{1} VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP0 Y A{1} VDD VDD sg13_lv_pmos w=3.60u l=0.13u ng=1 m=1
.ends
