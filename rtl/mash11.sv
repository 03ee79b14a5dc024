// MASH 1-1 modulator for the fractional-N divider.
// Two 16-bit accumulators run on div_clk, and the second one works on the first one's
// registered sum, so the carry chain is one adder deep. The output y = c1 + c2 - c2'
// (-1 to +2) is added to the integer part, and the low four bits of that modulus are
// registered as P, so P changes just after a div_clk edge and stays put for the whole
// divider cycle. An optional LFSR bit on the carry input breaks up idle tones.
`timescale 1ps / 1ps

module mash11 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        dither,
    input  logic [4:0]  n_int,
    input  logic [15:0] n_frac,
    output logic [3:0]  p,
    output logic signed [7:0] offset
);

    // x^16 + x^14 + x^13 + x^11 + 1, Galois form
    localparam logic [15:0] LFSR_TAPS = 16'hB400;
    localparam logic [15:0] LFSR_SEED = 16'hACE1;

    logic [15:0] acc1, acc2, lfsr;
    logic        carry1_q, carry2_q;
    logic [16:0] sum1, sum2;
    logic signed [2:0] y;
    logic [5:0]  modulus;
    logic        dither_bit;

    // Accumulator sums
    assign dither_bit = dither & lfsr[0];
    assign sum1 = {1'b0, acc1} + {1'b0, n_frac} + {16'b0, dither_bit};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};

    // Output and modulus
    assign y = $signed({2'b00, carry1_q}) + $signed({2'b00, sum2[16]})
             - $signed({2'b00, carry2_q});
    assign modulus = {1'b0, n_int} + {{3{y[2]}}, y};

    // Phase of the state against the ideal fractional edge, in 1/64 of an oscillator cycle:
    // the second stage's carry less the first accumulator it summed (-64 to +64, mean 0).
    // With the divider's one-edge lag on P, the state two edges back times the current edge.
    logic signed [7:0] next_offset;
    assign next_offset = $signed({1'b0, sum2[16], 6'd0}) - $signed({2'b00, acc1[15:10]});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1     <= '0;
            acc2     <= '0;
            carry1_q <= 1'b0;
            carry2_q <= 1'b0;
            lfsr     <= LFSR_SEED;
            p        <= 4'd8;
            offset   <= '0;
        end else if (!enable) begin
            acc1     <= '0;
            acc2     <= '0;
            carry1_q <= 1'b0;
            carry2_q <= 1'b0;
            p        <= n_int[3:0];
            offset   <= '0;
        end else begin
            acc1     <= sum1[15:0];
            carry1_q <= sum1[16];
            acc2     <= sum2[15:0];
            carry2_q <= sum2[16];
            p        <= modulus[3:0];
            offset   <= next_offset;
            if (dither)
                lfsr <= {1'b0, lfsr[15:1]} ^ (lfsr[0] ? LFSR_TAPS : 16'h0000);
        end
    end

endmodule
