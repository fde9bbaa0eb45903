// Every input of vote against its function, on the mapped netlist and the cells' Verilog.
`timescale 1ns / 1ps
module vote_tb;
  reg a, b, c;
  wire majority, parity;
  integer vector, errors;

  vote dut (.a(a), .b(b), .c(c), .majority(majority), .parity(parity));

  initial begin
    errors = 0;
    for (vector = 0; vector < 8; vector = vector + 1) begin
      {a, b, c} = vector;
      #10;
      if (majority !== ((a & b) | (a & c) | (b & c)) || parity !== (a ^ b ^ c)) begin
        errors = errors + 1;
        $display("wrong at a=%b b=%b c=%b: majority=%b parity=%b", a, b, c, majority, parity);
      end
    end
    $display("vectors=8 errors=%0d", errors);
    $finish;
  end
endmodule
