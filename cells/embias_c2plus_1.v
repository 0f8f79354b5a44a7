// Asymmetric C-element Q = A(B + Q): B takes part in the rising transition only. X1 drive.
`timescale 1ns/1ps
module embias_c2plus_1 (A, B, Q);
  input A, B;
  output Q;
  reg state;

  initial state = 1'b0;

  // A low clears the state, A and B high set it, and A high with B low holds it; an unknown
  // that could flip the output makes the state unknown.
  always @(A or B)
    if (A === 1'b0)
      state = 1'b0;
    else if (A === 1'b1) begin
      if (B === 1'b1)
        state = 1'b1;
      else if (B !== 1'b0 && state !== 1'b1)
        state = 1'bx;
    end else if (B !== 1'b0 || state !== 1'b0)
      state = 1'bx;

  assign Q = state;

  // Path delays from the tt Liberty at 50 ps and 15 fF, written by embias/models/specify.py.
  specify
    (A => Q) = (0.136, 0.102);
    (B => Q) = 0.127;
  endspecify
endmodule
