// Two-input NAND, X1 drive.
`timescale 1ns/1ps
module embias_nand2_1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = ~(A & B);

  // Path delays from the tt Liberty at 50 ps and 15 fF, written by embias/models/specify.py.
  specify
    (A => Y) = (0.076, 0.100);
    (B => Y) = (0.078, 0.102);
  endspecify
endmodule
