.. Written by char/datasheet.tcl from the committed Liberty and LEF and signoff's report; do not edit.

otr_mux2_2
==========

Two-input multiplexer: X = S ? A1 : A0.

Function
--------

The Liberty gives X = (!S&A0)|(S&A1).

==  ==  =  =
A0  A1  S  X
==  ==  =  =
0   0   0  0
0   0   1  0
0   1   0  0
0   1   1  1
1   0   0  1
1   0   1  0
1   1   0  1
1   1   1  1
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

typ is typ_1p20V_25C (1.20 V, 25 C) and slow is slow_1p08V_125C (1.08 V, 125 C). An input's capacitance is the greater of its rise and fall figures.
X is always driven and its capacitance lies inside the tables.
VDD and VSS run on the Metal1 rails.

Size
----

==============  =========================  =========================
Size            otr_mux2_2                 sg13g2_mux2_2 (kit)
==============  =========================  =========================
Width (um)      5.28                       5.28
Height (um)     3.78                       3.78
Site            CoreSite (0.48 x 3.78 um)  CoreSite (0.48 x 3.78 um)
Width in sites  11                         11
Area (um2)      19.96                      19.96
==============  =========================  =========================

Sizes are the LEF's. otr_mux2_2 takes 1.00 times the area of sg13g2_mux2_2, the kit cell of the same drive.

Timing
------

Figures are read at three points of the tables: the first, middle and last entries of index_1 (input slew) and index_2 (external load).

======  ===============  ==================
Point   Input slew (ps)  External load (fF)
======  ===============  ==================
light   18.6             1.00
middle  329              130
heavy   2507             600
======  ===============  ==================

=======  ====  ======  ==============  =============  ===============  ==============
Arc      Edge  Point   typ delay (ps)  typ slew (ps)  slow delay (ps)  slow slew (ps)
=======  ====  ======  ==============  =============  ===============  ==============
A0 to X  rise  light   109             29.1           178              47.3
A0 to X  rise  middle  397             232            568              358
A0 to X  rise  heavy   1326            1016           1951             1561
A0 to X  fall  light   111             29.4           172              46.6
A0 to X  fall  middle  383             206            562              337
A0 to X  fall  heavy   1154            867            1797             1434
A1 to X  rise  light   108             29.0           176              47.1
A1 to X  rise  middle  396             232            567              358
A1 to X  rise  heavy   1325            1016           1949             1560
A1 to X  fall  light   110             29.4           171              46.7
A1 to X  fall  middle  383             206            561              337
A1 to X  fall  heavy   1153            867            1795             1433
S to X   rise  light   145             29.1           233              47.3
S to X   rise  middle  398             232            611              358
S to X   rise  heavy   1311            1016           1941             1559
S to X   fall  light   144             29.4           226              46.7
S to X   fall  middle  396             203            609              334
S to X   fall  heavy   1100            859            1740             1427
=======  ====  ======  ==============  =============  ===============  ==============

Delays run from 50 % to 50 % and slews from 20 % to 80 % of the supply.

Energy and leakage
------------------

Internal energy per output edge at the three points, in fJ: the energy drawn from VDD less standing current, and less C V^2 of the load on a rising output. The default group is the one a tool takes when no state is known.

===  ==============  ====  =========  ==========  =========  ==========  ===========  ==========
Pin  State           Edge  typ light  typ middle  typ heavy  slow light  slow middle  slow heavy
===  ==============  ====  =========  ==========  =========  ==========  ===========  ==========
A0   default         rise  9.84       10.5        16.7       7.88        8.93         11.1
A0   default         fall  15.2       15.8        21.3       12.0        12.5         14.3
A1   default         rise  9.50       10.1        16.3       7.63        8.63         10.7
A1   default         fall  15.6       16.2        21.7       12.3        12.8         14.6
S    A0 = 0, A1 = 1  rise  10.6       11.3        23.5       8.62        9.49         13.5
S    A0 = 0, A1 = 1  fall  22.1       23.0        33.5       17.5        18.0         21.3
S    A0 = 1, A1 = 0  rise  19.2       20.4        27.5       15.3        16.5         18.4
S    A0 = 1, A1 = 0  fall  15.0       15.9        22.1       12.0        12.5         14.8
S    default         rise  19.2       20.4        27.5       15.3        16.5         18.4
S    default         fall  15.0       15.9        22.1       12.0        12.5         14.8
===  ==============  ====  =========  ==========  =========  ==========  ===========  ==========

Leakage per input state, and the average over the states that the Liberty gives as cell_leakage_power.

=====================  ========  =========
State                  typ (nW)  slow (nW)
=====================  ========  =========
A0 = 0, A1 = 0, S = 0  0.296     1.35
A0 = 0, A1 = 0, S = 1  0.330     1.65
A0 = 0, A1 = 1, S = 0  0.287     1.40
A0 = 0, A1 = 1, S = 1  0.289     1.71
A0 = 1, A1 = 0, S = 0  0.255     1.41
A0 = 1, A1 = 0, S = 1  0.321     1.70
A0 = 1, A1 = 1, S = 0  0.240     1.04
A0 = 1, A1 = 1, S = 1  0.275     1.34
average                0.287     1.45
=====================  ========  =========

Drive and pin access
--------------------

X drives an external load of 1.00 to 600 fF at both corners (min_capacitance to max_capacitance).
The load index of every table is the external load. X states no capacitance, so a timing tool looks the tables up at the load that it is given.

Every pin is written on its top layer only, with its lower layers as OBS, and keeps a landing for Via1 with Metal2 of the minimum area 0.21 um clear of the cell's other Metal2, or carries that Metal2 in its own port. The cell's Metal2 stays 0.21 um inside both side edges. tests/lef.test and tests/access.test hold every LEF to these rules (doc/library.rst, Pin access).

Slew rows
---------

Loaded output slew over that of sg13g2_mux2_2 at 39 fF of load per unit of drive, from the spec rows of signoff's run. Each ratio is the greater of the two corners, and 1.0 is the kit reference.

================  ====  =====  ===  ===================
Spec row          Edge  Ratio  Kit  Against
================  ====  =====  ===  ===================
slew_mux2_2_rise  rise  0.878  1.0  at or below the kit
slew_mux2_2_fall  fall  0.970  1.0  at or below the kit
================  ====  =====  ===  ===================

The supply-current study is not built, so its peak-current figures are not given yet.
