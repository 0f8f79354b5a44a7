// C-element case for the specify generator.
`timescale 1ns/1ps
module embias_c2case_1 (A, B, Q);
  input A, B;
  output Q;
  reg state;

  initial state = 1'b0;

  always @(A or B)
    if (A === B)
      state = A;

  assign Q = state;

  // Path delays from the tt Liberty at 50 ps and 15 fF, written by embias/models/specify.py.
  specify
    (A => Q) = (0.140, 0.150);
    (B => Q) = (0.160, 0.150);
  endspecify
endmodule
