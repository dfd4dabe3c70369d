// Tri-state inverter: Z = !A while TE_B is low, high impedance while TE_B is high.
// Written by char/verilog.tcl; the specify delays come from the typ_1p20V_25C tables.
`timescale 1ns / 1ps
`celldefine

module otr_einvn_4 (Z, A, TE_B);
  output Z;
  input A, TE_B;

  notif0 (Z, A, TE_B);

  specify
    (A => Z) = (0.2885, 0.2147);
    (TE_B => Z) = (0.2873, 0.2840, 0.1096, 0.2873, 0.0220, 0.2840);
  endspecify
endmodule

`endcelldefine
