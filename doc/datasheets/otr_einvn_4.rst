.. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's run; do not edit.

otr_einvn_4
===========

Tri-state inverter: Z = !A while TE_B is low, high impedance while TE_B is high.

Function
--------

=  ====  =
A  TE_B  Z
=  ====  =
0  0     1
1  0     0
x  1     Z
=  ====  =

Pins
----

====  =========  =========  ==========  ===========
Pin   Direction  LEF layer  typ C (fF)  slow C (fF)
====  =========  =========  ==========  ===========
A     input      Metal2     14.6        14.0
TE_B  input      Metal2     11.3        10.9
Z     output     Metal2     8.62        8.83
====  =========  =========  ==========  ===========

typ is typ_1p20V_25C and slow is slow_1p08V_125C. Z's capacitance is that with the driver off. Z drives 1.00 to 1200 fF at both corners (min_capacitance to max_capacitance). The tables index the external load, and a timing tool adds Z's own capacitance to it, so it is pessimistic by that much in a setup check and optimistic in a hold check.

Size
----

====================  ==========  ===========  ========  =====  ==========
Cell                  Width (um)  Height (um)  Site      Sites  Area (um2)
====================  ==========  ===========  ========  =====  ==========
otr_einvn_4           7.20        3.78         CoreSite  15     27.22
sg13g2_einvn_4 (kit)  6.24        3.78         CoreSite  13     23.59
====================  ==========  ===========  ========  =====  ==========

otr_einvn_4 takes 1.15 times the area of sg13g2_einvn_4.

Timing
------

Figures are at an input slew of 329 ps and an external load of 156 fF, the middle of the tables. Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply. A disable arc gives the time at which the driver has turned off as both delay and slew.

==================  ======  ==============  =============  ===============  ==============
Arc                 Edge    typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
==================  ======  ==============  =============  ===============  ==============
A to Z              rise    354             317            503              482
A to Z              fall    287             220            409              344
TE_B to Z, enable   Z to 1  336             315            468              472
TE_B to Z, enable   Z to 0  429             215            615              349
TE_B to Z, disable  0 to Z  117             117            160              160
TE_B to Z, disable  1 to Z  9.37            9.37           6.60             6.60
==================  ======  ==============  =============  ===============  ==============

Energy and leakage
------------------

Internal energy per output edge at the same point. Leakage over the input states averages 0.264 nW at typ and 1.14 nW at slow. The Liberty holds the full tables, and Comparison with the kit, section otr_einvn_4 against sg13g2_einvn_4, sets each figure beside the kit's.

====  =======  =============  =============  ==============  ==============
Pin   State    typ rise (fJ)  typ fall (fJ)  slow rise (fJ)  slow fall (fJ)
====  =======  =============  =============  ==============  ==============
A     default  26.3           6.73           20.9            5.72
TE_B  default  24.7           23.1           19.9            18.7
====  =======  =============  =============  ==============  ==============

Supply current
--------------

Peak current (uA) and charge (fC) per edge at typ_1p20V_25C and 156 fF (39 fF per unit of drive).

=====================  ======  ====  ======  ====  ======  =====  ======  =====
Edge                   VDD uA  kit   VSS uA  kit   VDD fC  kit    VSS fC  kit
=====================  ======  ====  ======  ====  ======  =====  ======  =====
A rises, Z falls       36.0    5.04  662     616   5.81    -1.39  215     200
A falls, Z rises       494     441   17.1    3.42  209     200    -0.470  -1.77
TE_B rises from Z = 1  2.32    9.69  145     80.5  -4.18   -4.18  8.63    4.38
TE_B falls, Z falls    77.0    184   615     599   19.6    16.6   202     201
TE_B rises from Z = 0  8.86    7.22  136     109   -2.02   -5.31  10.3    5.82
TE_B falls, Z rises    551     557   32.4    94.1  209     210    3.78    5.28
=====================  ======  ====  ======  ====  ======  =====  ======  =====

Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads. zcap_einvn_4 compares Z's capacitance with the driver off.

==================  ======  =====  ===================
Spec row            Figure  Limit  Against
==================  ======  =====  ===================
slew_einvn_4_rise   0.957   1.0    at or below the kit
slew_einvn_4_fall   0.955   1.0    at or below the kit
supply_einvn_4_vdd  0.989   1.0    at or below the kit
supply_einvn_4_vss  1.08    1.0    above the kit
zcap_einvn_4        0.759   1.0    at or below the kit
==================  ======  =====  ===================
