.. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's run; do not edit.

otr_mux2_2
==========

Two-input multiplexer: X = S ? A1 : A0.

Function
--------

==  ==  =  =
A0  A1  S  X
==  ==  =  =
0   x   0  0
x   0   1  0
x   1   1  1
1   x   0  1
==  ==  =  =

Pins
----

===  =========  =========  ===========  ===========
Pin  Direction  LEF layer  typ C (fF)   slow C (fF)
===  =========  =========  ===========  ===========
A0   input      Metal2     3.02         2.92
A1   input      Metal2     2.95         2.84
S    input      Metal2     6.35         6.15
X    output     Metal2     none stated  none stated
===  =========  =========  ===========  ===========

typ is typ_1p20V_25C and slow is slow_1p08V_125C. X drives 1.00 to 600 fF at both corners (min_capacitance to max_capacitance). The tables index the external load, and X states no capacitance.

Size
----

===================  ==========  ===========  ========  =====  ==========
Cell                 Width (um)  Height (um)  Site      Sites  Area (um2)
===================  ==========  ===========  ========  =====  ==========
otr_mux2_2           5.28        3.78         CoreSite  11     19.96
sg13g2_mux2_2 (kit)  5.28        3.78         CoreSite  11     19.96
===================  ==========  ===========  ========  =====  ==========

otr_mux2_2 takes 1.00 times the area of sg13g2_mux2_2.

Timing
------

Figures are at an input slew of 329 ps and an external load of 130 fF, the middle of the tables. Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply.

=======  ====  ==============  =============  ===============  ==============
Arc      Edge  typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
=======  ====  ==============  =============  ===============  ==============
A0 to X  rise  397             232            568              358
A0 to X  fall  383             206            562              337
A1 to X  rise  396             232            567              358
A1 to X  fall  383             206            561              337
S to X   rise  398             232            611              358
S to X   fall  396             203            609              334
=======  ====  ==============  =============  ===============  ==============

Energy and leakage
------------------

Internal energy per output edge at the same point. Leakage over the input states averages 0.287 nW at typ and 1.45 nW at slow. The Liberty holds the full tables, and Comparison with the kit, section otr_mux2_2 against sg13g2_mux2_2, sets each figure beside the kit's.

===  ==============  =============  =============  ==============  ==============
Pin  State           typ rise (fJ)  typ fall (fJ)  slow rise (fJ)  slow fall (fJ)
===  ==============  =============  =============  ==============  ==============
A0   default         10.5           15.8           8.93            12.5
A1   default         10.1           16.2           8.63            12.8
S    A0 = 0, A1 = 1  11.3           23.0           9.49            18.0
S    A0 = 1, A1 = 0  20.4           15.9           16.5            12.5
S    default         20.4           15.9           16.5            12.5
===  ==============  =============  =============  ==============  ==============

Supply current
--------------

Peak current (uA) and charge (fC) per edge at typ_1p20V_25C and 78 fF (39 fF per unit of drive).

=======================================  ======  ====  ======  ===  ======  ====  ======  ====
Edge                                     VDD uA  kit   VSS uA  kit  VDD fC  kit   VSS fC  kit
=======================================  ======  ====  ======  ===  ======  ====  ======  ====
A0 rises with S = 0, X rises             459     414   76.1    109  102     101   13.6    12.7
S rises with A0 = 1 and A1 = 0, X falls  95.9    101   477     457  12.8    14.1  110     110
A1 rises with S = 1, X rises             453     408   72.1    102  102     99.5  12.6    12.0
A1 falls with S = 1, X falls             71.8    75.3  477     457  13.3    13.8  102     101
S falls with A0 = 1 and A1 = 0, X rises  459     414   85.8    112  110     108   12.8    12.4
A0 falls with S = 0, X falls             69.2    66.8  466     448  13.1    12.1  102     100
S rises with A0 = 0 and A1 = 1, X rises  459     414   164     195  103     102   19.1    17.8
S falls with A0 = 0 and A1 = 1, X falls  144     136   477     458  18.7    17.3  102     101
=======================================  ======  ====  ======  ===  ======  ====  ======  ====

Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads.

=================  ======  =====  ===================
Spec row           Figure  Limit  Against
=================  ======  =====  ===================
slew_mux2_2_rise   0.878   1.0    at or below the kit
slew_mux2_2_fall   0.970   1.0    at or below the kit
supply_mux2_2_vdd  1.11    1.0    above the kit
supply_mux2_2_vss  1.04    1.0    above the kit
=================  ======  =====  ===================
