// Input c is left off the tree, so tree_1 has no B.
module embias_block (a, b, c, done);
  input a;
  input b;
  input c;
  output done;

  wire join_0;

  embias_c2sutherland_1 tree_0 (.A(a), .B(b), .Q(join_0));
  embias_c2sutherland_1 tree_1 (.A(join_0), .Q(done));
endmodule
