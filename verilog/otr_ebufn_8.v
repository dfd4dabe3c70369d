// Tri-state buffer: Z = A while TE_B is low, high impedance while TE_B is high.
// Written by char/verilog.tcl; the specify delays come from the typ_1p20V_25C tables.
`timescale 1ns / 1ps
`celldefine

module otr_ebufn_8 (Z, A, TE_B);
  output Z;
  input A, TE_B;

  bufif0 (Z, A, TE_B);

  specify
    (A => Z) = (0.3661, 0.3053);
    (TE_B => Z) = (0.2967, 0.2944, 0.1128, 0.2967, 0.0224, 0.2944);
  endspecify
endmodule

`endcelldefine
