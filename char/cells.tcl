# Functions are in Liberty's syntax; the Verilog lines are the model's body.
# -kit names the nearest sg13g2_stdcell cell and its drive.

# At slow input slews the delay bends inside the kit's first load interval,
# and a table on the kit's grid was 14 % fast in its middle, so the interval
# takes points at 1/16, 1/4 and 1/2 of its width.
otrchar::cell otr_einvn_4 -drive 4 -inputs {A TE_B} -output Z \
    -function "!A" -three_state TE_B -kit {sg13g2_einvn_4 4} \
    -loads {0.001 0.0014625 0.00585 0.0117 0.0234 0.039 0.0648 0.108 0.18 0.3} \
    -title "Tri-state inverter: Z = !A while TE_B is low, high impedance while TE_B is high." \
    -verilog {notif0 (Z, A, TE_B);}

otrchar::cell otr_mux2_2 -drive 2 -inputs {A0 A1 S} -output X \
    -function "(!S&A0)|(S&A1)" -kit {sg13g2_mux2_2 2} \
    -title "Two-input multiplexer: X = S ? A1 : A0." \
    -verilog {assign X = S ? A1 : A0;}

otrchar::cell otr_ebufn_8 -drive 8 -inputs {A TE_B} -output Z \
    -function "A" -three_state TE_B -kit {sg13g2_ebufn_8 8} \
    -title "Tri-state buffer: Z = A while TE_B is low, high impedance while TE_B is high." \
    -verilog {bufif0 (Z, A, TE_B);}
