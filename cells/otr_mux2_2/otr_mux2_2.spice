* otr_mux2_2 multiplexer, X = S ? A1 : A0
.subckt otr_mux2_2 X A0 A1 S VDD VSS
XN0 Sb S VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
XP0 Sb S VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN2 na0 Sb VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
XN1 xb A0 na0 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
XN4 na1 S VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
XN3 xb A1 na1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
XP1 pa0 S VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP2 xb A0 pa0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP3 pa1 Sb VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP4 xb A1 pa1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN5 X xb VSS VSS sg13_lv_nmos w=1.62u l=0.13u ng=3 m=1
XP5 X xb VDD VDD sg13_lv_pmos w=2.34u l=0.13u ng=3 m=1
.ends
