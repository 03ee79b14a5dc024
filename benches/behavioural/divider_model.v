// Behavioural multi-modulus divider for the settling run (a bench aid, not part of the IP).
// The fitted oscillator's phase is an analog node in cycles, and div rises where it crosses
// this threshold, so edges fall exactly where the phase says. Each div edge moves the
// threshold on by the next modulus, and the deck delays the move by 3 ns to end the div pulse.
`timescale 1ps/1ps
module divider_model(input div, input rst_n, input int_sel, input [3:0] p, output reg [14:0] threshold);

    wire [14:0] integer_part = int_sel ? 15'd24 : 15'd23;
    reg first;

    // The modulus is the one the modulator set after the previous div edge. An edge before
    // the first reset, such as the one the operating point gives, is not a division.
    // mash11 holds P at its reset value of 8 until its first edge, so the first division
    // after reset takes the integer part from the word instead.
    always @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            threshold <= integer_part;
            first <= 1'b1;
        end else if (threshold != 15'd0) begin
            threshold <= threshold + (first ? integer_part : 15'd16 + {11'd0, p});
            first <= 1'b0;
        end
    end
endmodule
