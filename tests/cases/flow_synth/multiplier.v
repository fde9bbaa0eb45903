// Eight by eight unsigned array multiplier, carry-save rows of full adders and a ripple final row.
module multiplier (
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    output wire [15:0] p
);

    // PARTIAL PRODUCTS
    wire [7:0] partial [0:7];

    genvar i, j;
    generate
        for (i = 0; i < 8; i = i + 1) begin : product_row
            assign partial[i] = a & {8{b[i]}};
        end
    endgenerate

    // CARRY-SAVE ROWS
    wire [7:0] sum   [0:7];
    wire [7:0] carry [0:7];

    assign sum[0]   = partial[0];
    assign carry[0] = 8'b0;

    generate
        for (i = 1; i < 8; i = i + 1) begin : save_row
            for (j = 0; j < 8; j = j + 1) begin : save_bit
                wire upper = (j < 7) ? sum[i-1][j+1] : 1'b0;
                full_adder adder (
                    .x(partial[i][j]), .y(upper), .z(carry[i-1][j]),
                    .s(sum[i][j]), .c(carry[i][j])
                );
            end
        end

        for (i = 0; i < 8; i = i + 1) begin : low_bit
            assign p[i] = sum[i][0];
        end
    endgenerate

    // RIPPLE ROW
    wire [8:0] ripple;

    assign ripple[0] = 1'b0;

    generate
        for (j = 0; j < 8; j = j + 1) begin : ripple_bit
            wire upper = (j < 7) ? sum[7][j+1] : 1'b0;
            full_adder adder (
                .x(upper), .y(carry[7][j]), .z(ripple[j]),
                .s(p[8+j]), .c(ripple[j+1])
            );
        end
    endgenerate

endmodule

module full_adder (
    input  wire x,
    input  wire y,
    input  wire z,
    output wire s,
    output wire c
);

    assign s = x ^ y ^ z;
    assign c = (x & y) | (z & (x ^ y));

endmodule
