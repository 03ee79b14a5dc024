// Behavioural multi-modulus divider for the settling run (a bench aid, not part of the IP).
// The fitted oscillator's phase is an analog node in cycles, and div rises where it crosses
// this threshold, so edges fall exactly where the phase says. Three nanoseconds after each
// div edge the threshold moves on by the next modulus, which ends the div pulse.
`timescale 1ps/1ps
module divider_model(input div, input [3:0] p, output reg [14:0] threshold);
    localparam integer HIGH_TIME = 3000;

    reg [14:0] next;

    // The cosimulation reports changes only, so the first value is set just after time 0
    initial begin
        threshold = 15'd0;
        #1 threshold = 15'd24;
    end

    // The modulus is the one the modulator set after the previous div edge. The edge that the
    // operating point gives at time 0, before the modulator's reset, is not a division.
    always @(posedge div) begin
        if (!$isunknown(p) && threshold != 15'd0) begin
            next = threshold + 15'd16 + {11'd0, p};
            #HIGH_TIME threshold = next;
        end
    end
endmodule
