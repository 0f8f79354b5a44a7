// Plus C-element case for the specify generator.
`timescale 1ns/1ps
module embias_c2pluscase_1 (A, B, Q);
  input A, B;
  output Q;
  reg state;

  initial state = 1'b0;

  always @(A or B)
    if (A === 1'b0)
      state = 1'b0;
    else if (B === 1'b1)
      state = 1'b1;

  assign Q = state;
endmodule
