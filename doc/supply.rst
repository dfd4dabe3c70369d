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
otr_einvn_4  typ_1p20V_25C    40         VDD   610        539       1.131  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  typ_1p20V_25C    40         VSS   681        579       1.175  a_rise        a_rise
otr_einvn_4  typ_1p20V_25C    156        VDD   638        557       1.146  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  typ_1p20V_25C    156        VSS   746        616       1.211  a_rise        a_rise
otr_einvn_4  slow_1p08V_125C  40         VDD   380        360       1.056  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  slow_1p08V_125C  40         VSS   393        329       1.193  a_rise        a_rise
otr_einvn_4  slow_1p08V_125C  156        VDD   390        367       1.061  te_b_fall_z1  te_b_fall_z1
otr_einvn_4  slow_1p08V_125C  156        VSS   415        340       1.219  a_rise        a_rise
otr_mux2_2   typ_1p20V_25C    20         VDD   322        328       0.981  a0_rise       s_fall_10
otr_mux2_2   typ_1p20V_25C    20         VSS   319        314       1.014  a1_fall       s_rise_10
otr_mux2_2   typ_1p20V_25C    78         VDD   459        414       1.107  s_fall_10     a0_rise
otr_mux2_2   typ_1p20V_25C    78         VSS   477        458       1.042  s_rise_10     s_fall_01
otr_mux2_2   slow_1p08V_125C  20         VDD   182        186       0.975  s_fall_10     a0_rise
otr_mux2_2   slow_1p08V_125C  20         VSS   178        176       1.014  s_rise_10     s_rise_10
otr_mux2_2   slow_1p08V_125C  78         VDD   262        237       1.105  s_rise_01     s_fall_10
otr_mux2_2   slow_1p08V_125C  78         VSS   261        251       1.039  s_rise_10     s_fall_01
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

- otr_einvn_4, VDD: 1.146 at typ_1p20V_25C and 39 fF per unit of drive (638
  against 557 uA). The output stack draws 55.0 uA more than the kit's at the
  instant of each cell's peak.
- otr_einvn_4, VSS: 1.219 at slow_1p08V_125C and 39 fF per unit of drive
  (415 against 340 uA). The output stack draws 75.0 uA more than the kit's at
  the instant of each cell's peak.
- otr_mux2_2, VDD: 1.107 at typ_1p20V_25C and 39 fF per unit of drive (459
  against 414 uA). The output stage draws 44.1 uA more than the kit's at the
  instant of each cell's peak.
- otr_mux2_2, VSS: 1.042 at typ_1p20V_25C and 39 fF per unit of drive (477
  against 458 uA). The output stage draws 19.5 uA more than the kit's at the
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
otr_einvn_4  typ_1p20V_25C    15.0       11.6      1.292
otr_einvn_4  slow_1p08V_125C  15.1       11.7      1.292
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

===============  =========  ====  ===========================  ==================  =========  ===============  ============  ==============
Corner           Load (fF)  Rail  Edges                        Time                Total      Enable inverter  Output stack  Wiring
===============  =========  ====  ===========================  ==================  =========  ===============  ============  ==============
typ_1p20V_25C    40         VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.654 ns  610 / 539  139 / 116        475 / 425     -3.77 / -2.33
typ_1p20V_25C    40         VSS   a_rise / a_rise              0.661 / 0.661 ns    681 / 579  -0.070 / -0.002  682 / 575     -1.18 / 4.02
typ_1p20V_25C    156        VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.654 ns  638 / 557  142 / 116        498 / 443     -1.34 / -1.98
typ_1p20V_25C    156        VSS   a_rise / a_rise              0.661 / 0.661 ns    746 / 616  -0.003 / 0.016   742 / 611     3.72 / 4.88
slow_1p08V_125C  40         VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.661 ns  380 / 360  96.9 / 98.2      285 / 264     -2.31 / -2.00
slow_1p08V_125C  40         VSS   a_rise / a_rise              0.661 / 0.661 ns    393 / 329  -0.033 / 0.022   391 / 325     1.49 / 4.12
slow_1p08V_125C  156        VDD   te_b_fall_z1 / te_b_fall_z1  21.661 / 21.661 ns  390 / 367  97.6 / 98.3      293 / 271     -0.892 / -1.85
slow_1p08V_125C  156        VSS   a_rise / a_rise              0.661 / 0.661 ns    415 / 340  0.016 / 0.029    411 / 336     4.08 / 4.46
===============  =========  ====  ===========================  ==================  =========  ===============  ============  ==============

otr_mux2_2 against sg13g2_mux2_2:

===============  =========  ====  =====================  ==================  =========  =============  ============  ===============  ===============
Corner           Load (fF)  Rail  Edges                  Time                Total      First stage    Output stage  Select inverter  Wiring
===============  =========  ====  =====================  ==================  =========  =============  ============  ===============  ===============
typ_1p20V_25C    20         VDD   a0_rise / s_fall_10    0.752 / 12.761 ns   322 / 328  1.29 / 1.47    321 / 328     0.987 / 3.55     -1.97 / -5.41
typ_1p20V_25C    20         VSS   a1_fall / s_rise_10    9.757 / 3.806 ns    319 / 314  0.650 / 1.00   321 / 313     0.624 / 1.66     -3.23 / -1.85
typ_1p20V_25C    78         VDD   s_fall_10 / a0_rise    12.820 / 0.742 ns   459 / 414  0.554 / 0.586  458 / 414     0.514 / 1.41     -0.878 / -2.02
typ_1p20V_25C    78         VSS   s_rise_10 / s_fall_01  3.835 / 24.806 ns   477 / 458  0.252 / 0.322  478 / 458     0.293 / 0.013    -1.44 / -0.885
slow_1p08V_125C  20         VDD   s_fall_10 / a0_rise    12.899 / 0.781 ns   182 / 186  0.768 / 0.920  182 / 187     0.512 / 1.81     -1.17 / -3.08
slow_1p08V_125C  20         VSS   s_rise_10 / s_rise_10  3.899 / 3.918 ns    178 / 176  0.438 / 0.747  179 / 175     0.385 / 0.967    -1.73 / -0.986
slow_1p08V_125C  78         VDD   s_rise_01 / s_fall_10  21.894 / 12.889 ns  262 / 237  0.348 / 0.432  262 / 237     0.002 / 0.769    -0.513 / -1.14
slow_1p08V_125C  78         VSS   s_rise_10 / s_fall_01  3.967 / 24.913 ns   261 / 251  0.197 / 0.194  261 / 251     0.175 / -0.004   -0.748 / -0.484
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

============  =========  ===========  ===========  =============  =============  =============  =============
Edge          Load (fF)  VDD peak     VSS peak     VDD reverse    VSS reverse    VDD charge     VSS charge
============  =========  ===========  ===========  =============  =============  =============  =============
a_rise        40         30.6 / 15.9  681 / 579    47.6 / 34.7    0.056 / 0.037  -2.03 / -2.17  65.1 / 60.4
a_rise        156        11.6 / 5.04  746 / 616    32.8 / 23.0    0.018 / 0.012  -1.06 / -1.39  205 / 200
a_fall        40         452 / 418    19.2 / 9.82  0.028 / 0.026  49.7 / 38.2    64.2 / 60.0    -2.91 / -2.59
a_fall        156        482 / 441    7.83 / 3.42  0.018 / 0.016  34.1 / 25.3    204 / 200      -1.91 / -1.77
te_b_rise_z1  40         16.2 / 9.34  111 / 80.6   46.6 / 44.0    0.132 / 0.244  -4.76 / -4.48  6.40 / 4.40
te_b_rise_z1  156        15.6 / 9.69  111 / 80.5   42.1 / 41.0    0.133 / 0.244  -4.38 / -4.18  6.38 / 4.38
te_b_fall_z0  40         186 / 186    635 / 570    0.174 / 0.199  16.2 / 15.0    21.6 / 16.6    66.4 / 61.4
te_b_fall_z0  156        186 / 184    705 / 599    0.124 / 0.134  16.1 / 15.0    21.6 / 16.6    206 / 201
te_b_rise_z0  40         12.1 / 7.45  133 / 106    51.0 / 49.1    0.173 / 0.206  -5.65 / -5.29  7.60 / 5.56
te_b_rise_z0  156        11.0 / 7.22  138 / 109    51.0 / 49.1    0.166 / 0.203  -5.69 / -5.31  8.02 / 5.82
te_b_fall_z1  40         610 / 539    115 / 101    0.154 / 0.165  16.3 / 15.1    76.2 / 70.8    6.75 / 5.28
te_b_fall_z1  156        638 / 557    99.6 / 94.1  0.064 / 0.062  16.1 / 15.0    215 / 210      6.75 / 5.28
============  =========  ===========  ===========  =============  =============  =============  =============

At slow_1p08V_125C:

============  =========  ===========  ===========  =============  =============  ===============  =============
Edge          Load (fF)  VDD peak     VSS peak     VDD reverse    VSS reverse    VDD charge       VSS charge
============  =========  ===========  ===========  =============  =============  ===============  =============
a_rise        40         18.9 / 9.41  393 / 329    36.4 / 26.1    0.026 / 0.019  -1.27 / -1.50    58.5 / 54.3
a_rise        156        6.72 / 3.06  415 / 340    25.9 / 18.1    0.006 / 0.004  -0.534 / -0.913  185 / 180
a_fall        40         270 / 248    13.5 / 6.42  0.022 / 0.021  38.0 / 28.5    57.8 / 54.0      -2.04 / -1.87
a_fall        156        282 / 256    5.66 / 2.24  0.011 / 0.010  25.6 / 18.8    184 / 180        -1.21 / -1.23
te_b_rise_z1  40         12.7 / 17.5  65.6 / 59.4  37.5 / 36.0    0.022 / 0.062  -3.82 / -3.64    5.83 / 3.97
te_b_rise_z1  156        12.6 / 17.8  65.5 / 59.3  34.3 / 34.2    0.022 / 0.062  -3.55 / -3.41    5.81 / 3.95
te_b_fall_z0  40         131 / 133    346 / 310    0.132 / 0.152  13.6 / 12.8    19.1 / 14.6      59.4 / 55.0
te_b_fall_z0  156        132 / 133    382 / 325    0.078 / 0.088  13.5 / 12.8    19.1 / 14.6      185 / 180
te_b_rise_z0  40         8.83 / 14.7  77.7 / 78.3  42.7 / 41.4    0.040 / 0.072  -4.68 / -4.39    6.95 / 5.01
te_b_rise_z0  156        8.17 / 14.2  84.1 / 81.1  42.6 / 41.4    0.044 / 0.072  -4.72 / -4.41    7.25 / 5.20
te_b_fall_z1  40         380 / 360    65.3 / 77.1  0.110 / 0.122  13.7 / 12.9    67.9 / 63.0      6.08 / 4.70
te_b_fall_z1  156        390 / 367    55.3 / 72.5  0.022 / 0.004  13.6 / 12.8    193 / 188        6.08 / 4.70
============  =========  ===========  ===========  =============  =============  ===============  =============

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
a0_rise    20         322 / 328    78.5 / 106   9.66 / 8.68    -0.000 / 0.042  32.3 / 31.0  13.3 / 12.4
a0_rise    78         459 / 414    76.1 / 109   9.66 / 8.69    -0.000 / 0.012  102 / 101    13.6 / 12.7
s_rise_10  20         91.4 / 99.2  319 / 314    21.0 / 17.3    0.003 / 0.045   12.4 / 13.8  40.0 / 39.9
s_rise_10  78         95.9 / 101   477 / 457    20.9 / 17.2    0.001 / 0.015   12.8 / 14.1  110 / 110
a1_rise    20         313 / 314    73.2 / 99.9  8.45 / 10.9    0.005 / 0.024   31.6 / 29.6  12.3 / 11.7
a1_rise    78         453 / 408    72.1 / 102   8.46 / 10.9    0.003 / 0.019   102 / 99.5   12.6 / 12.0
a1_fall    20         71.1 / 70.3  319 / 314    0.003 / 0.012  8.07 / 13.6     12.8 / 13.5  32.2 / 31.4
a1_fall    78         71.8 / 75.3  477 / 457    0.002 / 0.012  8.08 / 13.6     13.3 / 13.8  102 / 101
s_fall_10  20         321 / 328    79.9 / 105   0.017 / 0.020  19.7 / 18.9     39.9 / 38.0  12.4 / 12.1
s_fall_10  78         459 / 414    85.8 / 112   0.017 / 0.020  19.4 / 18.8     110 / 108    12.8 / 12.4
a0_fall    20         65.3 / 61.4  304 / 299    0.012 / 0.016  7.98 / 9.96     12.6 / 11.8  31.7 / 30.4
a0_fall    78         69.2 / 66.8  466 / 448    0.012 / 0.016  7.99 / 9.97     13.1 / 12.1  102 / 100
s_rise_01  20         321 / 326    157 / 188    21.3 / 17.1    -0.002 / 0.012  32.6 / 31.8  18.7 / 17.5
s_rise_01  78         459 / 414    164 / 195    21.4 / 17.2    -0.002 / 0.009  103 / 102    19.1 / 17.8
s_fall_01  20         135 / 129    318 / 314    0.029 / 0.014  19.8 / 18.7     18.2 / 17.0  32.1 / 31.2
s_fall_01  78         144 / 136    477 / 458    0.028 / 0.019  19.8 / 18.7     18.7 / 17.3  102 / 101
=========  =========  ===========  ===========  =============  ==============  ===========  ===========

At slow_1p08V_125C:

=========  =========  ===========  ===========  ===============  ===============  ===========  ===========
Edge       Load (fF)  VDD peak     VSS peak     VDD reverse      VSS reverse      VDD charge   VSS charge
=========  =========  ===========  ===========  ===============  ===============  ===========  ===========
a0_rise    20         182 / 186    42.0 / 56.9  7.83 / 6.94      -0.001 / -0.001  29.1 / 28.0  11.8 / 11.1
a0_rise    78         262 / 237    43.2 / 61.1  7.84 / 6.94      -0.001 / -0.001  92.1 / 90.9  12.2 / 11.4
s_rise_10  20         59.0 / 59.1  178 / 176    17.9 / 14.6      0.104 / 0.056    11.1 / 12.4  35.9 / 35.8
s_rise_10  78         58.8 / 58.3  261 / 251    17.7 / 14.6      0.090 / 0.054    11.5 / 12.7  98.9 / 98.8
a1_rise    20         177 / 178    39.2 / 51.8  6.69 / 8.49      0.064 / 0.042    28.5 / 26.7  10.9 / 10.4
a1_rise    78         259 / 233    40.3 / 56.7  6.70 / 8.50      0.064 / 0.041    91.5 / 89.7  11.3 / 10.7
a1_fall    20         40.3 / 42.9  178 / 176    0.001 / 0.000    6.41 / 11.0      11.4 / 12.1  29.0 / 28.4
a1_fall    78         43.5 / 46.1  261 / 251    0.001 / 0.000    6.42 / 11.0      11.8 / 12.4  92.0 / 91.3
s_fall_10  20         182 / 186    45.6 / 57.5  -0.006 / -0.004  16.5 / 15.9      35.8 / 34.1  11.2 / 10.9
s_fall_10  78         262 / 237    47.6 / 61.4  -0.006 / -0.004  16.4 / 15.8      98.8 / 97.1  11.5 / 11.1
a0_fall    20         37.0 / 36.9  170 / 167    0.007 / 0.004    6.23 / 7.89      11.3 / 10.5  28.5 / 27.4
a0_fall    78         42.0 / 40.7  255 / 246    0.006 / 0.003    6.23 / 7.90      11.6 / 10.8  91.5 / 90.3
s_rise_01  20         182 / 186    113 / 131    17.7 / 14.2      -0.004 / -0.004  29.5 / 28.7  16.6 / 15.6
s_rise_01  78         262 / 237    118 / 137    17.7 / 14.2      -0.004 / -0.004  92.5 / 91.7  17.0 / 15.8
s_fall_01  20         99.9 / 92.6  178 / 176    0.013 / 0.007    16.4 / 15.5      16.2 / 15.0  29.0 / 28.2
s_fall_01  78         105 / 96.5   261 / 251    0.013 / 0.007    16.4 / 15.5      16.6 / 15.3  92.0 / 91.1
=========  =========  ===========  ===========  ===============  ===============  ===========  ===========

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
