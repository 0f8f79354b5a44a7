// C-element case for the specify generator.
`timescale 1ns/1ps
module embias_c2absent_1 (A, B, Q);
  input A, B;
  output Q;
  reg state;

  initial state = 1'b0;

  always @(A or B)
    if (A === B)
      state = A;

  assign Q = state;
endmodule
