# Steps are {edge changes description}, run in order from the -start levels.
# A "-" step only sets up the next edge; "hold L" holds the output at L
# through it, so an enable edge starts from the other rail with no
# precharge current in the cell's rails.

supply::cell otr_einvn_4 -kit sg13g2_einvn_4 -drive 4 \
    -ports {Z A TE_B VDD VSS} -start {A 0 TE_B 0} -enable TE_B -steps {
    a_rise        {A 1}              "A rises, Z falls"
    a_fall        {A 0}              "A falls, Z rises"
    te_b_rise_z1  {TE_B 1}           "TE_B rises from Z = 1"
    -             {hold 1 A 1}       ""
    te_b_fall_z0  {TE_B 0}           "TE_B falls, Z falls"
    te_b_rise_z0  {TE_B 1}           "TE_B rises from Z = 0"
    -             {hold 0 A 0}       ""
    te_b_fall_z1  {TE_B 0}           "TE_B falls, Z rises"
}

supply::cell otr_mux2_2 -kit sg13g2_mux2_2 -drive 2 \
    -ports {X A0 A1 S VDD VSS} -start {A0 0 A1 0 S 0} -steps {
    a0_rise       {A0 1}             "A0 rises with S = 0, X rises"
    s_rise_10     {S 1}              "S rises with A0 = 1 and A1 = 0, X falls"
    a1_rise       {A1 1}             "A1 rises with S = 1, X rises"
    a1_fall       {A1 0}             "A1 falls with S = 1, X falls"
    s_fall_10     {S 0}              "S falls with A0 = 1 and A1 = 0, X rises"
    a0_fall       {A0 0}             "A0 falls with S = 0, X falls"
    -             {A1 1}             ""
    s_rise_01     {S 1}              "S rises with A0 = 0 and A1 = 1, X rises"
    s_fall_01     {S 0}              "S falls with A0 = 0 and A1 = 1, X falls"
}

supply::cell otr_ebufn_8 -kit sg13g2_ebufn_8 -drive 8 \
    -ports {Z A TE_B VDD VSS} -start {A 0 TE_B 0} -enable TE_B -steps {
    a_rise        {A 1}              "A rises, Z rises"
    a_fall        {A 0}              "A falls, Z falls"
    te_b_rise_z0  {TE_B 1}           "TE_B rises from Z = 0"
    -             {hold 0 A 1}       ""
    te_b_fall_z1  {TE_B 0}           "TE_B falls, Z rises"
    te_b_rise_z1  {TE_B 1}           "TE_B rises from Z = 1"
    -             {hold 1 A 0}       ""
    te_b_fall_z0  {TE_B 0}           "TE_B falls, Z falls"
}
