// Two-input multiplexer: X = S ? A1 : A0.
// Written by char/verilog.tcl; the specify delays come from the typ_1p20V_25C tables.
`timescale 1ns / 1ps
`celldefine

module otr_mux2_2 (X, A0, A1, S);
  output X;
  input A0, A1, S;

  assign X = S ? A1 : A0;

  specify
    (A0 => X) = (0.2853, 0.2889);
    (A1 => X) = (0.2855, 0.2896);
    (S => X) = (0.3134, 0.3186);
  endspecify
endmodule

`endcelldefine
