// Behavioural multi-modulus divider for the settling run (a bench aid, not part of the IP).
// The fitted oscillator's phase is an analog node in cycles, and div rises where it crosses
// this threshold, so edges fall exactly where the phase says. Each div edge moves the
// threshold on by the next modulus, and the deck delays the move by 3 ns to end the div pulse.
`timescale 1ps/1ps
module divider_model(input div, input rst_n, input [3:0] p, output reg [14:0] threshold);

    // The modulus is the one the modulator set after the previous div edge. An edge before
    // the first reset, such as the one the operating point gives, is not a division.
    always @(posedge div or negedge rst_n) begin
        if (!rst_n)
            threshold <= 15'd24;
        else if (threshold != 15'd0)
            threshold <= threshold + 15'd16 + {11'd0, p};
    end
endmodule
