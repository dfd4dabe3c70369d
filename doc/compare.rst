.. Written by make compare (char/compare.tcl); make check fails where it differs from a new run.

Comparison with the kit
=======================

Each cell is set against its kit reference, the sg13g2_stdcell cell of equal
drive. Both are characterised by our characteriser (char/char.tcl), ours on
the netlists that signoff extract writes from our layouts and the kit's on
those that it writes from the kit's layouts with capacitance, so the ratios
compare circuits and not characterisers. signoff's reference check holds our
tables of the kit cells to the kit's own, with a median error of at most 10 %.
The kit's published figure stands beside each for reference only, because
signoff's arcs check finds the kit's tables of sg13g2_mux2_2 5 to 9 % slower
than ngspice on the kit's own extracted layout.

Run
---

.. list-table:: Liberty files
   :header-rows: 1

   * - Corner
     - otter-fold
     - Kit cells, our tables
     - Kit's tables
   * - typ_1p20V_25C
     - lib/otr_typ_1p20V_25C.lib
     - build/kitref/kitref_typ_1p20V_25C.lib
     - $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, revision 0.1.4
   * - slow_1p08V_125C
     - lib/otr_slow_1p08V_125C.lib
     - build/kitref/kitref_slow_1p08V_125C.lib
     - $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, revision 0.1.4

Sizes are those of our LEF files in lef/ and of the kit's
sg13g2_stdcell.lef.

Method
------

Every figure is read at an input slew of 0.0966 ns and a load of 0.039 pF
per unit of drive, from the tables of the output pin. Where the kit gives
one arc per side state, the greatest is taken, and energy comes from the
power group without a when condition. A table is interpolated bilinearly
between grid points, as timing tools do, and such a figure is marked with an
asterisk. The load falls on a grid point of every table our characteriser
writes, because its loads scale with drive. The kit's tables of three-state
cells add the output's own capacitance to the load index, so its figures of
those cells are interpolated.

Output edges are named as in Liberty: the rising entry of a disable arc is
the output going from 0 to high impedance, and our characteriser gives a
disable arc its delay as its slew. An edge on which a cell returns charge to
the supply has a negative energy and gets no ratio (n/a), as does a figure
that neither of our files holds; the rise + fall row is the pin's energy
over a whole cycle, which signoff's arcs check also compares. The kit's
energies follow its own characteriser's definitions (it gives TE_B of
sg13g2_einvn_4 a falling energy of 0), so they are the least comparable of
its figures. Leakage is Liberty's cell_leakage_power, which our
characteriser writes as the mean over all input states. A two-state output
has no capacitance in any of the three files. "none" marks a figure that a
Liberty file does not hold. Every ratio is ours over the kit cell's, both
from our tables.

Area
----

.. list-table:: LEF sizes (um) and the kit's Liberty area (um2)
   :header-rows: 1

   * - Cell
     - Size
     - Kit cell
     - Kit size
     - Area ratio
     - Kit's Liberty area
   * - otr_einvn_4
     - 7.20 x 3.78
     - sg13g2_einvn_4
     - 6.24 x 3.78
     - 1.154
     - 23.59
   * - otr_mux2_2
     - 5.28 x 3.78
     - sg13g2_mux2_2
     - 5.28 x 3.78
     - 1.000
     - 19.96
   * - otr_ebufn_8
     - 7.20 x 7.56
     - sg13g2_ebufn_8
     - 12.00 x 3.78
     - 1.200
     - 45.36

otr_einvn_4 against sg13g2_einvn_4
----------------------------------

.. list-table:: typ_1p20V_25C, 0.0966 ns and 0.156 pF: lib/otr_typ_1p20V_25C.lib against build/kitref/kitref_typ_1p20V_25C.lib
   :header-rows: 1

   * - Figure
     - Edge
     - otr_einvn_4
     - sg13g2_einvn_4, our tables
     - Ratio
     - sg13g2_einvn_4, kit's tables
   * - Delay A to Z (ps)
     - rise
     - 275.8
     - 276.2
     - 0.999
     - 278.6 *
   * - Delay A to Z (ps)
     - fall
     - 211.2
     - 209.2
     - 1.010
     - 214.8 *
   * - Delay TE_B to Z, enable (ps)
     - rise
     - 251.5
     - 276.3
     - 0.910
     - 276.6 *
   * - Delay TE_B to Z, enable (ps)
     - fall
     - 325.7
     - left out
     - n/a
     - none
   * - Delay TE_B to Z, disable (ps)
     - rise
     - 68.73
     - 76.93
     - 0.893
     - 83.37 *
   * - Delay TE_B to Z, disable (ps)
     - fall
     - 8.208
     - 23.22
     - 0.353
     - none
   * - Slew A to Z (ps)
     - rise
     - 311.2
     - 325.2
     - 0.957
     - 311.3 *
   * - Slew A to Z (ps)
     - fall
     - 210.1
     - 219.9
     - 0.956
     - 207.3 *
   * - Slew TE_B to Z, enable (ps)
     - rise
     - 304.1
     - 325.3
     - 0.935
     - 310.9 *
   * - Slew TE_B to Z, enable (ps)
     - fall
     - 214.2
     - left out
     - n/a
     - none
   * - Slew TE_B to Z, disable (ps)
     - rise
     - 68.73
     - 76.93
     - 0.893
     - 83.37 *
   * - Slew TE_B to Z, disable (ps)
     - fall
     - 8.208
     - 23.22
     - 0.353
     - none
   * - Energy A (fJ)
     - rise
     - 26.57
     - 15.07
     - 1.763
     - 7.153 *
   * - Energy A (fJ)
     - fall
     - 6.757
     - -1.690
     - n/a
     - 7.164 *
   * - Energy A (fJ)
     - rise + fall
     - 33.33
     - 13.38
     - 2.491
     - 14.32 *
   * - Energy TE_B (fJ)
     - rise
     - 24.53
     - 28.41
     - 0.864
     - 15.26 *
   * - Energy TE_B (fJ)
     - fall
     - 23.10
     - 21.05
     - 1.097
     - 0.000
   * - Energy TE_B (fJ)
     - rise + fall
     - 47.64
     - 49.47
     - 0.963
     - 15.26 *
   * - Leakage, mean of states (pW)
     -
     - 264.2
     - 287.8
     - 0.918
     - 477.3
   * - Z capacitance, driver off (fF)
     -
     - 8.618
     - 11.59
     - 0.743
     - 11.78

.. list-table:: slow_1p08V_125C, 0.0966 ns and 0.156 pF: lib/otr_slow_1p08V_125C.lib against build/kitref/kitref_slow_1p08V_125C.lib
   :header-rows: 1

   * - Figure
     - Edge
     - otr_einvn_4
     - sg13g2_einvn_4, our tables
     - Ratio
     - sg13g2_einvn_4, kit's tables
   * - Delay A to Z (ps)
     - rise
     - 417.7
     - 416.6
     - 1.003
     - 414.5 *
   * - Delay A to Z (ps)
     - fall
     - 330.1
     - 323.3
     - 1.021
     - 319.9 *
   * - Delay TE_B to Z, enable (ps)
     - rise
     - 378.8
     - 419.3
     - 0.903
     - 416.9 *
   * - Delay TE_B to Z, enable (ps)
     - fall
     - 505.1
     - 391.1
     - 1.292
     - none
   * - Delay TE_B to Z, disable (ps)
     - rise
     - 100.2
     - 105.3
     - 0.951
     - 114.6 *
   * - Delay TE_B to Z, disable (ps)
     - fall
     - 12.26
     - 35.07
     - 0.350
     - none
   * - Slew A to Z (ps)
     - rise
     - 482.3
     - 504.2
     - 0.957
     - 484.2 *
   * - Slew A to Z (ps)
     - fall
     - 343.8
     - 362.0
     - 0.950
     - 334.1 *
   * - Slew TE_B to Z, enable (ps)
     - rise
     - 472.2
     - 504.3
     - 0.937
     - 483.9 *
   * - Slew TE_B to Z, enable (ps)
     - fall
     - 348.6
     - 362.0
     - 0.963
     - none
   * - Slew TE_B to Z, disable (ps)
     - rise
     - 100.2
     - 105.3
     - 0.951
     - 114.6 *
   * - Slew TE_B to Z, disable (ps)
     - fall
     - 12.26
     - 35.07
     - 0.350
     - none
   * - Energy A (fJ)
     - rise
     - 21.03
     - 12.10
     - 1.739
     - 5.858 *
   * - Energy A (fJ)
     - fall
     - 5.819
     - -1.013
     - n/a
     - 5.819 *
   * - Energy A (fJ)
     - rise + fall
     - 26.85
     - 11.08
     - 2.423
     - 11.68 *
   * - Energy TE_B (fJ)
     - rise
     - 19.85
     - 22.16
     - 0.896
     - 11.45 *
   * - Energy TE_B (fJ)
     - fall
     - 18.83
     - 16.66
     - 1.130
     - 0.000
   * - Energy TE_B (fJ)
     - rise + fall
     - 38.69
     - 38.82
     - 0.996
     - 11.45 *
   * - Leakage, mean of states (pW)
     -
     - 1141.1
     - 1075.7
     - 1.061
     - 1402.5
   * - Z capacitance, driver off (fF)
     -
     - 8.826
     - 11.61
     - 0.760
     - 11.11

otr_mux2_2 against sg13g2_mux2_2
--------------------------------

.. list-table:: typ_1p20V_25C, 0.0966 ns and 0.078 pF: lib/otr_typ_1p20V_25C.lib against build/kitref/kitref_typ_1p20V_25C.lib
   :header-rows: 1

   * - Figure
     - Edge
     - otr_mux2_2
     - sg13g2_mux2_2, our tables
     - Ratio
     - sg13g2_mux2_2, kit's tables
   * - Delay A0 to X (ps)
     - rise
     - 254.5
     - 230.6
     - 1.104
     - 250.0
   * - Delay A0 to X (ps)
     - fall
     - 259.9
     - 254.7
     - 1.021
     - 278.6
   * - Delay A1 to X (ps)
     - rise
     - 254.6
     - 233.3
     - 1.091
     - 249.4
   * - Delay A1 to X (ps)
     - fall
     - 260.7
     - 258.7
     - 1.008
     - 278.7
   * - Delay S to X (ps)
     - rise
     - 291.1
     - 275.8
     - 1.055
     - 282.9
   * - Delay S to X (ps)
     - fall
     - 294.8
     - 298.0
     - 0.989
     - 310.0
   * - Slew A0 to X (ps)
     - rise
     - 165.4
     - 168.8
     - 0.980
     - 170.5
   * - Slew A0 to X (ps)
     - fall
     - 138.3
     - 140.7
     - 0.982
     - 144.6
   * - Slew A1 to X (ps)
     - rise
     - 165.4
     - 169.2
     - 0.978
     - 171.0
   * - Slew A1 to X (ps)
     - fall
     - 138.0
     - 140.5
     - 0.982
     - 144.6
   * - Slew S to X (ps)
     - rise
     - 165.5
     - 168.5
     - 0.982
     - 170.3
   * - Slew S to X (ps)
     - fall
     - 135.2
     - 138.3
     - 0.978
     - 140.7
   * - Energy A0 (fJ)
     - rise
     - 10.21
     - 9.154
     - 1.115
     - 13.11
   * - Energy A0 (fJ)
     - fall
     - 14.33
     - 14.49
     - 0.989
     - 13.03
   * - Energy A0 (fJ)
     - rise + fall
     - 24.53
     - 23.64
     - 1.038
     - 26.14
   * - Energy A1 (fJ)
     - rise
     - 9.818
     - 8.021
     - 1.224
     - 13.22
   * - Energy A1 (fJ)
     - fall
     - 14.87
     - 15.92
     - 0.934
     - 13.05
   * - Energy A1 (fJ)
     - rise + fall
     - 24.69
     - 23.94
     - 1.031
     - 26.27
   * - Energy S (fJ)
     - rise
     - 18.89
     - 17.75
     - 1.064
     - 13.58
   * - Energy S (fJ)
     - fall
     - 14.47
     - 16.94
     - 0.854
     - 13.26
   * - Energy S (fJ)
     - rise + fall
     - 33.36
     - 34.69
     - 0.962
     - 26.84
   * - Leakage, mean of states (pW)
     -
     - 264.2
     - 282.5
     - 0.935
     - 309.3
   * - X capacitance (fF)
     -
     - none
     - none
     - n/a
     - none

.. list-table:: slow_1p08V_125C, 0.0966 ns and 0.078 pF: lib/otr_slow_1p08V_125C.lib against build/kitref/kitref_slow_1p08V_125C.lib
   :header-rows: 1

   * - Figure
     - Edge
     - otr_mux2_2
     - sg13g2_mux2_2, our tables
     - Ratio
     - sg13g2_mux2_2, kit's tables
   * - Delay A0 to X (ps)
     - rise
     - 387.6
     - 347.2
     - 1.116
     - 371.4
   * - Delay A0 to X (ps)
     - fall
     - 397.5
     - 389.2
     - 1.021
     - 417.0
   * - Delay A1 to X (ps)
     - rise
     - 387.7
     - 352.4
     - 1.100
     - 371.0
   * - Delay A1 to X (ps)
     - fall
     - 399.0
     - 396.3
     - 1.007
     - 417.5
   * - Delay S to X (ps)
     - rise
     - 448.8
     - 420.2
     - 1.068
     - 428.9
   * - Delay S to X (ps)
     - fall
     - 454.1
     - 458.7
     - 0.990
     - 474.3
   * - Slew A0 to X (ps)
     - rise
     - 257.0
     - 261.3
     - 0.984
     - 264.1
   * - Slew A0 to X (ps)
     - fall
     - 224.9
     - 228.4
     - 0.984
     - 233.9
   * - Slew A1 to X (ps)
     - rise
     - 257.0
     - 261.8
     - 0.982
     - 264.1
   * - Slew A1 to X (ps)
     - fall
     - 224.9
     - 228.7
     - 0.983
     - 234.1
   * - Slew S to X (ps)
     - rise
     - 257.1
     - 261.3
     - 0.984
     - 264.2
   * - Slew S to X (ps)
     - fall
     - 220.9
     - 225.2
     - 0.981
     - 228.9
   * - Energy A0 (fJ)
     - rise
     - 7.921
     - 7.397
     - 1.071
     - 9.706
   * - Energy A0 (fJ)
     - fall
     - 11.47
     - 11.64
     - 0.985
     - 10.26
   * - Energy A0 (fJ)
     - rise + fall
     - 19.40
     - 19.04
     - 1.019
     - 19.96
   * - Energy A1 (fJ)
     - rise
     - 7.607
     - 6.556
     - 1.160
     - 9.827
   * - Energy A1 (fJ)
     - fall
     - 11.91
     - 12.83
     - 0.928
     - 10.22
   * - Energy A1 (fJ)
     - rise + fall
     - 19.51
     - 19.39
     - 1.007
     - 20.05
   * - Energy S (fJ)
     - rise
     - 14.77
     - 14.12
     - 1.046
     - 10.98
   * - Energy S (fJ)
     - fall
     - 11.62
     - 13.71
     - 0.848
     - 11.02
   * - Energy S (fJ)
     - rise + fall
     - 26.39
     - 27.83
     - 0.948
     - 21.99
   * - Leakage, mean of states (pW)
     -
     - 1296.8
     - 1347.3
     - 0.963
     - 1363.3
   * - X capacitance (fF)
     -
     - none
     - none
     - n/a
     - none

otr_ebufn_8 against sg13g2_ebufn_8
----------------------------------

.. list-table:: typ_1p20V_25C, 0.0966 ns and 0.312 pF: lib/otr_typ_1p20V_25C.lib against build/kitref/kitref_typ_1p20V_25C.lib
   :header-rows: 1

   * - Figure
     - Edge
     - otr_ebufn_8
     - sg13g2_ebufn_8, our tables
     - Ratio
     - sg13g2_ebufn_8, kit's tables
   * - Delay A to Z (ps)
     - rise
     - 334.9
     - 330.4
     - 1.014
     - 338.5 *
   * - Delay A to Z (ps)
     - fall
     - 272.6
     - 275.8
     - 0.989
     - 286.2 *
   * - Delay TE_B to Z, enable (ps)
     - rise
     - 273.2
     - 279.9
     - 0.976
     - 282.0 *
   * - Delay TE_B to Z, enable (ps)
     - fall
     - 263.1
     - 286.2
     - 0.920
     - 404.3 *
   * - Delay TE_B to Z, disable (ps)
     - rise
     - 90.49
     - 90.82
     - 0.996
     - 105.8 *
   * - Delay TE_B to Z, disable (ps)
     - fall
     - 19.16
     - 22.19
     - 0.864
     - 29.88 *
   * - Slew A to Z (ps)
     - rise
     - 325.8
     - 329.1
     - 0.990
     - 318.2 *
   * - Slew A to Z (ps)
     - fall
     - 195.8
     - 227.5
     - 0.861
     - 214.7 *
   * - Slew TE_B to Z, enable (ps)
     - rise
     - 325.9
     - 329.0
     - 0.990
     - 318.4 *
   * - Slew TE_B to Z, enable (ps)
     - fall
     - 195.9
     - 227.8
     - 0.860
     - 214.8 *
   * - Slew TE_B to Z, disable (ps)
     - rise
     - 90.49
     - 90.82
     - 0.996
     - 105.8 *
   * - Slew TE_B to Z, disable (ps)
     - fall
     - 19.16
     - 22.19
     - 0.864
     - 29.88 *
   * - Energy A (fJ)
     - rise
     - 37.06
     - 32.32
     - 1.147
     - 40.21 *
   * - Energy A (fJ)
     - fall
     - 46.90
     - 39.75
     - 1.180
     - 37.19 *
   * - Energy A (fJ)
     - rise + fall
     - 83.96
     - 72.07
     - 1.165
     - 77.41 *
   * - Energy TE_B (fJ)
     - rise
     - 64.83
     - 53.56
     - 1.210
     - 5.280 *
   * - Energy TE_B (fJ)
     - fall
     - 70.19
     - 52.71
     - 1.331
     - 70.46 *
   * - Energy TE_B (fJ)
     - rise + fall
     - 135.0
     - 106.3
     - 1.270
     - 75.74 *
   * - Leakage, mean of states (pW)
     -
     - 702.3
     - 633.6
     - 1.108
     - 689.9
   * - Z capacitance, driver off (fF)
     -
     - 26.70
     - 22.19
     - 1.203
     - 23.05

.. list-table:: slow_1p08V_125C, 0.0966 ns and 0.312 pF: lib/otr_slow_1p08V_125C.lib against build/kitref/kitref_slow_1p08V_125C.lib
   :header-rows: 1

   * - Figure
     - Edge
     - otr_ebufn_8
     - sg13g2_ebufn_8, our tables
     - Ratio
     - sg13g2_ebufn_8, kit's tables
   * - Delay A to Z (ps)
     - rise
     - 508.2
     - 500.4
     - 1.016
     - 507.9 *
   * - Delay A to Z (ps)
     - fall
     - 414.4
     - 424.2
     - 0.977
     - 430.5 *
   * - Delay TE_B to Z, enable (ps)
     - rise
     - 416.9
     - left out
     - n/a
     - 423.9 *
   * - Delay TE_B to Z, enable (ps)
     - fall
     - 403.1
     - 441.0
     - 0.914
     - 661.8 *
   * - Delay TE_B to Z, disable (ps)
     - rise
     - 121.2
     - 120.3
     - 1.007
     - 142.5 *
   * - Delay TE_B to Z, disable (ps)
     - fall
     - 27.07
     - 33.22
     - 0.815
     - 42.43 *
   * - Slew A to Z (ps)
     - rise
     - 505.8
     - 510.5
     - 0.991
     - 494.3 *
   * - Slew A to Z (ps)
     - fall
     - 320.9
     - 373.5
     - 0.859
     - 348.9 *
   * - Slew TE_B to Z, enable (ps)
     - rise
     - 505.9
     - left out
     - n/a
     - 494.3 *
   * - Slew TE_B to Z, enable (ps)
     - fall
     - 320.8
     - 373.9
     - 0.858
     - 349.0 *
   * - Slew TE_B to Z, disable (ps)
     - rise
     - 121.2
     - 120.3
     - 1.007
     - 142.5 *
   * - Slew TE_B to Z, disable (ps)
     - fall
     - 27.07
     - 33.22
     - 0.815
     - 42.43 *
   * - Energy A (fJ)
     - rise
     - 30.21
     - 26.29
     - 1.149
     - 16.35 *
   * - Energy A (fJ)
     - fall
     - 37.51
     - 31.65
     - 1.185
     - 28.16 *
   * - Energy A (fJ)
     - rise + fall
     - 67.72
     - 57.94
     - 1.169
     - 44.51 *
   * - Energy TE_B (fJ)
     - rise
     - 50.89
     - 41.87
     - 1.215
     - 7.737 *
   * - Energy TE_B (fJ)
     - fall
     - 55.35
     - 41.49
     - 1.334
     - 60.71 *
   * - Energy TE_B (fJ)
     - rise + fall
     - 106.2
     - 83.36
     - 1.275
     - 68.45 *
   * - Leakage, mean of states (pW)
     -
     - 2686.6
     - 2454.7
     - 1.094
     - 2491.4
   * - Z capacitance, driver off (fF)
     -
     - 26.68
     - 22.19
     - 1.202
     - 21.82
