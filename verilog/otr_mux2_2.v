// Two-input multiplexer: X = S ? A1 : A0.
`timescale 1ns / 1ps

module otr_mux2_2 (X, A0, A1, S);
  output X;
  input A0, A1, S;

  assign X = S ? A1 : A0;
endmodule
