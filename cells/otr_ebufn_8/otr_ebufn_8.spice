* otr_ebufn_8 tri-state buffer, Z = A while TE_B is low
.subckt otr_ebufn_8 Z A TE_B VDD VSS
XN0 An A VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
XP0 An A VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
* enable inverters, one in each half, because only poly and the merged
* diffusion cross the middle rail
XN1L tel TE_B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP1L tel TE_B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN1U teu TE_B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP1U teu TE_B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output stack
XP2 pmid TE_B VDD VDD sg13_lv_pmos w=9.36u l=0.13u ng=4 m=1
XP3 Z An pmid VDD sg13_lv_pmos w=9.36u l=0.13u ng=4 m=1
XN3L nmidl tel VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=5 m=1
XN2L Z An nmidl VSS sg13_lv_nmos w=3.60u l=0.13u ng=5 m=1
XN3U nmidu teu VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=5 m=1
XN2U Z An nmidu VSS sg13_lv_nmos w=3.60u l=0.13u ng=5 m=1
.ends
