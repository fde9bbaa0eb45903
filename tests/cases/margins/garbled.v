module axrail_block (CLK, f);
 input CLK;
 output f;

 axrail_buf_1 u_dly_d_0 (.A(CLK), .X(f)
endmodule
