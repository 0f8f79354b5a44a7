// Ring-end case for the specify generator.
`timescale 1ns/1ps
module embias_ringend ();
endmodule
