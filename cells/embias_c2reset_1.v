// Resettable C-element, two inputs and an active-low reset, X1 drive.
`timescale 1ns/1ps
module embias_c2reset_1 (A, B, RN, Q);
  input A, B, RN;
  output Q;
  reg state;
  reg held;

  initial state = 1'b0;

  // RN low clears the state whatever the inputs. With RN high, Q follows the inputs when they
  // agree and holds otherwise; an unknown that could flip the output makes the state unknown.
  always @(A or B or RN) begin
    held = state;
    if ((A === 1'b0 || A === 1'b1) && (B === 1'b0 || B === 1'b1)) begin
      if (A == B)
        held = A;
    end else if (A !== state && B !== state)
      held = 1'bx;
    if (RN === 1'b0)
      state = 1'b0;
    else if (RN === 1'b1)
      state = held;
    else if (held !== 1'b0)
      state = 1'bx;
  end

  assign Q = state;

  // Path delays from the tt Liberty at 50 ps and 15 fF, written by embias/models/specify.py.
  specify
    (A => Q) = (0.154, 0.139);
    (B => Q) = (0.150, 0.136);
    (RN => Q) = (0.155, 0.124);
  endspecify
endmodule
