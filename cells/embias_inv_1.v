// Inverter, X1 drive.
`timescale 1ns/1ps
module embias_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  // Path delays from the tt Liberty at 50 ps and 15 fF, written by embias/models/specify.py.
  specify
    (A => Y) = (0.073, 0.064);
  endspecify
endmodule
