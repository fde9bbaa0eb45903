// Two dual-rail precharged muxes on one select, whose select pairs are gated by clk in two ways, three-state outputs and static gates on the data.
module axrail_block (
  input  clk,   // high: evaluate, low: precharge
  input  sel,   // changes only while clk is low
  input  d0,    // changes only while clk is low
  input  d1,    // changes only while clk is low
  output q,     // !(sel ? d1 : d0) while clk is high, low while clk is low
  output q_n,
  output r,     // !(sel ? d0 : d1) while clk is high, low while clk is low
  output r_n,
  output y0,    // q while sel is low, floating while it is high
  output y1,    // r while sel is high, floating while it is low
  output n0,    // !(d0 & d1)
  output n1,    // !(d0 | d1)
  output m      // d1 ? (sel ? !d0 : !d1) : (sel ? d1 : d0)
);

  wire sel_n;
  wire d0_n;
  wire d1_n;
  wire s_mux;
  wire sn_mux;
  wire s_buf;
  wire sn_buf;
  wire clk_buf;

  // COMPLEMENTS
  // Enables tied low, so each tri-state inverter always drives
  axrail_inv_1   u_sel_inv (.A(sel), .Y(sel_n));
  axrail_einvn_2 u_d0_inv  (.A(d0),  .TE_B(1'b0), .Z(d0_n));
  axrail_einvn_2 u_d1_inv  (.A(d1),  .TE_B(1'b0), .Z(d1_n));

  // SELECT PAIRS
  // While clk is low each pair is low whatever sel and sel_n do, and while clk is high sel and
  // sel_n have settled, so S and SN are never high together.
  axrail_mux2_1  u_s_mux  (.A0(1'b0), .A1(sel),   .S(clk), .X(s_mux));
  axrail_mux2_2  u_sn_mux (.A0(1'b0), .A1(sel_n), .S(clk), .X(sn_mux));
  axrail_buf_1   u_clk_buf (.A(clk), .X(clk_buf));
  axrail_pdbuf_2 u_s_buf  (.D(sel), .DN(sel_n), .CLK(clk_buf), .S(s_buf), .SN(sn_buf));

  // DUAL-RAIL MUXES
  axrail_sdmlp_1 u_q_mux (
    .Ip1(d1), .Ip2(d0), .Ip1N(d1_n), .Ip2N(d0_n),
    .S(s_mux), .SN(sn_mux),
    .Out(q), .Outbar(q_n)
  );
  axrail_sdmlp_1 u_r_mux (
    .Ip1(d0), .Ip2(d1), .Ip1N(d0_n), .Ip2N(d1_n),
    .S(s_buf), .SN(sn_buf),
    .Out(r), .Outbar(r_n)
  );

  // THREE-STATE OUTPUTS
  // Each drives its own port, because yosys takes two drivers on one net for a short
  axrail_ebufn_1 u_y_q (.A(q), .TE_B(sel),   .Z(y0));
  axrail_ebufn_2 u_y_r (.A(r), .TE_B(sel_n), .Z(y1));

  // STATIC GATES
  axrail_nand2_1 u_nand (.A(d0), .B(d1), .Y(n0));
  axrail_nor2_1  u_nor  (.A(d0), .B(d1), .Y(n1));
  axrail_mux4_1  u_mux4 (.A0(d0), .A1(d1), .A2(d1_n), .A3(d0_n), .S0(sel), .S1(d1), .X(m));

endmodule
