// An inverter that drives its own input beside one C2, so the gates have no settled level.
module embias_ring (ring_enable, ring_out);
  input ring_enable;
  output ring_out;

  wire loop;

  embias_inv_1 ring_inverter_0 (.A(loop), .Y(loop));
  embias_c2keeper_1 ring_c2_0 (.A(ring_enable), .B(loop), .Q(ring_out));
endmodule
