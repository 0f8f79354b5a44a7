// A netlist cut off inside its first instance.
module embias_block (
  sutherland_in0,
  sutherland_in1,
  reset_n,
  done
);

  input sutherland_in0;
  input sutherland_in1;
  input reset_n;
  output done;

  embias_c2sutherland_1 sutherland_tree_0_0 (.A(sutherland_in0), .B(sutherland_in1), .Q(sutherland_jo
