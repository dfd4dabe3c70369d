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
A0   input      Metal2     2.73         2.64
A1   input      Metal2     2.88         2.79
S    input      Metal2     5.70         5.51
X    output     Metal1     none stated  none stated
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
A0 to X  rise  410             263            591              406
A0 to X  fall  397             207            581              339
A1 to X  rise  410             262            591              406
A1 to X  fall  398             207            582              339
S to X   rise  411             262            632              406
S to X   fall  407             205            628              337
=======  ====  ==============  =============  ===============  ==============

Energy and leakage
------------------

Internal energy per output edge at the same point. Leakage over the input states averages 0.264 nW at typ and 1.30 nW at slow. The Liberty holds the full tables, and Comparison with the kit, section otr_mux2_2 against sg13g2_mux2_2, sets each figure beside the kit's.

===  ==============  =============  =============  ==============  ==============
Pin  State           typ rise (fJ)  typ fall (fJ)  slow rise (fJ)  slow fall (fJ)
===  ==============  =============  =============  ==============  ==============
A0   default         9.68           14.5           8.22            11.4
A1   default         9.27           15.0           7.89            11.8
S    A0 = 0, A1 = 1  10.5           21.3           8.64            16.6
S    A0 = 1, A1 = 0  19.0           14.9           15.3            11.8
S    default         19.0           14.9           15.3            11.8
===  ==============  =============  =============  ==============  ==============

Supply current
--------------

Peak current (uA) and charge (fC) per edge at typ_1p20V_25C and 78 fF (39 fF per unit of drive).

=======================================  ======  ====  ======  ===  ======  ====  ======  ====
Edge                                     VDD uA  kit   VSS uA  kit  VDD fC  kit   VSS fC  kit
=======================================  ======  ====  ======  ===  ======  ====  ======  ====
A0 rises with S = 0, X rises             413     414   74.0    109  102     101   12.4    12.7
S rises with A0 = 1 and A1 = 0, X falls  79.7    101   466     457  12.1    14.1  109     110
A1 rises with S = 1, X rises             408     408   69.4    102  101     99.5  11.5    12.0
A1 falls with S = 1, X falls             61.6    75.3  466     457  12.4    13.8  102     101
S falls with A0 = 1 and A1 = 0, X rises  413     414   83.5    112  109     108   11.8    12.4
A0 falls with S = 0, X falls             58.3    66.8  456     448  11.9    12.1  101     100
S rises with A0 = 0 and A1 = 1, X rises  413     414   156     195  102     102   17.3    17.8
S falls with A0 = 0 and A1 = 1, X falls  131     136   467     458  17.2    17.3  102     101
=======================================  ======  ====  ======  ===  ======  ====  ======  ====

Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads.

=================  ======  =====  ===================
Spec row           Figure  Limit  Against
=================  ======  =====  ===================
slew_mux2_2_rise   0.983   1.0    at or below the kit
slew_mux2_2_fall   0.984   1.0    at or below the kit
supply_mux2_2_vdd  0.996   1.0    at or below the kit
supply_mux2_2_vss  1.02    1.0    above the kit
=================  ======  =====  ===================
