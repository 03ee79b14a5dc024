// Single-vector wrapper of mash11 and the manual preset bits for ngspice's d_cosim
`timescale 1ps / 1ps

module mash11_cosim (
    input  logic [29:0] din,
    output logic [17:0] dout
);

    // Input fields, din[29] is the first node in the deck's list
    logic        div_clk, rst_n, run, dither, int_sel, preset;
    logic [15:0] frac;
    logic [3:0]  band, trim, p;

    // The preset code is a static bench bit, because the Icarus shim carries at most 32 bits
    // in a port and one input vector is kept for Verilator's reordering
    assign div_clk = din[29];
    assign rst_n   = din[28];
    assign run     = din[27];
    assign dither  = din[26];
    assign int_sel = din[25];
    assign frac    = din[24:9];
    assign band    = din[8:5];
    assign trim    = din[4:1];
    assign preset  = din[0];

    mash11 modulator (
        .clk    (div_clk),
        .rst_n  (rst_n),
        .enable (run),
        .dither (dither),
        .n_int  (int_sel ? 5'd24 : 5'd23),
        .n_frac (frac),
        .p      (p),
        .offset ()
    );

    // With run and preset both low the loop is open and the filter holds its charge
    assign dout = {p, band, trim,
                   run & rst_n,         // pump en
                   preset & ~run,       // pre_en
                   1'b1, 1'b1,          // bias en, buffer en
                   1'b0, ~rst_n};       // calcnt gate closed, clr

endmodule
