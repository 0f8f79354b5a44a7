// van Berkel C-element, two inputs, X1 drive.
`timescale 1ns/1ps
module embias_c2vanberkel_1 (A, B, Q);
  input A, B;
  output Q;
  reg state;

  initial state = 1'b0;

  // Q follows the inputs when they agree and holds otherwise; an unknown input
  // that could flip the output makes the state unknown.
  always @(A or B)
    if ((A === 1'b0 || A === 1'b1) && (B === 1'b0 || B === 1'b1)) begin
      if (A == B)
        state = A;
    end else if (A !== state && B !== state)
      state = 1'bx;

  assign Q = state;

  // Path delays from the tt Liberty at 50 ps and 15 fF, written by embias/models/specify.py.
  specify
    (A => Q) = (0.127, 0.121);
    (B => Q) = (0.126, 0.120);
  endspecify
endmodule
