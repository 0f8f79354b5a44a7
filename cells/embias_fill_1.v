// Fill slice: no logic.
`timescale 1ns/1ps
module embias_fill_1 ();
endmodule
