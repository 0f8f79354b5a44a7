// Input a feeds both pins of tree_0, so b drives nothing.
module embias_block (a, b, c, done);
  input a;
  input b;
  input c;
  output done;

  wire join_0;

  embias_c2sutherland_1 tree_0 (.A(a), .B(a), .Q(join_0));
  embias_c2sutherland_1 tree_1 (.A(join_0), .B(c), .Q(done));
endmodule
