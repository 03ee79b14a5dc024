// Modulator wrapper and behavioural divider in one Icarus image for the settling run,
// because libvvp runs one simulation a process (a bench aid, not part of the IP)
`timescale 1ps/1ps
module settle_logic(input [29:0] din, output [17:0] dout, output [14:0] threshold);
    mash11_cosim logic_side(.din(din), .dout(dout));
    divider_model divider(.div(din[29]), .p(dout[17:14]), .threshold(threshold));
endmodule
