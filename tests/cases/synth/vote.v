// Majority of three with a parity output.
module vote (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire majority,
    output wire parity
);
    assign majority = (a & b) | (a & c) | (b & c);
    assign parity = a ^ b ^ c;
endmodule
