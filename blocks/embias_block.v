// Test block of completion trees, a reset chain, a plus stage and a self-timed ring, written by embias/block/netlist.py.
module embias_block (
  sutherland_in0,
  sutherland_in1,
  sutherland_in2,
  sutherland_in3,
  sutherland_in4,
  sutherland_in5,
  sutherland_in6,
  sutherland_in7,
  vanberkel_in0,
  vanberkel_in1,
  vanberkel_in2,
  vanberkel_in3,
  vanberkel_in4,
  vanberkel_in5,
  vanberkel_in6,
  vanberkel_in7,
  keeper_in0,
  keeper_in1,
  keeper_in2,
  keeper_in3,
  keeper_in4,
  keeper_in5,
  keeper_in6,
  keeper_in7,
  reset_n,
  done,
  plus_in,
  plus_out,
  ring_enable,
  ring_out
);

  input sutherland_in0;
  input sutherland_in1;
  input sutherland_in2;
  input sutherland_in3;
  input sutherland_in4;
  input sutherland_in5;
  input sutherland_in6;
  input sutherland_in7;
  input vanberkel_in0;
  input vanberkel_in1;
  input vanberkel_in2;
  input vanberkel_in3;
  input vanberkel_in4;
  input vanberkel_in5;
  input vanberkel_in6;
  input vanberkel_in7;
  input keeper_in0;
  input keeper_in1;
  input keeper_in2;
  input keeper_in3;
  input keeper_in4;
  input keeper_in5;
  input keeper_in6;
  input keeper_in7;
  input reset_n;
  output done;
  input plus_in;
  output plus_out;
  input ring_enable;
  output ring_out;

  wire sutherland_join_0_0;
  wire sutherland_join_0_1;
  wire sutherland_join_0_2;
  wire sutherland_join_0_3;
  wire sutherland_join_1_0;
  wire sutherland_join_1_1;
  wire sutherland_done;
  wire vanberkel_join_0_0;
  wire vanberkel_join_0_1;
  wire vanberkel_join_0_2;
  wire vanberkel_join_0_3;
  wire vanberkel_join_1_0;
  wire vanberkel_join_1_1;
  wire vanberkel_done;
  wire keeper_join_0_0;
  wire keeper_join_0_1;
  wire keeper_join_0_2;
  wire keeper_join_0_3;
  wire keeper_join_1_0;
  wire keeper_join_1_1;
  wire keeper_done;
  wire reset_join_0;
  wire ring_request;
  wire ring_stage_1;
  wire ring_ack_0;
  wire ring_stage_0;
  wire ring_stage_2;
  wire ring_ack_1;
  wire ring_stage_3;
  wire ring_ack_2;
  wire ring_stage_4;
  wire ring_ack_3;
  wire ring_stage_5;
  wire ring_ack_4;
  wire ring_stage_6;
  wire ring_ack_5;
  wire ring_ack_6;

  embias_c2sutherland_1 sutherland_tree_0_0 (.A(sutherland_in0), .B(sutherland_in1), .Q(sutherland_join_0_0));
  embias_c2sutherland_1 sutherland_tree_0_1 (.A(sutherland_in2), .B(sutherland_in3), .Q(sutherland_join_0_1));
  embias_c2sutherland_1 sutherland_tree_0_2 (.A(sutherland_in4), .B(sutherland_in5), .Q(sutherland_join_0_2));
  embias_c2sutherland_1 sutherland_tree_0_3 (.A(sutherland_in6), .B(sutherland_in7), .Q(sutherland_join_0_3));
  embias_c2sutherland_1 sutherland_tree_1_0 (.A(sutherland_join_0_0), .B(sutherland_join_0_1), .Q(sutherland_join_1_0));
  embias_c2sutherland_1 sutherland_tree_1_1 (.A(sutherland_join_0_2), .B(sutherland_join_0_3), .Q(sutherland_join_1_1));
  embias_c2sutherland_1 sutherland_tree_2_0 (.A(sutherland_join_1_0), .B(sutherland_join_1_1), .Q(sutherland_done));
  embias_c2vanberkel_1 vanberkel_tree_0_0 (.A(vanberkel_in0), .B(vanberkel_in1), .Q(vanberkel_join_0_0));
  embias_c2vanberkel_1 vanberkel_tree_0_1 (.A(vanberkel_in2), .B(vanberkel_in3), .Q(vanberkel_join_0_1));
  embias_c2vanberkel_1 vanberkel_tree_0_2 (.A(vanberkel_in4), .B(vanberkel_in5), .Q(vanberkel_join_0_2));
  embias_c2vanberkel_1 vanberkel_tree_0_3 (.A(vanberkel_in6), .B(vanberkel_in7), .Q(vanberkel_join_0_3));
  embias_c2vanberkel_1 vanberkel_tree_1_0 (.A(vanberkel_join_0_0), .B(vanberkel_join_0_1), .Q(vanberkel_join_1_0));
  embias_c2vanberkel_1 vanberkel_tree_1_1 (.A(vanberkel_join_0_2), .B(vanberkel_join_0_3), .Q(vanberkel_join_1_1));
  embias_c2vanberkel_1 vanberkel_tree_2_0 (.A(vanberkel_join_1_0), .B(vanberkel_join_1_1), .Q(vanberkel_done));
  embias_c2keeper_1 keeper_tree_0_0 (.A(keeper_in0), .B(keeper_in1), .Q(keeper_join_0_0));
  embias_c2keeper_1 keeper_tree_0_1 (.A(keeper_in2), .B(keeper_in3), .Q(keeper_join_0_1));
  embias_c2keeper_1 keeper_tree_0_2 (.A(keeper_in4), .B(keeper_in5), .Q(keeper_join_0_2));
  embias_c2keeper_1 keeper_tree_0_3 (.A(keeper_in6), .B(keeper_in7), .Q(keeper_join_0_3));
  embias_c2keeper_1 keeper_tree_1_0 (.A(keeper_join_0_0), .B(keeper_join_0_1), .Q(keeper_join_1_0));
  embias_c2keeper_1 keeper_tree_1_1 (.A(keeper_join_0_2), .B(keeper_join_0_3), .Q(keeper_join_1_1));
  embias_c2keeper_1 keeper_tree_2_0 (.A(keeper_join_1_0), .B(keeper_join_1_1), .Q(keeper_done));
  embias_c2reset_1 reset_chain_0 (.A(sutherland_done), .B(vanberkel_done), .RN(reset_n), .Q(reset_join_0));
  embias_c2reset_1 reset_chain_1 (.A(reset_join_0), .B(keeper_done), .RN(reset_n), .Q(done));
  embias_c2plus_1 plus_stage (.A(done), .B(plus_in), .Q(plus_out));
  embias_nand2_1 ring_nand (.A(ring_enable), .B(ring_out), .Y(ring_request));
  embias_inv_1 ring_inverter_0 (.A(ring_stage_1), .Y(ring_ack_0));
  embias_c2keeper_1 ring_c2_0 (.A(ring_request), .B(ring_ack_0), .Q(ring_stage_0));
  embias_inv_1 ring_inverter_1 (.A(ring_stage_2), .Y(ring_ack_1));
  embias_c2keeper_1 ring_c2_1 (.A(ring_stage_0), .B(ring_ack_1), .Q(ring_stage_1));
  embias_inv_1 ring_inverter_2 (.A(ring_stage_3), .Y(ring_ack_2));
  embias_c2keeper_1 ring_c2_2 (.A(ring_stage_1), .B(ring_ack_2), .Q(ring_stage_2));
  embias_inv_1 ring_inverter_3 (.A(ring_stage_4), .Y(ring_ack_3));
  embias_c2keeper_1 ring_c2_3 (.A(ring_stage_2), .B(ring_ack_3), .Q(ring_stage_3));
  embias_inv_1 ring_inverter_4 (.A(ring_stage_5), .Y(ring_ack_4));
  embias_c2keeper_1 ring_c2_4 (.A(ring_stage_3), .B(ring_ack_4), .Q(ring_stage_4));
  embias_inv_1 ring_inverter_5 (.A(ring_stage_6), .Y(ring_ack_5));
  embias_c2keeper_1 ring_c2_5 (.A(ring_stage_4), .B(ring_ack_5), .Q(ring_stage_5));
  embias_inv_1 ring_inverter_6 (.A(ring_out), .Y(ring_ack_6));
  embias_c2keeper_1 ring_c2_6 (.A(ring_stage_5), .B(ring_ack_6), .Q(ring_stage_6));
  embias_c2keeper_1 ring_c2_7 (.A(ring_stage_6), .B(ring_stage_0), .Q(ring_out));
endmodule
