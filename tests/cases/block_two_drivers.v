// Both cells drive done.
module embias_block (a, b, c, done);
  input a;
  input b;
  input c;
  output done;

  embias_c2sutherland_1 tree_0 (.A(a), .B(b), .Q(done));
  embias_c2sutherland_1 tree_1 (.A(done), .B(c), .Q(done));
endmodule
