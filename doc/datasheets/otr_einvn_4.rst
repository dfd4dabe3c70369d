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
A     input      Metal2     16.5        15.9
TE_B  input      Metal2     10.3        9.76
Z     output     Metal1     15.0        15.0
====  =========  =========  ==========  ===========

typ is typ_1p20V_25C and slow is slow_1p08V_125C. Z's capacitance is that with the driver off. Z drives 1.00 to 1200 fF at both corners (min_capacitance to max_capacitance). The tables index the external load, and a timing tool adds Z's own capacitance to it, so it is pessimistic by that much.

Size
----

====================  ==========  ===========  ========  =====  ==========
Cell                  Width (um)  Height (um)  Site      Sites  Area (um2)
====================  ==========  ===========  ========  =====  ==========
otr_einvn_4           6.72        3.78         CoreSite  14     25.40
sg13g2_einvn_4 (kit)  6.24        3.78         CoreSite  13     23.59
====================  ==========  ===========  ========  =====  ==========

otr_einvn_4 takes 1.08 times the area of sg13g2_einvn_4.

Timing
------

Figures are at an input slew of 329 ps and an external load of 156 fF, the middle of the tables. Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply. A disable arc gives the time at which the driver has turned off as both delay and slew.

==================  ======  ==============  =============  ===============  ==============
Arc                 Edge    typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
==================  ======  ==============  =============  ===============  ==============
A to Z              rise    345             312            481              469
A to Z              fall    278             206            377              311
TE_B to Z, enable   Z to 1  339             309            481              469
TE_B to Z, enable   Z to 0  334             188            488              308
TE_B to Z, disable  0 to Z  142             142            193              193
TE_B to Z, disable  1 to Z  26.2            26.2           26.7             26.7
==================  ======  ==============  =============  ===============  ==============

Energy and leakage
------------------

Internal energy per output edge at the same point. Leakage over the input states averages 0.320 nW at typ and 1.18 nW at slow. The Liberty holds the full tables, and Comparison with the kit, section otr_einvn_4 against sg13g2_einvn_4, sets each figure beside the kit's.

====  =======  =============  =============  ==============  ==============
Pin   State    typ rise (fJ)  typ fall (fJ)  slow rise (fJ)  slow fall (fJ)
====  =======  =============  =============  ==============  ==============
A     default  20.1           -1.61          15.9            -1.08
TE_B  default  35.5           27.4           27.7            21.5
====  =======  =============  =============  ==============  ==============

Supply current
--------------

Peak current (uA) and charge (fC) per edge at typ_1p20V_25C and 156 fF (39 fF per unit of drive).

=====================  ======  ====  ======  ====  ======  =====  ======  =====
Edge                   VDD uA  kit   VSS uA  kit   VDD fC  kit    VSS fC  kit
=====================  ======  ====  ======  ====  ======  =====  ======  =====
A rises, Z falls       11.6    5.04  746     616   -1.06   -1.39  205     200
A falls, Z rises       482     441   7.83    3.42  204     200    -1.91   -1.77
TE_B rises from Z = 1  15.6    9.69  111     80.5  -4.38   -4.18  6.38    4.38
TE_B falls, Z falls    186     184   705     599   21.6    16.6   206     201
TE_B rises from Z = 0  11.0    7.22  138     109   -5.69   -5.31  8.02    5.82
TE_B falls, Z rises    638     557   99.6    94.1  215     210    6.75    5.28
=====================  ======  ====  ======  ====  ======  =====  ======  =====

Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads. zcap_einvn_4 compares Z's capacitance with the driver off.

==================  ======  =====  ===================
Spec row            Figure  Limit  Against
==================  ======  =====  ===================
slew_einvn_4_rise   0.930   1.0    at or below the kit
slew_einvn_4_fall   0.847   1.0    at or below the kit
supply_einvn_4_vdd  1.15    1.0    above the kit
supply_einvn_4_vss  1.22    1.0    above the kit
zcap_einvn_4        1.29    1.0    above the kit
==================  ======  =====  ===================
