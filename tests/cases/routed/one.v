module axrail_block (CLK,
    a,
    a_n,
    e0,
    f,
    f_n);
 input CLK;
 input a;
 input a_n;
 input e0;
 output f;
 output f_n;

 wire clk_a;
 wire dly_a_0;
 wire dly_a_1;
 wire e0_n;
 wire s_a;
 wire sn_a;
 wire tie_hi;
 wire tie_lo;

 axrail_tap TAP_TAPCELL_ROW_0_1 ();
 axrail_buf_1 u_dly_a_0 (.A(CLK),
    .X(dly_a_0));
 axrail_buf_1 u_dly_a_1 (.A(dly_a_0),
    .X(dly_a_1));
 axrail_mux2_1 u_gate_a (.A0(tie_lo),
    .A1(dly_a_1),
    .S(CLK),
    .X(clk_a));
 axrail_inv_1 u_inv (.A(e0),
    .Y(e0_n));
 axrail_sdmlp_1 u_n0 (.Ip1(tie_lo),
    .Ip2(tie_hi),
    .Ip1N(tie_hi),
    .Ip2N(tie_lo),
    .S(s_a),
    .SN(sn_a),
    .Out(f),
    .Outbar(f_n));
 axrail_pdbuf_2 u_sel_a (.D(a),
    .DN(a_n),
    .CLK(clk_a),
    .S(s_a),
    .SN(sn_a));
 axrail_tie u_tie (.HI(tie_hi),
    .LO(tie_lo));
endmodule
