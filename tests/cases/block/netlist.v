// Two selects and a dual-rail mux, for the count check.
`timescale 1ns / 1ps

module counted (
  input  clk,
  input  sel,
  input  d0,
  input  d1,
  output q,
  output q_n
);

  wire sel_n, d0_n, d1_n, s, sn;

  axrail_einvn_2 u_sel_inv (.A(sel), .TE_B(1'b0), .Z(sel_n));
  axrail_einvn_2 u_d0_inv (.A(d0), .TE_B(1'b0), .Z(d0_n));
  axrail_einvn_2 u_d1_inv (.A(d1), .TE_B(1'b0), .Z(d1_n));
  axrail_mux2_1 u_s (.A0(1'b0), .A1(sel), .S(clk), .X(s));
  axrail_mux2_1 u_sn (.A0(1'b0), .A1(sel_n), .S(clk), .X(sn));
  axrail_sdmlp_1 u_mux (.Ip1(d1), .Ip2(d0), .Ip1N(d1_n), .Ip2N(d0_n), .S(s), .SN(sn), .Out(q), .Outbar(q_n));

endmodule
