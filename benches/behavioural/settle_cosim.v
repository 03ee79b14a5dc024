// Modulator wrapper and behavioural divider in one Verilator library for the settling run
// (a bench aid, not part of the IP)
`timescale 1ps/1ps
module settle_cosim(input [29:0] din, output [28:0] dout);
    wire [17:0] logic_out;
    wire [14:0] threshold;

    mash11_cosim logic_side(.din(din), .dout(logic_out));
    divider_model divider(.div(din[29]), .rst_n(din[28]), .int_sel(din[25]), .p(logic_out[17:14]), .threshold(threshold));

    // vlnggen's shim handles ports of at most 32 bits, so the enables and counter pins that
    // the fitted loop leaves undriven are not passed out
    assign dout = {logic_out[17:4], threshold};
endmodule
