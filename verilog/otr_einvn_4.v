// Tri-state inverter: Z = !A while TE_B is low, high impedance while TE_B is high.
// Written by char/verilog.tcl; the specify delays come from the typ_1p20V_25C tables.
`timescale 1ns / 1ps
`celldefine

module otr_einvn_4 (Z, A, TE_B);
  output Z;
  input A, TE_B;

  notif0 (Z, A, TE_B);

  specify
    (A => Z) = (0.3019, 0.2352);
    (TE_B => Z) = (0.2796, 0.3610, 0.0896, 0.2796, 0.0083, 0.3610);
  endspecify
endmodule

`endcelldefine
