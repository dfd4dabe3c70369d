.. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's run; do not edit.

otr_ebufn_8
===========

Tri-state buffer: Z = A while TE_B is low, high impedance while TE_B is high.

Function
--------

=  ====  =
A  TE_B  Z
=  ====  =
0  0     0
1  0     1
x  1     Z
=  ====  =

Pins
----

====  =========  =========  ==========  ===========
Pin   Direction  LEF layer  typ C (fF)  slow C (fF)
====  =========  =========  ==========  ===========
A     input      Metal2     6.18        5.97
TE_B  input      Metal2     19.0        17.9
Z     output     Metal2     26.7        26.7
====  =========  =========  ==========  ===========

typ is typ_1p20V_25C and slow is slow_1p08V_125C. Z's capacitance is that with the driver off. Z drives 1.00 to 2400 fF at both corners (min_capacitance to max_capacitance). The tables index the external load, and a timing tool adds Z's own capacitance to it, so it is pessimistic by that much in a setup check and optimistic in a hold check.

Size
----

====================  ==========  ===========  ==============  =====  ==========
Cell                  Width (um)  Height (um)  Site            Sites  Area (um2)
====================  ==========  ===========  ==============  =====  ==========
otr_ebufn_8           7.20        7.56         otr_DoubleSite  15     54.43
sg13g2_ebufn_8 (kit)  12.00       3.78         CoreSite        25     45.36
====================  ==========  ===========  ==============  =====  ==========

otr_ebufn_8 takes 1.20 times the area of sg13g2_ebufn_8. Its otr_DoubleSite rows are declared in lef/otr_sites.lef, which must be read before the cell LEFs, and added by ADDITIONAL_SITES. VSS is on both outer rails and VDD on the middle one, so flipped double rows are legal. The cell may sit under a TopMetal1 VDD strap with no placement rule.

Timing
------

Figures are at an input slew of 329 ps and an external load of 518 fF, the middle of the tables. Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply. A disable arc gives the time at which the driver has turned off as both delay and slew.

==================  ======  ==============  =============  ===============  ==============
Arc                 Edge    typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
==================  ======  ==============  =============  ===============  ==============
A to Z              rise    560             528            835              819
A to Z              fall    448             311            662              510
TE_B to Z, enable   Z to 1  489             528            722              819
TE_B to Z, enable   Z to 0  431             311            647              510
TE_B to Z, disable  0 to Z  144             144            197              197
TE_B to Z, disable  1 to Z  29.5            29.5           28.5             28.5
==================  ======  ==============  =============  ===============  ==============

Energy and leakage
------------------

Internal energy per output edge at the same point. Leakage over the input states averages 0.702 nW at typ and 2.69 nW at slow. The Liberty holds the full tables, and Comparison with the kit, section otr_ebufn_8 against sg13g2_ebufn_8, sets each figure beside the kit's.

====  =======  =============  =============  ==============  ==============
Pin   State    typ rise (fJ)  typ fall (fJ)  slow rise (fJ)  slow fall (fJ)
====  =======  =============  =============  ==============  ==============
A     default  37.0           48.0           29.0            37.5
TE_B  default  65.5           71.0           50.8            55.2
====  =======  =============  =============  ==============  ==============

Supply current
--------------

Peak current (uA) and charge (fC) per edge at typ_1p20V_25C and 312 fF (39 fF per unit of drive).

=====================  ======  ====  ======  ====  ======  =====  ======  ====
Edge                   VDD uA  kit   VSS uA  kit   VDD fC  kit    VSS fC  kit
=====================  ======  ====  ======  ====  ======  =====  ======  ====
A rises, Z rises       869     851   359     347   405     402    39.2    34.4
A falls, Z falls       243     262   1316    1144  39.5    33.5   406     401
TE_B rises from Z = 0  39.9    12.6  276     131   -11.0   -10.3  16.0    7.98
TE_B falls, Z rises    1193    1067  245     187   427     417    27.5    24.8
TE_B rises from Z = 1  38.4    19.7  190     67.3  -8.39   -7.84  12.4    4.60
TE_B falls, Z falls    387     289   1328    1134  56.5    42.1   410     402
=====================  ======  ====  ======  ====  ======  =====  ======  ====

Spec rows are worst ratios to the kit over both corners, and for supply over all edges and loads. zcap_ebufn_8 compares Z's capacitance with the driver off.

==================  ======  =====  ===================
Spec row            Figure  Limit  Against
==================  ======  =====  ===================
slew_ebufn_8_rise   0.991   1.0    at or below the kit
slew_ebufn_8_fall   0.861   1.0    at or below the kit
supply_ebufn_8_vdd  1.13    1.0    above the kit
supply_ebufn_8_vss  1.16    1.0    above the kit
zcap_ebufn_8        1.20    1.0    above the kit
==================  ======  =====  ===================
