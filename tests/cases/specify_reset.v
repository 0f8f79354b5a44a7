// Resettable C-element case for the specify generator.
`timescale 1ns/1ps
module embias_c2resetcase_1 (A, B, RN, Q);
  input A, B, RN;
  output Q;
  reg state;

  initial state = 1'b0;

  always @(A or B or RN)
    if (RN === 1'b0)
      state = 1'b0;
    else if (A === B)
      state = A;

  assign Q = state;
endmodule
