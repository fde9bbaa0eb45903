// Cut off inside an instance.
module counted (input clk, output q);

  axrail_mux2_1 u_s (.A0(1'b0), .A1(clk), .S(clk),
