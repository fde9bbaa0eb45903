// Every pair of operands through the multiplier, compared with the product.
`timescale 1ns / 1ps

module multiplier_tb;

    reg  [7:0]  a, b;
    wire [15:0] p;
    integer vectors, errors;

    multiplier dut (.a(a), .b(b), .p(p));

    initial begin
        errors = 0;
        for (vectors = 0; vectors < 65536; vectors = vectors + 1) begin
            {b, a} = vectors;
            #1;
            if (p !== a * b)
                errors = errors + 1;
        end
        $display("vectors=%0d errors=%0d", vectors, errors);
    end

endmodule
