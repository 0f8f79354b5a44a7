// Testbench of embias_block that applies each vector of a file and prints the settled outputs.
`timescale 1ns/1ps
module block_bench;
  reg [`INPUTS-1:0] drive = 0;
  wire [`OUTPUTS-1:0] sense;
  reg [`INPUTS-1:0] vectors [0:`STEPS-1];
  reg [8*1024-1:0] file;
  integer step;

  // Port connections to drive and sense bits, written by the test
  embias_block block (
`include "block_ports.vh"
  );

  initial begin
    if (!$value$plusargs("vectors=%s", file)) begin
      $display("ERROR no +vectors file");
      $finish;
    end
    $readmemb(file, vectors);
    for (step = 0; step < `STEPS; step = step + 1) begin
      drive = vectors[step];
      #10 $display("%b", sense);
    end
    $finish;
  end
endmodule
