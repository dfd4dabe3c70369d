* otr_wide inverter, its p device one track past the width limit
.subckt otr_wide Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=360.18u l=0.13u ng=1 m=1
.ends
