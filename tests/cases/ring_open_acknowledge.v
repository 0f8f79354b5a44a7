// The ring of the block with B of ring_c2_3 left open, so ring_ack_3 drives nothing.
module embias_ring (
  ring_enable,
  ring_out
);

  input ring_enable;
  output ring_out;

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

  embias_nand2_1 ring_nand (.A(ring_enable), .B(ring_out), .Y(ring_request));
  embias_inv_1 ring_inverter_0 (.A(ring_stage_1), .Y(ring_ack_0));
  embias_c2keeper_1 ring_c2_0 (.A(ring_request), .B(ring_ack_0), .Q(ring_stage_0));
  embias_inv_1 ring_inverter_1 (.A(ring_stage_2), .Y(ring_ack_1));
  embias_c2keeper_1 ring_c2_1 (.A(ring_stage_0), .B(ring_ack_1), .Q(ring_stage_1));
  embias_inv_1 ring_inverter_2 (.A(ring_stage_3), .Y(ring_ack_2));
  embias_c2keeper_1 ring_c2_2 (.A(ring_stage_1), .B(ring_ack_2), .Q(ring_stage_2));
  embias_inv_1 ring_inverter_3 (.A(ring_stage_4), .Y(ring_ack_3));
  embias_c2keeper_1 ring_c2_3 (.A(ring_stage_2), .Q(ring_stage_3));
  embias_inv_1 ring_inverter_4 (.A(ring_stage_5), .Y(ring_ack_4));
  embias_c2keeper_1 ring_c2_4 (.A(ring_stage_3), .B(ring_ack_4), .Q(ring_stage_4));
  embias_inv_1 ring_inverter_5 (.A(ring_stage_6), .Y(ring_ack_5));
  embias_c2keeper_1 ring_c2_5 (.A(ring_stage_4), .B(ring_ack_5), .Q(ring_stage_5));
  embias_inv_1 ring_inverter_6 (.A(ring_out), .Y(ring_ack_6));
  embias_c2keeper_1 ring_c2_6 (.A(ring_stage_5), .B(ring_ack_6), .Q(ring_stage_6));
  embias_c2keeper_1 ring_c2_7 (.A(ring_stage_6), .B(ring_stage_0), .Q(ring_out));
endmodule
