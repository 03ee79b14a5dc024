// Shift-and-add multiplier, 16 by 16 bits in 16 cycles after start
`timescale 1ps / 1ps

module kutiq_multiply (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] a,
    input  logic [15:0] b,
    output logic [31:0] product
);

    logic [31:0] multiplicand;
    logic [15:0] multiplier;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            multiplicand <= '0;
            multiplier   <= '0;
            product      <= '0;
        end else if (start) begin
            multiplicand <= {16'd0, a};
            multiplier   <= b;
            product      <= '0;
        end else if (multiplier != '0) begin
            if (multiplier[0])
                product <= product + multiplicand;
            multiplicand <= multiplicand << 1;
            multiplier   <= multiplier >> 1;
        end
    end

endmodule
