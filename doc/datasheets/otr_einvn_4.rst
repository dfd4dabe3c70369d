.. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's report; do not edit.

otr_einvn_4
===========

Tri-state inverter: Z = !A while TE_B is low, high impedance while TE_B is high.

Function
--------

The Liberty gives Z = !A, and Z is high impedance (Z in the table) while TE_B is 1.

=  ====  =
A  TE_B  Z
=  ====  =
0  0     1
0  1     Z
1  0     0
1  1     Z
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

typ is typ_1p20V_25C (1.20 V, 25 C) and slow is slow_1p08V_125C (1.08 V, 125 C). An input's capacitance is the greater of its rise and fall figures, and Z's is its capacitance with the driver off.
VDD and VSS run on the Metal1 rails.

Size
----

==============  =========================  =========================
Size            otr_einvn_4                sg13g2_einvn_4 (kit)
==============  =========================  =========================
Width (um)      6.72                       6.24
Height (um)     3.78                       3.78
Site            CoreSite (0.48 x 3.78 um)  CoreSite (0.48 x 3.78 um)
Width in sites  14                         13
Area (um2)      25.40                      23.59
==============  =========================  =========================

Sizes are the LEF's. otr_einvn_4 takes 1.08 times the area of sg13g2_einvn_4, the kit cell of the same drive.

Timing
------

Figures are read at three points of the tables: the first, middle and last entries of index_1 (input slew) and index_2 (external load).

======  ===============  ==================
Point   Input slew (ps)  External load (fF)
======  ===============  ==================
light   18.6             1.00
middle  329              156
heavy   2507             1200
======  ===============  ==================

==================  ======  ======  ==============  =============  ===============  ==============
Arc                 Edge    Point   typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
==================  ======  ======  ==============  =============  ===============  ==============
A to Z              rise    light   27.0            19.2           39.9             29.8
A to Z              rise    middle  345             312            481              469
A to Z              rise    heavy   2513            2298           3470             3430
A to Z              fall    light   21.0            11.1           30.1             18.5
A to Z              fall    middle  278             206            377              311
A to Z              fall    heavy   2034            1539           2732             2281
TE_B to Z, enable   Z to 1  light   30.5            18.3           43.7             28.3
TE_B to Z, enable   Z to 1  middle  339             309            481              469
TE_B to Z, enable   Z to 1  heavy   2434            2281           3430             3430
TE_B to Z, enable   Z to 0  light   82.7            19.1           129              30.3
TE_B to Z, enable   Z to 0  middle  334             188            488              308
TE_B to Z, enable   Z to 0  heavy   1501            1356           2363             2233
TE_B to Z, disable  0 to Z  light   54.5            54.5           83.7             83.7
TE_B to Z, disable  0 to Z  middle  142             142            193              193
TE_B to Z, disable  0 to Z  heavy   312             312            447              447
TE_B to Z, disable  1 to Z  light   18.6            18.6           26.3             26.3
TE_B to Z, disable  1 to Z  middle  26.2            26.2           26.7             26.7
TE_B to Z, disable  1 to Z  heavy   89.3            89.3           17.9             17.9
==================  ======  ======  ==============  =============  ===============  ==============

Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply. A disable arc gives the time at which the driver has turned off, whatever the load, and states the same figure as its slew.

Energy and leakage
------------------

Internal energy per output edge at the three points, in fJ: the energy drawn from VDD less standing current, and less C V^2 of the load on a rising output. The default group is the one a tool takes when no state is known.

====  =======  ====  =========  ==========  =========  ==========  ===========  ==========
Pin   State    Edge  typ light  typ middle  typ heavy  slow light  slow middle  slow heavy
====  =======  ====  =========  ==========  =========  ==========  ===========  ==========
A     default  rise  18.8       20.1        26.0       15.3        15.9         17.0
A     default  fall  -3.18      -1.61       5.35       -1.91       -1.08        0.987
TE_B  default  rise  35.5       35.5        42.6       27.9        27.7         30.0
TE_B  default  fall  27.4       27.4        34.0       21.8        21.5         23.7
====  =======  ====  =========  ==========  =========  ==========  ===========  ==========

Leakage per input state, and the average over the states that the Liberty gives as cell_leakage_power.

===============  ========  =========
State            typ (nW)  slow (nW)
===============  ========  =========
A = 0, TE_B = 0  0.398     0.800
A = 0, TE_B = 1  0.149     0.558
A = 1, TE_B = 0  0.610     2.46
A = 1, TE_B = 1  0.124     0.907
average          0.320     1.18
===============  ========  =========

Drive and pin access
--------------------

Z drives an external load of 1.00 to 1200 fF at both corners (min_capacitance to max_capacitance).
The load index of every table is the external load. A timing tool adds Z's own capacitance (15.0 fF at typ) to the load that it is given, so it times this cell pessimistically by that capacitance and never optimistically.

Every pin is written on its top layer only, with its lower layers as OBS, and keeps a landing for Via1 with Metal2 of the minimum area 0.21 um clear of the cell's other Metal2, or carries that Metal2 in its own port. The cell's Metal2 stays 0.21 um inside both side edges. tests/lef.test and tests/access.test hold every LEF to these rules (doc/library.rst, Pin access).

Slew rows
---------

Loaded output slew over that of sg13g2_einvn_4 at 39 fF of load per unit of drive, from the spec rows of signoff's run. Each ratio is the greater of the two corners, and 1.0 is the kit reference.

=================  ====  =====  ===  ===================
Spec row           Edge  Ratio  Kit  Against
=================  ====  =====  ===  ===================
slew_einvn_4_rise  rise  0.930  1.0  at or below the kit
slew_einvn_4_fall  fall  0.847  1.0  at or below the kit
=================  ====  =====  ===  ===================

The supply-current study is not built, so its peak-current figures are not given yet.
