* otr_einvn_4 tri-state inverter, Z = !A while TE_B is low
* Both stacks have their enable device at Z and their data device at the
* rail, so the driver off leaves Z only the enable devices' drains (doc/supply.rst,
* Output-stage sweep).
.subckt otr_einvn_4 Z A TE_B VDD VSS
XN0 TE TE_B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XP0 TE TE_B VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XN1 Z TE nmid VSS sg13_lv_nmos w=3.60u l=0.13u ng=5 m=1
XN2 nmid A VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=5 m=1
XP1 Z TE_B pmid VDD sg13_lv_pmos w=5.40u l=0.13u ng=6 m=1
XP2 pmid A VDD VDD sg13_lv_pmos w=4.50u l=0.13u ng=5 m=1
.ends
