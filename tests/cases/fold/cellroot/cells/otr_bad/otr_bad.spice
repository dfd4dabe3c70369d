* otr_bad inverter with a width off the track grid
.subckt otr_bad Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ends
