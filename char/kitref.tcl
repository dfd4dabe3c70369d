# Kit references of the comparison, characterised on the netlists that
# signoff extract writes from the kit's layout (signoff/kitref.toml).

# At slow input slews the fall delay of sg13g2_einvn_4 bends sharply below
# 0.0234 pF per unit of drive, and signoff's arcs check found the table 16 %
# fast in the middle of that interval, so it takes points at 1/16, 1/4 and
# 1/2 of it.
#
# Between table points (1.885 ns, 14.6 fF) signoff's arcs check starts the
# enabling edge with Z falling from Z floating and pulled high for about
# 1.5 ns. From that start the slew is 64.5 ps against 61.2 ps from a bus held
# long at VDD, which gives the slower delay and which the table takes. The
# typical table of that edge stays out and is listed in signoff/pending.
otrchar::cell sg13g2_einvn_4 -drive 4 -inputs {A TE_B} -output Z \
    -function "!A" -three_state TE_B -kit {sg13g2_einvn_4 4} \
    -loads {0.001 0.0014625 0.00585 0.0117 0.0234 0.039 0.0648 0.108 0.18 0.3} \
    -omit {{typ_1p20V_25C enable fall}}

otrchar::cell sg13g2_mux2_2 -drive 2 -inputs {A0 A1 S} -output X \
    -function "(!S&A0)|(S&A1)" -kit {sg13g2_mux2_2 2}

# signoff starts an enable run with Z floating and then pulls it to the
# other rail for about 1.5 ns, which leaves the node between the enable and
# data p devices higher than from a bus held low. At the slow corner that
# start is 12.8 % faster than our table on the rising enable, more than the
# arcs check allows, and a kind models check can list no miss. The table
# stays out of that corner's Liberty and is listed in signoff/pending.
otrchar::cell sg13g2_ebufn_8 -drive 8 -inputs {A TE_B} -output Z \
    -function "A" -three_state TE_B -kit {sg13g2_ebufn_8 8} \
    -omit {{slow_1p08V_125C enable rise}}
