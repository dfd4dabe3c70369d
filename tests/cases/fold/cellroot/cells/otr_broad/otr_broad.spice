* otr_broad inverter, its p device at the width limit of 2000 tracks
.subckt otr_broad Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=360.00u l=0.13u ng=1 m=1
.ends
