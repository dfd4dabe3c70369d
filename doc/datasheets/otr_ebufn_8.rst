.. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's report; do not edit.

otr_ebufn_8
===========

Tri-state buffer: Z = A while TE_B is low, high impedance while TE_B is high.

Function
--------

The Liberty gives Z = A, and Z is high impedance (Z in the table) while TE_B is 1.

=  ====  =
A  TE_B  Z
=  ====  =
0  0     0
0  1     Z
1  0     1
1  1     Z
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

typ is typ_1p20V_25C (1.20 V, 25 C) and slow is slow_1p08V_125C (1.08 V, 125 C). An input's capacitance is the greater of its rise and fall figures, and Z's is its capacitance with the driver off.
VDD and VSS run on the Metal1 rails.

Size
----

==============  ===============================  =========================
Size            otr_ebufn_8                      sg13g2_ebufn_8 (kit)
==============  ===============================  =========================
Width (um)      7.20                             12.00
Height (um)     7.56                             3.78
Site            otr_DoubleSite (0.48 x 7.56 um)  CoreSite (0.48 x 3.78 um)
Width in sites  15                               25
Area (um2)      54.43                            45.36
==============  ===============================  =========================

Sizes are the LEF's. otr_ebufn_8 takes 1.20 times the area of sg13g2_ebufn_8, the kit cell of the same drive.

Timing
------

Figures are read at three points of the tables: the first, middle and last entries of index_1 (input slew) and index_2 (external load).

======  ===============  ==================
Point   Input slew (ps)  External load (fF)
======  ===============  ==================
light   18.6             1.00
middle  329              518
heavy   2507             2400
======  ===============  ==================

==================  ======  ======  ==============  =============  ===============  ==============
Arc                 Edge    Point   typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
==================  ======  ======  ==============  =============  ===============  ==============
A to Z              rise    light   75.0            26.2           117              41.2
A to Z              rise    middle  560             528            835              819
A to Z              rise    heavy   2159            2368           3326             3674
A to Z              fall    light   91.7            28.9           140              45.5
A to Z              fall    middle  448             311            662              511
A to Z              fall    heavy   1566            1367           2443             2247
TE_B to Z, enable   Z to 1  light   28.4            21.9           41.5             34.9
TE_B to Z, enable   Z to 1  middle  489             528            722              819
TE_B to Z, enable   Z to 1  heavy   2477            2436           3535             3679
TE_B to Z, enable   Z to 0  light   83.9            21.7           131              34.9
TE_B to Z, enable   Z to 0  middle  431             311            647              511
TE_B to Z, enable   Z to 0  heavy   1515            1365           2385             2246
TE_B to Z, disable  0 to Z  light   55.9            55.9           85.5             85.5
TE_B to Z, disable  0 to Z  middle  144             144            197              197
TE_B to Z, disable  0 to Z  heavy   317             317            453              453
TE_B to Z, disable  1 to Z  light   15.6            15.6           21.1             21.1
TE_B to Z, disable  1 to Z  middle  29.5            29.5           28.5             28.5
TE_B to Z, disable  1 to Z  heavy   133             133            62.1             62.1
==================  ======  ======  ==============  =============  ===============  ==============

Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply. A disable arc gives the time at which the driver has turned off, whatever the load, and states the same figure as its slew.

Energy and leakage
------------------

Internal energy per output edge at the three points, in fJ: the energy drawn from VDD less standing current, and less C V^2 of the load on a rising output. The default group is the one a tool takes when no state is known.

====  =======  ====  =========  ==========  =========  ==========  ===========  ==========
Pin   State    Edge  typ light  typ middle  typ heavy  slow light  slow middle  slow heavy
====  =======  ====  =========  ==========  =========  ==========  ===========  ==========
A     default  rise  32.6       37.0        49.9       26.2        28.9         34.2
A     default  fall  43.6       48.1        61.1       34.5        37.5         42.2
TE_B  default  rise  65.5       65.4        79.9       51.5        50.8         55.6
TE_B  default  fall  70.8       71.0        84.2       55.9        55.1         59.7
====  =======  ====  =========  ==========  =========  ==========  ===========  ==========

Leakage per input state, and the average over the states that the Liberty gives as cell_leakage_power.

===============  ========  =========
State            typ (nW)  slow (nW)
===============  ========  =========
A = 0, TE_B = 0  1.15      4.47
A = 0, TE_B = 1  0.300     2.03
A = 1, TE_B = 0  0.940     2.37
A = 1, TE_B = 1  0.416     1.88
average          0.702     2.69
===============  ========  =========

Drive and pin access
--------------------

Z drives an external load of 1.00 to 2400 fF at both corners (min_capacitance to max_capacitance).
The load index of every table is the external load. A timing tool adds Z's own capacitance (26.7 fF at typ) to the load that it is given, so it times this cell pessimistically by that capacitance and never optimistically.

Every pin is written on its top layer only, with its lower layers as OBS, and keeps a landing for Via1 with Metal2 of the minimum area 0.21 um clear of the cell's other Metal2, or carries that Metal2 in its own port. The cell's Metal2 stays 0.21 um inside both side edges. tests/lef.test and tests/access.test hold every LEF to these rules (doc/library.rst, Pin access).

Double height
-------------

otr_ebufn_8 sits on rows of otr_DoubleSite (0.48 x 7.56 um), declared in lef/otr_sites.lef, which is read before the cell LEFs; in OpenROAD-flow-scripts ADDITIONAL_SITES = otr_DoubleSite adds these rows beside the CoreSite rows. VSS runs on both outer rails and VDD on the middle rail at 3.78 um, so the cell is legal in a flipped double row too.

From the bottom the rows are nb, pb, pt and nt. The output p stack is one merged p strip that spans pb, the zone over the VDD rail and pt.

A TopMetal1 VDD strap drops a via stack with a 1.84 x 0.29 um Metal2 pad onto the middle rail. No signal Metal2 of the cell lies within a Metal2 space of that pad, so the cell may sit under a VDD strap and needs no placement rule (tests/lef.test).

Slew rows
---------

Loaded output slew over that of sg13g2_ebufn_8 at 39 fF of load per unit of drive, from the spec rows of signoff's run. Each ratio is the greater of the two corners, and 1.0 is the kit reference.

=================  ====  =====  ===  ===================
Spec row           Edge  Ratio  Kit  Against
=================  ====  =====  ===  ===================
slew_ebufn_8_rise  rise  0.991  1.0  at or below the kit
slew_ebufn_8_fall  fall  0.861  1.0  at or below the kit
=================  ====  =====  ===  ===================

The supply-current study is not built, so its peak-current figures are not given yet.
