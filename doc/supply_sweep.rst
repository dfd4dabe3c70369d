.. Written by char/sweep_doc.tcl from make supply-sweep and signoff's run; do not edit.

Output-stage sweep
------------------

A study, not a gate (make supply-sweep, char/sweep.tcl). Each point is a
schematic in whole tracks; the folding engine folds it, and its legs replace
the devices of the drawn cell's extracted netlist, whose wiring capacitance
stays. So only the drawn point is a layout, and every other point is its
devices on the drawn cell's wiring, each leg with the diffusion of a shared
column. Each point runs the supply deck, a slew and delay deck (the slew
bench's stimulus at both loads) and, for a tri-state cell, the Z-capacitance
deck, against the kit reference. Slots are the engine's optimum for the
point's widths. Ratios are ours over the kit's; Delay is the slower of the two
data edges, 50 % to 50 %.

A spec row holds where every figure it judges is at most 1.0: the slews at 39
fF per unit of drive, the supply peaks at both loads, the Z capacitance, each
at both corners. Where the rows conflict the slew rows hold, then the supply
rows, then the Z-capacitance rows. VSS x fall is the product of the VSS peak
ratio and the fall-slew ratio at 39 fF per unit of drive, the larger of the
two corners; where it is above 1.0 no width meets both rows.

otr_einvn_4
~~~~~~~~~~~

Against sg13g2_einvn_4. Widths in tracks of 0.18 um; the drawn cell's are in its first row.

=========  =================================================  =====  ==================  ==========
Point      Change                                             Slots  Rows held           VSS x fall
=========  =================================================  =====  ==================  ==========
drawn      the drawn cell                                     13     rise fall vdd zcap  1.027
release2   release 2: data devices at Z, enable inverter p 5  12     rise fall           1.034
data_at_z  data devices at Z in both stacks                   13     rise fall           1.062
p_only     enable device at Z in the p stack alone            13     rise fall vdd       1.092
tg_4       4 n data tracks behind a transmission gate         15     rise fall vdd zcap  1.018
tg_8       8 n data tracks behind a transmission gate         15     rise fall vdd zcap  0.987
pass_4     4 n data tracks behind an n pass device            13     rise vdd vss zcap   1.008
inv_8      8 n enable tracks on a second enable inverter      14     rise fall zcap      1.062
p_en_20    p enable device 20                                 11     fall vdd zcap       1.016
p_en_25    p enable device 25                                 12     fall vdd zcap       1.021
p_en_35    p enable device 35                                 14     rise fall zcap      1.033
p_data_15  p data device 15                                   11     fall vdd zcap       1.023
p_data_20  p data device 20                                   12     fall vdd zcap       1.025
p_data_30  p data device 30                                   14     rise fall zcap      1.029
n_en_16    n enable device 16                                 13     rise vdd zcap       1.051
n_en_18    n enable device 18                                 13     rise fall vdd zcap  1.040
n_en_24    n enable device 24                                 13     rise fall vdd zcap  1.010
n_data_16  n data device 16                                   13     rise vdd vss zcap   1.017
n_data_18  n data device 18                                   13     rise vdd zcap       1.022
n_data_24  n data device 24                                   13     rise fall vdd zcap  1.036
inv_p_3    enable inverter p 3                                13     rise fall zcap      1.046
inv_p_4    enable inverter p 4                                13     rise fall zcap      1.057
=========  =================================================  =====  ==================  ==========

Drawn devices (tracks): N0 4, P0 2, N1 20, N2 20, P1 30, P2 25.

=========  ===============  =========  =====  =====  =====  =====  =====  =====
Point      Corner           Load (fF)  Rise   Fall   Delay  VDD    VSS    Z cap
=========  ===============  =========  =====  =====  =====  =====  =====  =====
drawn      typ_1p20V_25C    40         1.060  1.218  1.177  0.962  0.974  0.733
drawn      typ_1p20V_25C    156        0.956  0.954  1.006  0.989  1.076  0.733
drawn      slow_1p08V_125C  40         1.069  1.272  1.262  0.861  0.977  0.748
drawn      slow_1p08V_125C  156        0.956  0.948  1.020  0.876  1.038  0.748
release2   typ_1p20V_25C    40         0.978  0.914  0.983  1.138  1.175  1.286
release2   typ_1p20V_25C    156        0.928  0.846  0.943  1.152  1.211  1.286
release2   slow_1p08V_125C  40         0.976  0.897  0.984  1.063  1.192  1.284
release2   slow_1p08V_125C  156        0.929  0.848  0.943  1.068  1.220  1.284
data_at_z  typ_1p20V_25C    40         0.977  0.910  0.983  1.013  1.180  1.286
data_at_z  typ_1p20V_25C    156        0.928  0.849  0.943  1.026  1.229  1.286
data_at_z  slow_1p08V_125C  40         0.975  0.891  0.984  0.913  1.211  1.284
data_at_z  slow_1p08V_125C  156        0.929  0.852  0.943  0.919  1.247  1.284
p_only     typ_1p20V_25C    40         0.965  0.975  1.033  0.971  1.198  1.237
p_only     typ_1p20V_25C    156        0.928  0.874  0.962  0.991  1.229  1.237
p_only     slow_1p08V_125C  40         0.975  0.969  1.058  0.865  1.219  1.237
p_only     slow_1p08V_125C  156        0.929  0.876  0.968  0.877  1.246  1.237
tg_4       typ_1p20V_25C    40         1.061  1.217  1.221  0.962  0.980  0.733
tg_4       typ_1p20V_25C    156        0.956  0.954  1.026  0.989  1.067  0.733
tg_4       slow_1p08V_125C  40         1.069  1.273  1.306  0.861  0.982  0.748
tg_4       slow_1p08V_125C  156        0.956  0.948  1.037  0.876  1.026  0.748
tg_8       typ_1p20V_25C    40         1.061  1.221  1.306  0.962  0.958  0.733
tg_8       typ_1p20V_25C    156        0.956  0.955  1.064  0.989  1.034  0.733
tg_8       slow_1p08V_125C  40         1.069  1.278  1.386  0.861  0.884  0.748
tg_8       slow_1p08V_125C  156        0.956  0.949  1.070  0.876  1.020  0.748
pass_4     typ_1p20V_25C    40         1.061  1.298  1.265  0.962  0.903  0.733
pass_4     typ_1p20V_25C    156        0.956  1.038  1.093  0.989  0.971  0.733
pass_4     slow_1p08V_125C  40         1.069  1.365  1.359  0.861  0.893  0.748
pass_4     slow_1p08V_125C  156        0.956  1.038  1.112  0.876  0.936  0.748
inv_8      typ_1p20V_25C    40         1.055  1.075  1.103  0.982  1.097  0.733
inv_8      typ_1p20V_25C    156        0.955  0.911  0.991  1.037  1.166  0.733
inv_8      slow_1p08V_125C  40         1.064  1.112  1.157  0.947  1.105  0.748
inv_8      slow_1p08V_125C  156        0.954  0.908  0.997  0.965  1.152  0.748
p_en_20    typ_1p20V_25C    40         1.255  1.190  1.202  0.830  0.963  0.657
p_en_20    typ_1p20V_25C    156        1.157  0.945  1.148  0.846  1.075  0.657
p_en_20    slow_1p08V_125C  40         1.270  1.241  1.258  0.739  0.970  0.669
p_en_20    slow_1p08V_125C  156        1.156  0.939  1.165  0.748  1.037  0.669
p_en_25    typ_1p20V_25C    40         1.136  1.204  1.163  0.904  0.969  0.695
p_en_25    typ_1p20V_25C    156        1.035  0.949  1.052  0.926  1.076  0.695
p_en_25    slow_1p08V_125C  40         1.147  1.257  1.246  0.807  0.973  0.708
p_en_25    slow_1p08V_125C  156        1.035  0.944  1.063  0.819  1.038  0.708
p_en_35    typ_1p20V_25C    40         1.009  1.233  1.190  1.009  0.980  0.771
p_en_35    typ_1p20V_25C    156        0.900  0.959  1.012  1.041  1.077  0.771
p_en_35    slow_1p08V_125C  40         1.016  1.288  1.278  0.905  0.980  0.788
p_en_35    slow_1p08V_125C  156        0.900  0.953  1.025  0.922  1.038  0.788
p_data_15  typ_1p20V_25C    40         1.460  1.212  1.411  0.746  0.967  0.733
p_data_15  typ_1p20V_25C    156        1.319  0.952  1.333  0.753  1.075  0.733
p_data_15  slow_1p08V_125C  40         1.481  1.266  1.470  0.665  0.971  0.748
p_data_15  slow_1p08V_125C  156        1.319  0.946  1.351  0.670  1.036  0.748
p_data_20  typ_1p20V_25C    40         1.206  1.215  1.216  0.866  0.971  0.733
p_data_20  typ_1p20V_25C    156        1.091  0.953  1.119  0.882  1.076  0.733
p_data_20  slow_1p08V_125C  40         1.223  1.269  1.256  0.772  0.974  0.748
p_data_20  slow_1p08V_125C  156        1.091  0.947  1.129  0.782  1.037  0.748
p_data_30  typ_1p20V_25C    40         0.967  1.222  1.184  1.040  0.978  0.733
p_data_30  typ_1p20V_25C    156        0.866  0.955  1.010  1.080  1.077  0.733
p_data_30  slow_1p08V_125C  40         0.967  1.276  1.271  0.935  0.980  0.748
p_data_30  slow_1p08V_125C  156        0.866  0.950  1.023  0.955  1.039  0.748
n_en_16    typ_1p20V_25C    40         1.039  1.290  1.209  0.961  0.922  0.693
n_en_16    typ_1p20V_25C    156        0.950  1.050  1.072  0.988  1.001  0.693
n_en_16    slow_1p08V_125C  40         1.047  1.349  1.306  0.860  0.926  0.706
n_en_16    slow_1p08V_125C  156        0.949  1.046  1.094  0.875  0.975  0.706
n_en_18    typ_1p20V_25C    40         1.050  1.252  1.191  0.961  0.950  0.713
n_en_18    typ_1p20V_25C    156        0.953  0.999  1.036  0.989  1.041  0.713
n_en_18    slow_1p08V_125C  40         1.058  1.310  1.284  0.861  0.952  0.728
n_en_18    slow_1p08V_125C  156        0.953  0.995  1.055  0.876  1.007  0.728
n_en_24    typ_1p20V_25C    40         1.082  1.183  1.162  0.963  1.006  0.773
n_en_24    typ_1p20V_25C    156        0.963  0.895  0.995  0.990  1.128  0.773
n_en_24    slow_1p08V_125C  40         1.091  1.235  1.241  0.862  1.009  0.789
n_en_24    slow_1p08V_125C  156        0.962  0.888  1.002  0.876  1.083  0.789
n_data_16  typ_1p20V_25C    40         1.055  1.310  1.264  0.962  0.895  0.733
n_data_16  typ_1p20V_25C    156        0.954  1.057  1.101  0.989  0.962  0.733
n_data_16  slow_1p08V_125C  40         1.063  1.373  1.353  0.861  0.886  0.748
n_data_16  slow_1p08V_125C  156        0.954  1.051  1.117  0.876  0.926  0.748
n_data_18  typ_1p20V_25C    40         1.058  1.262  1.221  0.962  0.935  0.733
n_data_18  typ_1p20V_25C    156        0.955  1.003  1.052  0.989  1.018  0.733
n_data_18  slow_1p08V_125C  40         1.066  1.322  1.309  0.861  0.930  0.748
n_data_18  slow_1p08V_125C  156        0.955  0.999  1.068  0.876  0.980  0.748
n_data_24  typ_1p20V_25C    40         1.066  1.161  1.117  0.962  1.033  0.733
n_data_24  typ_1p20V_25C    156        0.958  0.888  0.994  0.990  1.167  0.733
n_data_24  slow_1p08V_125C  40         1.075  1.208  1.201  0.861  1.049  0.748
n_data_24  slow_1p08V_125C  156        0.957  0.883  1.001  0.876  1.128  0.748
inv_p_3    typ_1p20V_25C    40         1.058  1.128  1.132  1.008  1.045  0.733
inv_p_3    typ_1p20V_25C    156        0.955  0.925  0.991  1.040  1.131  0.733
inv_p_3    slow_1p08V_125C  40         1.067  1.169  1.204  0.913  1.039  0.748
inv_p_3    slow_1p08V_125C  156        0.955  0.920  0.997  0.929  1.094  0.748
inv_p_4    typ_1p20V_25C    40         1.056  1.081  1.106  1.038  1.089  0.733
inv_p_4    typ_1p20V_25C    156        0.955  0.910  0.991  1.079  1.162  0.733
inv_p_4    slow_1p08V_125C  40         1.065  1.116  1.169  0.961  1.085  0.748
inv_p_4    slow_1p08V_125C  156        0.954  0.906  0.997  0.979  1.134  0.748
=========  ===============  =========  =====  =====  =====  =====  =====  =====

The drawn point beside signoff's run of the same rows on the extracted
netlist; the largest difference is 1.46 %.

==================  ===============  ====  =======  ======  ==============
Row                 Corner           Load  Signoff  Sweep   Difference (%)
==================  ===============  ====  =======  ======  ==============
slew_einvn_4_rise   typ_1p20V_25C    156   0.9567   0.9560  -0.07
slew_einvn_4_rise   slow_1p08V_125C  156   0.9564   0.9556  -0.08
slew_einvn_4_fall   typ_1p20V_25C    156   0.9552   0.9541  -0.11
slew_einvn_4_fall   slow_1p08V_125C  156   0.9496   0.9483  -0.13
supply_einvn_4_vdd  typ_1p20V_25C    40    0.9620   0.9620  -0.01
supply_einvn_4_vdd  typ_1p20V_25C    156   0.9894   0.9894  +0.00
supply_einvn_4_vdd  slow_1p08V_125C  40    0.8611   0.8609  -0.02
supply_einvn_4_vdd  slow_1p08V_125C  156   0.8760   0.8758  -0.03
supply_einvn_4_vss  typ_1p20V_25C    40    0.9747   0.9743  -0.05
supply_einvn_4_vss  typ_1p20V_25C    156   1.0761   1.0764  +0.02
supply_einvn_4_vss  slow_1p08V_125C  40    0.9794   0.9769  -0.26
supply_einvn_4_vss  slow_1p08V_125C  156   1.0403   1.0380  -0.23
zcap_einvn_4        typ_1p20V_25C    zcap  0.7426   0.7330  -1.29
zcap_einvn_4        slow_1p08V_125C  zcap  0.7590   0.7479  -1.46
==================  ===============  ====  =======  ======  ==============

otr_mux2_2
~~~~~~~~~~

Against sg13g2_mux2_2. Widths in tracks of 0.18 um; the drawn cell's are in its first row.

========  ============================================  =====  =============  ==========
Point     Change                                        Slots  Rows held      VSS x fall
========  ============================================  =====  =============  ==========
drawn     the drawn cell                                9      rise fall vdd  1.001
release2  release 2: output p 15, first stage p 6       9      rise fall      1.006
tg_3      3 output n tracks behind a transmission gate  11     rise vdd vss   0.998
tg_6      6 output n tracks behind a transmission gate  11     rise vdd vss   0.994
pass_3    3 output n tracks behind an n pass device     10     rise vdd vss   1.008
out_p_11  output p 11                                   8      fall vdd       1.000
out_p_12  output p 12                                   8      fall vdd       1.000
out_p_14  output p 14                                   9      rise fall      1.002
out_n_7   output n 7                                    9      rise vss       1.001
out_n_8   output n 8                                    9      rise vss       0.999
out_n_12  output n 12                                   9      rise fall vdd  1.006
n1_2      first stage n 2                               9      fall vdd       1.003
n1_4      first stage n 4                               9      rise fall      0.999
p1_3      first stage p 3                               9      rise vss       0.994
p1_4      first stage p 4                               9      rise vss       0.997
p1_6      first stage p 6                               10     rise fall vdd  1.005
inv_p_3   select inverter p 3                           9      rise fall vdd  1.001
inv_p_4   select inverter p 4                           9      rise fall vdd  1.001
========  ============================================  =====  =============  ==========

Drawn devices (tracks): N0 3, P0 5, N2 3, N1 3, N4 3, N3 3, P1 5, P2 5, P3 5,
P4 5, N5 9, P5 13.

========  ===============  =========  =====  =====  =====  =====  =====
Point     Corner           Load (fF)  Rise   Fall   Delay  VDD    VSS
========  ===============  =========  =====  =====  =====  =====  =====
drawn     typ_1p20V_25C    20         1.076  1.034  1.168  0.927  0.967
drawn     typ_1p20V_25C    78         0.978  0.981  1.102  0.997  1.020
drawn     slow_1p08V_125C  20         1.084  1.031  1.194  0.923  0.966
drawn     slow_1p08V_125C  78         0.981  0.982  1.116  0.996  1.019
release2  typ_1p20V_25C    20         1.016  0.986  1.178  0.988  1.025
release2  typ_1p20V_25C    78         0.870  0.961  1.070  1.111  1.047
release2  slow_1p08V_125C  20         1.025  0.984  1.208  0.983  1.023
release2  slow_1p08V_125C  78         0.872  0.964  1.084  1.110  1.044
tg_3      typ_1p20V_25C    20         1.124  1.075  1.228  0.896  0.929
tg_3      typ_1p20V_25C    78         0.985  1.000  1.146  0.983  0.998
tg_3      slow_1p08V_125C  20         1.137  1.069  1.262  0.890  0.931
tg_3      slow_1p08V_125C  78         0.988  0.999  1.165  0.981  0.999
tg_6      typ_1p20V_25C    20         1.148  1.101  1.223  0.881  0.896
tg_6      typ_1p20V_25C    78         0.987  1.014  1.143  0.979  0.981
tg_6      slow_1p08V_125C  20         1.166  1.085  1.255  0.874  0.902
tg_6      slow_1p08V_125C  78         0.990  1.012  1.161  0.977  0.983
pass_3    typ_1p20V_25C    20         1.122  1.247  1.187  0.904  0.785
pass_3    typ_1p20V_25C    78         0.983  1.311  1.183  0.988  0.766
pass_3    slow_1p08V_125C  20         1.140  1.258  1.222  0.900  0.775
pass_3    slow_1p08V_125C  78         0.986  1.338  1.205  0.987  0.753
out_p_11  typ_1p20V_25C    20         1.183  1.010  1.192  0.842  0.984
out_p_11  typ_1p20V_25C    78         1.140  0.971  1.174  0.869  1.029
out_p_11  slow_1p08V_125C  20         1.187  1.008  1.217  0.841  0.983
out_p_11  slow_1p08V_125C  78         1.141  0.973  1.189  0.868  1.028
out_p_12  typ_1p20V_25C    20         1.127  1.022  1.178  0.885  0.974
out_p_12  typ_1p20V_25C    78         1.056  0.976  1.135  0.932  1.024
out_p_12  slow_1p08V_125C  20         1.133  1.020  1.203  0.882  0.975
out_p_12  slow_1p08V_125C  78         1.058  0.977  1.149  0.931  1.023
out_p_14  typ_1p20V_25C    20         1.039  1.046  1.160  0.962  0.958
out_p_14  typ_1p20V_25C    78         0.919  0.986  1.075  1.057  1.015
out_p_14  slow_1p08V_125C  20         1.047  1.043  1.185  0.958  0.959
out_p_14  slow_1p08V_125C  78         0.921  0.987  1.087  1.057  1.015
out_n_7   typ_1p20V_25C    20         1.047  1.124  1.131  0.942  0.873
out_n_7   typ_1p20V_25C    78         0.970  1.166  1.091  1.005  0.858
out_n_7   slow_1p08V_125C  20         1.054  1.123  1.153  0.939  0.871
out_n_7   slow_1p08V_125C  78         0.973  1.171  1.098  1.004  0.855
out_n_8   typ_1p20V_25C    20         1.062  1.060  1.149  0.933  0.936
out_n_8   typ_1p20V_25C    78         0.974  1.045  1.089  1.002  0.956
out_n_8   slow_1p08V_125C  20         1.069  1.056  1.173  0.930  0.937
out_n_8   slow_1p08V_125C  78         0.977  1.043  1.102  1.000  0.957
out_n_12  typ_1p20V_25C    20         1.119  0.963  1.224  0.903  1.062
out_n_12  typ_1p20V_25C    78         0.990  0.820  1.140  0.985  1.227
out_n_12  slow_1p08V_125C  20         1.129  0.956  1.254  0.899  1.068
out_n_12  slow_1p08V_125C  78         0.994  0.814  1.157  0.984  1.235
n1_2      typ_1p20V_25C    20         1.264  1.027  1.458  0.785  0.975
n1_2      typ_1p20V_25C    78         1.023  0.978  1.307  0.929  1.025
n1_2      slow_1p08V_125C  20         1.293  1.024  1.542  0.772  0.976
n1_2      slow_1p08V_125C  78         1.032  0.980  1.356  0.924  1.024
n1_4      typ_1p20V_25C    20         0.984  1.042  1.058  1.023  0.958
n1_4      typ_1p20V_25C    78         0.958  0.984  1.034  1.038  1.015
n1_4      slow_1p08V_125C  20         0.984  1.039  1.063  1.023  0.959
n1_4      slow_1p08V_125C  78         0.959  0.985  1.035  1.038  1.014
p1_3      typ_1p20V_25C    20         1.062  1.301  1.349  0.937  0.760
p1_3      typ_1p20V_25C    78         0.976  1.099  1.270  1.003  0.903
p1_3      slow_1p08V_125C  20         1.069  1.298  1.378  0.934  0.763
p1_3      slow_1p08V_125C  78         0.979  1.094  1.283  1.002  0.908
p1_4      typ_1p20V_25C    20         1.069  1.135  1.158  0.932  0.876
p1_4      typ_1p20V_25C    78         0.977  1.026  1.115  1.000  0.972
p1_4      slow_1p08V_125C  20         1.076  1.132  1.170  0.929  0.878
p1_4      slow_1p08V_125C  78         0.979  1.024  1.120  1.000  0.974
p1_6      typ_1p20V_25C    20         1.083  0.965  1.194  0.921  1.040
p1_6      typ_1p20V_25C    78         0.979  0.952  1.119  0.995  1.056
p1_6      slow_1p08V_125C  20         1.091  0.964  1.224  0.917  1.037
p1_6      slow_1p08V_125C  78         0.982  0.955  1.135  0.993  1.052
inv_p_3   typ_1p20V_25C    20         1.078  1.034  1.170  0.925  0.966
inv_p_3   typ_1p20V_25C    78         0.978  0.981  1.103  0.997  1.020
inv_p_3   slow_1p08V_125C  20         1.085  1.032  1.196  0.921  0.967
inv_p_3   slow_1p08V_125C  78         0.981  0.982  1.117  0.996  1.019
inv_p_4   typ_1p20V_25C    20         1.076  1.034  1.169  0.926  0.966
inv_p_4   typ_1p20V_25C    78         0.978  0.981  1.102  0.998  1.020
inv_p_4   slow_1p08V_125C  20         1.084  1.031  1.194  0.923  0.967
inv_p_4   slow_1p08V_125C  78         0.980  0.982  1.115  0.997  1.019
========  ===============  =========  =====  =====  =====  =====  =====

The drawn point beside signoff's run of the same rows on the extracted
netlist; the largest difference is 0.21 %.

=================  ===============  ====  =======  ======  ==============
Row                Corner           Load  Signoff  Sweep   Difference (%)
=================  ===============  ====  =======  ======  ==============
slew_mux2_2_rise   typ_1p20V_25C    78    0.9800   0.9782  -0.19
slew_mux2_2_rise   slow_1p08V_125C  78    0.9832   0.9811  -0.21
slew_mux2_2_fall   typ_1p20V_25C    78    0.9827   0.9811  -0.16
slew_mux2_2_fall   slow_1p08V_125C  78    0.9841   0.9823  -0.18
supply_mux2_2_vdd  typ_1p20V_25C    20    0.9254   0.9267  +0.14
supply_mux2_2_vdd  typ_1p20V_25C    78    0.9965   0.9974  +0.09
supply_mux2_2_vdd  slow_1p08V_125C  20    0.9214   0.9227  +0.14
supply_mux2_2_vdd  slow_1p08V_125C  78    0.9952   0.9960  +0.09
supply_mux2_2_vss  typ_1p20V_25C    20    0.9663   0.9667  +0.04
supply_mux2_2_vss  typ_1p20V_25C    78    1.0195   1.0200  +0.05
supply_mux2_2_vss  slow_1p08V_125C  20    0.9666   0.9665  -0.02
supply_mux2_2_vss  slow_1p08V_125C  78    1.0183   1.0190  +0.07
=================  ===============  ====  =======  ======  ==============
