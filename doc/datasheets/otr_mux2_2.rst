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
A0   input      Metal2     3.01         2.91
A1   input      Metal2     2.94         2.84
S    input      Metal2     6.35         6.15
X    output     Metal2     none stated  none stated
===  =========  =========  ===========  ===========

typ is typ_1p20V_25C and slow is slow_1p08V_125C. X drives 1.00 to 600 fF at both corners (min_capacitance to max_capacitance). The tables index the external load, and X states no capacitance.

Size
----

===================  ==========  ===========  ========  =====  ==========
Cell                 Width (um)  Height (um)  Site      Sites  Area (um2)
===================  ==========  ===========  ========  =====  ==========
otr_mux2_2           5.76        3.78         CoreSite  12     21.77
sg13g2_mux2_2 (kit)  5.28        3.78         CoreSite  11     19.96
===================  ==========  ===========  ========  =====  ==========

otr_mux2_2 takes 1.09 times the area of sg13g2_mux2_2.

Timing
------

Figures are at an input slew of 329 ps and an external load of 130 fF, the middle of the tables. Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply.

=======  ====  ==============  =============  ===============  ==============
Arc      Edge  typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
=======  ====  ==============  =============  ===============  ==============
A0 to X  rise  420             264            605              409
A0 to X  fall  382             206            560              336
A1 to X  rise  419             264            604              409
A1 to X  fall  381             206            559              336
S to X   rise  421             264            647              409
S to X   fall  394             203            607              334
=======  ====  ==============  =============  ===============  ==============

Energy and leakage
------------------

Internal energy per output edge at the same point. Leakage over the input states averages 0.275 nW at typ and 1.37 nW at slow. The Liberty holds the full tables, and Comparison with the kit, section otr_mux2_2 against sg13g2_mux2_2, sets each figure beside the kit's.

===  ==============  =============  =============  ==============  ==============
Pin  State           typ rise (fJ)  typ fall (fJ)  slow rise (fJ)  slow fall (fJ)
===  ==============  =============  =============  ==============  ==============
A0   default         10.2           15.8           8.67            12.5
A1   default         9.81           16.2           8.38            12.7
S    A0 = 0, A1 = 1  11.1           23.0           9.23            18.0
S    A0 = 1, A1 = 0  20.1           15.9           16.2            12.4
S    default         20.1           15.9           16.2            12.4
===  ==============  =============  =============  ==============  ==============

Supply current
--------------

Peak current (uA) and charge (fC) per edge at typ_1p20V_25C and 78 fF (39 fF per unit of drive).

=======================================  ======  ====  ======  ===  ======  ====  ======  ====
Edge                                     VDD uA  kit   VSS uA  kit  VDD fC  kit   VSS fC  kit
=======================================  ======  ====  ======  ===  ======  ====  ======  ====
A0 rises with S = 0, X rises             409     414   75.3    109  102     101   13.4    12.7
S rises with A0 = 1 and A1 = 0, X falls  96.7    101   478     457  12.8    14.1  110     110
A1 rises with S = 1, X rises             405     408   71.1    102  101     99.5  12.4    12.0
A1 falls with S = 1, X falls             73.3    75.3  478     457  13.3    13.8  102     101
S falls with A0 = 1 and A1 = 0, X rises  409     414   85.1    112  110     108   12.6    12.4
A0 falls with S = 0, X falls             70.8    66.8  467     448  13.1    12.1  102     100
S rises with A0 = 0 and A1 = 1, X rises  409     414   164     195  102     102   18.9    17.8
S falls with A0 = 0 and A1 = 1, X falls  145     136   478     458  18.7    17.3  102     101
=======================================  ======  ====  ======  ===  ======  ====  ======  ====

Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads.

=================  ======  =====  ===================
Spec row           Figure  Limit  Against
=================  ======  =====  ===================
slew_mux2_2_rise   0.993   1.0    at or below the kit
slew_mux2_2_fall   0.968   1.0    at or below the kit
supply_mux2_2_vdd  0.986   1.0    at or below the kit
supply_mux2_2_vss  1.04    1.0    above the kit
=================  ======  =====  ===================
