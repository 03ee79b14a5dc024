// Modulator wrapper and reference aligner in one Icarus image for the ten-cycle run
// (a bench aid, not part of the IP); the wrapper's preset input arms the aligner here
`timescale 1ps/1ps
module cycles_logic #(
    parameter integer ADVANCE = 300,
    parameter integer STEP = 300
) (
    input [29:0] din,
    output [17:0] dout,
    output reference
);
    reference_aligner #(.ADVANCE(ADVANCE), .STEP(STEP)) aligner(
        .div(din[29]), .arm(din[0]), .p(dout[17:14]), .reference(reference));
    mash11_cosim logic_side(.din({din[29:1], 1'b0}), .dout(dout));
endmodule
