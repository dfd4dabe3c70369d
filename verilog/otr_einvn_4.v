// Tri-state inverter: Z = !A while TE_B is low, high impedance while TE_B is high.
`timescale 1ns / 1ps

module otr_einvn_4 (Z, A, TE_B);
  output Z;
  input A, TE_B;

  notif0 (Z, A, TE_B);
endmodule
