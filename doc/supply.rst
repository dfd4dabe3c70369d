.. Written by char/supply_doc.tcl from the benches of signoff's run and make supply-split; do not edit.

Supply current
==============

Each cell is simulated beside its kit reference, both as signoff extract
writes them, each on its own VDD and VSS sources, with the same input ramps
(0.161 ns from 0 to 100 %) and the same load: 10 and 39 fF per unit of drive,
both in one ngspice run per corner. Every output edge runs in its own 3 ns
window (benches/supply_NAME.sp, written by char/supply.tcl).

A peak is the largest current out of VDD into the cell, or out of the cell
into VSS. A reverse figure is the largest current against that sense, and is
negative where none flows. A charge is the integral over the window. The spec
rows supply_NAME_vdd and supply_NAME_vss hold the cell's largest peak over all
its edges, over the kit reference's, to at most 1.0 at both corners and both
loads.

Cell peaks
----------

===========  ===============  =========  ====  =========  ========  =====  ============  ============
Cell         Corner           Load (fF)  Rail  Ours (uA)  Kit (uA)  Ratio  Our edge      Kit edge
===========  ===============  =========  ====  =========  ========  =====  ============  ============
otr_einvn_4  typ_1p20V_25C    40         VDD   519        539       0.962  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  typ_1p20V_25C    40         VSS   565        579       0.975  a_rise        a_rise
otr_einvn_4  typ_1p20V_25C    156        VDD   551        557       0.989  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  typ_1p20V_25C    156        VSS   662        616       1.076  a_rise        a_rise
otr_einvn_4  slow_1p08V_125C  40         VDD   310        360       0.861  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  slow_1p08V_125C  40         VSS   322        329       0.979  a_rise        a_rise
otr_einvn_4  slow_1p08V_125C  156        VDD   322        367       0.876  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  slow_1p08V_125C  156        VSS   354        340       1.040  a_rise        a_rise
otr_mux2_2   typ_1p20V_25C    20         VDD   304        328       0.925  a0_rise       s_fall_10
otr_mux2_2   typ_1p20V_25C    20         VSS   304        314       0.966  s_rise_10     s_rise_10
otr_mux2_2   typ_1p20V_25C    78         VDD   413        414       0.996  s_fall_10     a0_rise
otr_mux2_2   typ_1p20V_25C    78         VSS   467        458       1.019  s_fall_01     s_fall_01
otr_mux2_2   slow_1p08V_125C  20         VDD   172        186       0.921  s_fall_10     a0_rise
otr_mux2_2   slow_1p08V_125C  20         VSS   170        176       0.967  s_rise_10     s_rise_10
otr_mux2_2   slow_1p08V_125C  78         VDD   236        237       0.995  s_fall_10     s_fall_10
otr_mux2_2   slow_1p08V_125C  78         VSS   256        251       1.018  s_fall_01     s_fall_01
otr_ebufn_8  typ_1p20V_25C    80         VDD   1112       1000      1.112  te_b_fall_z1  te_b_fall_z1
otr_ebufn_8  typ_1p20V_25C    80         VSS   1090       972       1.121  te_b_fall_z0  te_b_fall_z0
otr_ebufn_8  typ_1p20V_25C    312        VDD   1193       1067      1.118  te_b_fall_z1  te_b_fall_z1
otr_ebufn_8  typ_1p20V_25C    312        VSS   1328       1144      1.161  te_b_fall_z0  a_fall
otr_ebufn_8  slow_1p08V_125C  80         VDD   688        609       1.130  te_b_fall_z1  te_b_fall_z1
otr_ebufn_8  slow_1p08V_125C  80         VSS   601        538       1.118  te_b_fall_z0  a_fall
otr_ebufn_8  slow_1p08V_125C  312        VDD   723        637       1.134  te_b_fall_z1  te_b_fall_z1
otr_ebufn_8  slow_1p08V_125C  312        VSS   726        625       1.162  te_b_fall_z0  a_fall
===========  ===============  =========  ====  =========  ========  =====  ============  ============

Loads are the external load on the output. The edges are named in the tables
of each cell below.

Misses
------

- otr_einvn_4, VSS: 1.076 at typ_1p20V_25C and 39 fF per unit of drive (662
  against 616 uA). The output stack draws 51.6 uA more than the kit's at the
  instant of each cell's peak.
- otr_mux2_2, VSS: 1.019 at typ_1p20V_25C and 39 fF per unit of drive (467
  against 458 uA). The output stage draws 9.29 uA more than the kit's at the
  instant of each cell's peak.
- otr_ebufn_8, VDD: 1.134 at slow_1p08V_125C and 39 fF per unit of drive
  (723 against 637 uA). The enable inverter draws 76.3 uA more than the kit's
  at the instant of each cell's peak.
- otr_ebufn_8, VSS: 1.162 at slow_1p08V_125C and 39 fF per unit of drive
  (726 against 625 uA). The output stack draws 102 uA more than the kit's at
  the instant of each cell's peak.

Z capacitance
-------------

Z is driven across the supply with TE_B high, once up and once down in each
state of A, and the charge over the swing less the standing current gives the
capacitance. The larger of the four is kept, as the characteriser does
(benches/zcap_NAME.sp). The spec row zcap_NAME holds the ratio to at most 1.0.

===========  ===============  =========  ========  =====
Cell         Corner           Ours (fF)  Kit (fF)  Ratio
===========  ===============  =========  ========  =====
otr_einvn_4  typ_1p20V_25C    8.64       11.6      0.743
otr_einvn_4  slow_1p08V_125C  8.85       11.7      0.759
otr_ebufn_8  typ_1p20V_25C    26.7       22.2      1.202
otr_ebufn_8  slow_1p08V_125C  26.8       22.3      1.203
===========  ===============  =========  ========  =====

Split at the peak
-----------------

At the sample of each cell's largest peak, the current of each device group is
read from zero-volt sources between the rail and the group's sources, drains
and bulks in the extracted netlist (char/split.tcl). A group is a set of
devices joined by their channels: the output stack or stage drives the output,
the predriver and the first stage drive its gates, and the enable and select
inverters drive TE and Sb. Wiring capacitance is the rest of the rail's
current. Each cell is read at its own peak, so our edge and the kit's can
differ. Figures are ours / the kit's, in uA.

otr_einvn_4 against sg13g2_einvn_4:

===============  =========  ====  ===========================  ==================  =========  ===============  ============  =============
Corner           Load (fF)  Rail  Edges                        Time                Total      Enable inverter  Output stack  Wiring
===============  =========  ====  ===========================  ==================  =========  ===============  ============  =============
typ_1p20V_25C    40         VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.654 ns  519 / 539  69.8 / 116       448 / 425     1.40 / -2.33
typ_1p20V_25C    40         VSS   a_rise / a_rise              0.661 / 0.661 ns    565 / 579  0.019 / -0.002   569 / 575     -4.23 / 4.02
typ_1p20V_25C    156        VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.654 ns  551 / 557  72.3 / 116       474 / 443     4.56 / -1.98
typ_1p20V_25C    156        VSS   a_rise / a_rise              0.661 / 0.661 ns    662 / 616  0.217 / 0.016    662 / 611     -0.063 / 4.88
slow_1p08V_125C  40         VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.661 ns  310 / 360  42.0 / 98.2      264 / 264     3.49 / -2.00
slow_1p08V_125C  40         VSS   a_rise / a_rise              0.661 / 0.661 ns    322 / 329  0.107 / 0.022    324 / 325     -1.59 / 4.12
slow_1p08V_125C  156        VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.661 ns  322 / 367  42.7 / 98.3      274 / 271     5.21 / -1.85
slow_1p08V_125C  156        VSS   a_rise / a_rise              0.661 / 0.661 ns    354 / 340  0.287 / 0.029    353 / 336     0.932 / 4.46
===============  =========  ====  ===========================  ==================  =========  ===============  ============  =============

otr_mux2_2 against sg13g2_mux2_2:

===============  =========  ====  =====================  ==================  =========  =============  ============  ===============  ===============
Corner           Load (fF)  Rail  Edges                  Time                Total      First stage    Output stage  Select inverter  Wiring
===============  =========  ====  =====================  ==================  =========  =============  ============  ===============  ===============
typ_1p20V_25C    20         VDD   a0_rise / s_fall_10    0.747 / 12.761 ns   304 / 328  1.05 / 1.47    304 / 328     1.20 / 3.55      -2.37 / -5.41
typ_1p20V_25C    20         VSS   s_rise_10 / s_rise_10  3.806 / 3.806 ns    304 / 314  0.596 / 1.00   305 / 313     0.704 / 1.66     -2.61 / -1.85
typ_1p20V_25C    78         VDD   s_fall_10 / a0_rise    12.815 / 0.742 ns   413 / 414  0.338 / 0.586  413 / 414     0.454 / 1.41     -1.02 / -2.02
typ_1p20V_25C    78         VSS   s_fall_01 / s_fall_01  24.815 / 24.806 ns  467 / 458  0.274 / 0.322  467 / 458     0.013 / 0.013    -1.22 / -0.885
slow_1p08V_125C  20         VDD   s_fall_10 / a0_rise    12.889 / 0.781 ns   172 / 186  0.656 / 0.920  172 / 187     0.648 / 1.81     -1.37 / -3.08
slow_1p08V_125C  20         VSS   s_rise_10 / s_rise_10  3.918 / 3.918 ns    170 / 176  0.417 / 0.747  170 / 175     0.423 / 0.967    -1.42 / -0.986
slow_1p08V_125C  78         VDD   s_fall_10 / s_fall_10  12.938 / 12.889 ns  236 / 237  0.264 / 0.432  236 / 237     0.309 / 0.769    -0.567 / -1.14
slow_1p08V_125C  78         VSS   s_fall_01 / s_fall_01  24.933 / 24.913 ns  256 / 251  0.153 / 0.194  256 / 251     -0.004 / -0.004  -0.687 / -0.484
===============  =========  ====  =====================  ==================  =========  =============  ============  ===============  ===============

otr_ebufn_8 against sg13g2_ebufn_8:

===============  =========  ====  ===========================  ==================  ===========  ===============  ============  ==============  =============
Corner           Load (fF)  Rail  Edges                        Time                Total        Enable inverter  Output stack  Predriver       Wiring
===============  =========  ====  ===========================  ==================  ===========  ===============  ============  ==============  =============
typ_1p20V_25C    80         VDD   te_b_fall_z1 / te_b_fall_z1  12.661 / 12.661 ns  1112 / 1000  277 / 170        840 / 827     0.152 / 0.197   -5.37 / 2.39
typ_1p20V_25C    80         VSS   te_b_fall_z0 / te_b_fall_z0  21.722 / 21.727 ns  1090 / 972   1.09 / 0.635     1096 / 971    -0.065 / 0.004  -6.65 / 0.320
typ_1p20V_25C    312        VDD   te_b_fall_z1 / te_b_fall_z1  12.661 / 12.661 ns  1193 / 1067  283 / 170        912 / 894     0.158 / 0.234   -2.68 / 2.88
typ_1p20V_25C    312        VSS   te_b_fall_z0 / a_fall        21.757 / 3.747 ns   1328 / 1144  0.356 / -0.051   1331 / 1144   0.023 / 0.190   -2.44 / 0.007
slow_1p08V_125C  80         VDD   te_b_fall_z1 / te_b_fall_z1  12.661 / 12.661 ns  688 / 609    193 / 118        500 / 490     -0.072 / 0.011  -4.67 / 1.31
slow_1p08V_125C  80         VSS   te_b_fall_z0 / a_fall        21.776 / 3.776 ns   601 / 538    0.876 / -0.056   604 / 537     -0.047 / 0.239  -3.69 / 0.185
slow_1p08V_125C  312        VDD   te_b_fall_z1 / te_b_fall_z1  12.661 / 12.661 ns  723 / 637    194 / 118        531 / 518     0.001 / 0.089   -2.50 / 1.73
slow_1p08V_125C  312        VSS   te_b_fall_z0 / a_fall        21.825 / 3.806 ns   726 / 625    0.205 / -0.036   727 / 625     0.010 / 0.101   -1.26 / 0.085
===============  =========  ====  ===========================  ==================  ===========  ===============  ============  ==============  =============

Edges
-----

Every edge of every cell, ours / the kit's. Peaks and reverse peaks are in uA
and charges in fC. A peak below about 50 uA can move by 3 % with the
simulator's time step, the cell peaks by 0.1 %.

otr_einvn_4 against sg13g2_einvn_4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  =====================
Edge          Description
============  =====================
a_rise        A rises, Z falls
a_fall        A falls, Z rises
te_b_rise_z1  TE_B rises from Z = 1
te_b_fall_z0  TE_B falls, Z falls
te_b_rise_z0  TE_B rises from Z = 0
te_b_fall_z1  TE_B falls, Z rises
============  =====================

At typ_1p20V_25C:

============  =========  ===========  ===========  ==============  ==============  =============  ==============
Edge          Load (fF)  VDD peak     VSS peak     VDD reverse     VSS reverse     VDD charge     VSS charge
============  =========  ===========  ===========  ==============  ==============  =============  ==============
a_rise        40         66.8 / 15.9  565 / 579    41.0 / 34.7     -0.000 / 0.037  5.50 / -2.17   75.8 / 60.4
a_rise        156        36.0 / 5.04  662 / 616    35.9 / 23.0     -0.000 / 0.012  5.81 / -1.39   215 / 200
a_fall        40         456 / 418    39.0 / 9.82  -0.000 / 0.026  44.3 / 38.2     69.0 / 60.0    -0.905 / -2.59
a_fall        156        494 / 441    17.1 / 3.42  -0.009 / 0.016  38.1 / 25.3     209 / 200      -0.470 / -1.77
te_b_rise_z1  40         2.96 / 9.34  143 / 80.6   48.0 / 44.0     0.108 / 0.244   -5.15 / -4.48  8.55 / 4.40
te_b_rise_z1  156        2.32 / 9.69  145 / 80.5   35.2 / 41.0     0.106 / 0.244   -4.18 / -4.18  8.63 / 4.38
te_b_fall_z0  40         78.8 / 186   435 / 570    0.000 / 0.199   17.2 / 15.0     19.6 / 16.6    63.0 / 61.4
te_b_fall_z0  156        77.0 / 184   615 / 599    0.000 / 0.134   16.1 / 15.0     19.6 / 16.6    202 / 201
te_b_rise_z0  40         10.2 / 7.45  131 / 106    18.2 / 49.1     0.108 / 0.206   -1.99 / -5.29  10.1 / 5.56
te_b_rise_z0  156        8.86 / 7.22  136 / 109    18.2 / 49.1     0.097 / 0.203   -2.02 / -5.31  10.3 / 5.82
te_b_fall_z1  40         519 / 539    47.6 / 101   -0.000 / 0.165  16.4 / 15.1     69.4 / 70.8    3.75 / 5.28
te_b_fall_z1  156        551 / 557    32.4 / 94.1  -0.000 / 0.062  15.4 / 15.0     209 / 210      3.78 / 5.28
============  =========  ===========  ===========  ==============  ==============  =============  ==============

At slow_1p08V_125C:

============  =========  ===========  ===========  ==============  ==============  =============  ==============
Edge          Load (fF)  VDD peak     VSS peak     VDD reverse     VSS reverse     VDD charge     VSS charge
============  =========  ===========  ===========  ==============  ==============  =============  ==============
a_rise        40         42.9 / 9.41  322 / 329    32.7 / 26.1     -0.001 / 0.019  5.33 / -1.50   67.8 / 54.3
a_rise        156        25.0 / 3.06  354 / 340    28.9 / 18.1     -0.001 / 0.004  5.54 / -0.913  193 / 180
a_fall        40         281 / 248    28.2 / 6.42  -0.026 / 0.021  36.0 / 28.5     62.0 / 54.0    -0.128 / -1.87
a_fall        156        294 / 256    13.5 / 2.24  -0.024 / 0.010  32.1 / 18.8     188 / 180      0.179 / -1.23
te_b_rise_z1  40         7.08 / 17.5  105 / 59.4   36.8 / 36.0     0.039 / 0.062   -4.06 / -3.64  7.68 / 3.97
te_b_rise_z1  156        5.64 / 17.8  106 / 59.3   27.7 / 34.2     0.036 / 0.062   -3.38 / -3.41  7.73 / 3.95
te_b_fall_z0  40         49.0 / 133   242 / 310    0.000 / 0.152   14.4 / 12.8     17.8 / 14.6    57.0 / 55.0
te_b_fall_z0  156        46.9 / 133   338 / 325    0.000 / 0.088   13.4 / 12.8     17.8 / 14.6    182 / 180
te_b_rise_z0  40         7.30 / 14.7  89.1 / 78.3  15.7 / 41.4     0.022 / 0.072   -1.71 / -4.39  9.24 / 5.01
te_b_rise_z0  156        6.27 / 14.2  98.6 / 81.1  15.5 / 41.4     0.035 / 0.072   -1.75 / -4.41  9.14 / 5.20
te_b_fall_z1  40         310 / 360    28.8 / 77.1  -0.002 / 0.122  13.7 / 12.9     62.5 / 63.0    3.84 / 4.70
te_b_fall_z1  156        322 / 367    19.4 / 72.5  -0.002 / 0.004  12.8 / 12.8     188 / 188      3.87 / 4.70
============  =========  ===========  ===========  ==============  ==============  =============  ==============

otr_mux2_2 against sg13g2_mux2_2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  =======================================
Edge       Description
=========  =======================================
a0_rise    A0 rises with S = 0, X rises
s_rise_10  S rises with A0 = 1 and A1 = 0, X falls
a1_rise    A1 rises with S = 1, X rises
a1_fall    A1 falls with S = 1, X falls
s_fall_10  S falls with A0 = 1 and A1 = 0, X rises
a0_fall    A0 falls with S = 0, X falls
s_rise_01  S rises with A0 = 0 and A1 = 1, X rises
s_fall_01  S falls with A0 = 0 and A1 = 1, X falls
=========  =======================================

At typ_1p20V_25C:

=========  =========  ===========  ===========  =============  ==============  ===========  ===========
Edge       Load (fF)  VDD peak     VSS peak     VDD reverse    VSS reverse     VDD charge   VSS charge
=========  =========  ===========  ===========  =============  ==============  ===========  ===========
a0_rise    20         304 / 328    75.1 / 106   8.23 / 8.68    0.002 / 0.042   31.7 / 31.0  12.0 / 12.4
a0_rise    78         413 / 414    74.0 / 109   8.24 / 8.69    -0.000 / 0.012  102 / 101    12.4 / 12.7
s_rise_10  20         77.6 / 99.2  304 / 314    19.0 / 17.3    0.006 / 0.045   11.7 / 13.8  39.2 / 39.9
s_rise_10  78         79.7 / 101   466 / 457    18.9 / 17.2    -0.001 / 0.015  12.1 / 14.1  109 / 110
a1_rise    20         295 / 314    69.1 / 99.9  7.50 / 10.9    0.012 / 0.024   31.0 / 29.6  11.2 / 11.7
a1_rise    78         408 / 408    69.4 / 102   7.51 / 10.9    0.003 / 0.019   101 / 99.5   11.5 / 12.0
a1_fall    20         61.0 / 70.2  304 / 314    0.001 / 0.012  8.11 / 13.6     12.1 / 13.5  31.9 / 31.4
a1_fall    78         61.6 / 75.3  466 / 457    0.001 / 0.012  8.11 / 13.6     12.4 / 13.8  102 / 101
s_fall_10  20         304 / 328    76.8 / 105   0.014 / 0.020  18.9 / 18.9     38.8 / 38.0  11.4 / 12.1
s_fall_10  78         413 / 414    83.5 / 112   0.014 / 0.020  18.7 / 18.8     109 / 108    11.8 / 12.4
a0_fall    20         55.4 / 61.4  290 / 299    0.011 / 0.016  7.55 / 9.96     11.6 / 11.8  31.3 / 30.4
a0_fall    78         58.3 / 66.8  456 / 448    0.009 / 0.016  7.56 / 9.97     11.9 / 12.1  101 / 100
s_rise_01  20         303 / 326    149 / 188    18.8 / 17.1    0.009 / 0.012   31.9 / 31.8  16.9 / 17.5
s_rise_01  78         413 / 414    156 / 195    18.8 / 17.2    -0.002 / 0.009  102 / 102    17.3 / 17.8
s_fall_01  20         125 / 129    303 / 314    0.017 / 0.014  18.6 / 18.7     16.9 / 17.0  31.8 / 31.2
s_fall_01  78         131 / 136    467 / 458    0.022 / 0.019  18.6 / 18.7     17.2 / 17.3  102 / 101
=========  =========  ===========  ===========  =============  ==============  ===========  ===========

At slow_1p08V_125C:

=========  =========  ===========  ===========  ==============  ===============  ===========  ===========
Edge       Load (fF)  VDD peak     VSS peak     VDD reverse     VSS reverse      VDD charge   VSS charge
=========  =========  ===========  ===========  ==============  ===============  ===========  ===========
a0_rise    20         172 / 186    40.2 / 56.9  6.71 / 6.94     -0.001 / -0.001  28.6 / 28.0  10.7 / 11.1
a0_rise    78         236 / 237    41.7 / 61.1  6.72 / 6.94     -0.001 / -0.001  91.6 / 90.9  11.0 / 11.4
s_rise_10  20         50.8 / 59.1  170 / 176    16.1 / 14.6     0.056 / 0.056    10.5 / 12.4  35.1 / 35.8
s_rise_10  78         50.4 / 58.3  255 / 251    15.9 / 14.6     0.054 / 0.054    10.8 / 12.7  98.1 / 98.8
a1_rise    20         167 / 178    37.0 / 51.8  5.93 / 8.49     0.047 / 0.042    27.9 / 26.7  9.96 / 10.4
a1_rise    78         233 / 233    38.6 / 56.7  5.93 / 8.50     0.046 / 0.042    90.9 / 89.7  10.3 / 10.7
a1_fall    20         34.3 / 42.9  170 / 176    0.000 / 0.000   6.47 / 11.0      10.7 / 12.1  28.7 / 28.4
a1_fall    78         37.5 / 46.1  255 / 251    0.000 / 0.000   6.47 / 11.0      11.1 / 12.4  91.7 / 91.3
s_fall_10  20         172 / 186    46.0 / 57.5  0.014 / -0.004  15.9 / 15.9      34.8 / 34.1  10.2 / 10.9
s_fall_10  78         236 / 237    46.5 / 61.4  0.013 / -0.004  15.7 / 15.8      97.8 / 97.1  10.5 / 11.1
a0_fall    20         31.7 / 36.9  162 / 167    0.015 / 0.004   5.96 / 7.89      10.3 / 10.5  28.2 / 27.4
a0_fall    78         35.7 / 40.7  250 / 246    0.015 / 0.003   5.96 / 7.90      10.6 / 10.8  91.1 / 90.3
s_rise_01  20         172 / 186    108 / 131    15.7 / 14.2     -0.001 / -0.004  28.8 / 28.7  15.0 / 15.6
s_rise_01  78         236 / 237    113 / 137    15.7 / 14.2     -0.001 / -0.004  91.8 / 91.7  15.4 / 15.8
s_fall_01  20         92.7 / 92.6  170 / 176    0.012 / 0.007   15.5 / 15.5      14.9 / 15.0  28.7 / 28.2
s_fall_01  78         96.9 / 96.5  256 / 251    0.012 / 0.007   15.5 / 15.5      15.3 / 15.3  91.6 / 91.1
=========  =========  ===========  ===========  ==============  ===============  ===========  ===========

otr_ebufn_8 against sg13g2_ebufn_8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  =====================
Edge          Description
============  =====================
a_rise        A rises, Z rises
a_fall        A falls, Z falls
te_b_rise_z0  TE_B rises from Z = 0
te_b_fall_z1  TE_B falls, Z rises
te_b_rise_z1  TE_B rises from Z = 1
te_b_fall_z0  TE_B falls, Z falls
============  =====================

At typ_1p20V_25C:

============  =========  ===========  ===========  =============  =============  =============  ===========
Edge          Load (fF)  VDD peak     VSS peak     VDD reverse    VSS reverse    VDD charge     VSS charge
============  =========  ===========  ===========  =============  =============  =============  ===========
a_rise        80         790 / 788    351 / 350    18.7 / 21.0    0.008 / 0.147  125 / 122      37.4 / 32.9
a_rise        312        869 / 851    359 / 347    18.7 / 21.0    0.099 / 0.120  405 / 402      39.2 / 34.4
a_fall        80         213 / 249    1022 / 971   0.018 / 0.046  21.3 / 21.7    38.0 / 32.1    126 / 121
a_fall        312        243 / 262    1316 / 1144  0.025 / 0.035  21.3 / 21.7    39.5 / 33.5    406 / 401
te_b_rise_z0  80         50.1 / 18.5  263 / 124    107 / 85.2     0.114 / 0.078  -10.5 / -10.0  14.9 / 7.46
te_b_rise_z0  312        39.9 / 12.6  276 / 131    107 / 85.2     0.128 / 0.080  -11.0 / -10.3  16.0 / 7.98
te_b_fall_z1  80         1112 / 1000  313 / 239    0.319 / 0.305  46.9 / 24.4    148 / 139      27.4 / 24.8
te_b_fall_z1  312        1193 / 1067  245 / 187    0.128 / 0.114  46.5 / 24.3    427 / 417      27.5 / 24.8
te_b_rise_z1  80         40.7 / 19.3  187 / 69.0   89.4 / 73.9    3.46 / 1.22    -8.97 / -8.44  12.4 / 4.87
te_b_rise_z1  312        38.4 / 19.7  190 / 67.3   82.1 / 68.0    3.60 / 1.55    -8.39 / -7.84  12.4 / 4.60
te_b_fall_z0  80         388 / 291    1090 / 972   0.346 / 0.326  31.3 / 16.3    56.5 / 42.1    131 / 123
te_b_fall_z0  312        387 / 289    1328 / 1134  0.244 / 0.208  31.0 / 16.3    56.5 / 42.1    410 / 402
============  =========  ===========  ===========  =============  =============  =============  ===========

At slow_1p08V_125C:

============  =========  ===========  ==========  ===============  ===============  =============  ===========
Edge          Load (fF)  VDD peak     VSS peak    VDD reverse      VSS reverse      VDD charge     VSS charge
============  =========  ===========  ==========  ===============  ===============  =============  ===========
a_rise        80         449 / 449    186 / 196   15.1 / 17.1      0.001 / 0.006    113 / 109      33.5 / 29.4
a_rise        312        494 / 485    213 / 219   15.0 / 17.0      -0.004 / -0.004  365 / 361      34.9 / 30.5
a_fall        80         140 / 161    570 / 538   0.032 / 0.049    17.2 / 17.6      33.8 / 28.6    113 / 109
a_fall        312        160 / 184    721 / 625   0.016 / 0.025    17.1 / 17.5      35.0 / 29.7    365 / 360
te_b_rise_z0  80         33.9 / 12.8  150 / 62.9  89.2 / 72.3      0.032 / 0.037    -8.65 / -8.36  13.7 / 6.79
te_b_rise_z0  312        27.4 / 9.46  166 / 69.8  89.1 / 72.2      0.045 / 0.044    -9.13 / -8.62  14.5 / 7.17
te_b_fall_z1  80         688 / 609    184 / 146   0.229 / 0.217    39.7 / 20.7      132 / 124      24.2 / 21.7
te_b_fall_z1  312        723 / 637    141 / 118   -0.000 / -0.019  39.3 / 20.6      383 / 374      24.2 / 21.7
te_b_rise_z1  80         31.8 / 14.8  123 / 40.8  72.9 / 60.3      1.61 / 0.522     -7.21 / -6.90  11.3 / 4.47
te_b_rise_z1  312        30.5 / 15.6  123 / 39.0  67.8 / 56.7      1.65 / 0.661     -6.79 / -6.44  11.3 / 4.22
te_b_fall_z0  80         245 / 172    601 / 536   0.259 / 0.246    26.5 / 14.0      49.5 / 36.7    118 / 110
te_b_fall_z0  312        247 / 172    726 / 619   0.154 / 0.125    26.2 / 14.0      49.5 / 36.7    368 / 361
============  =========  ===========  ==========  ===============  ===============  =============  ===========

.. The sweep's tables are written by make supply-sweep, a study that CI does not run.

.. include:: supply_sweep.rst
