// Prints mash11's P (and with +offset=1 its offset) after every div_clk edge, settings from plusargs
`timescale 1ps / 1ps

module mash11_dump;

    logic        clk = 1'b0, rst_n = 1'b1, enable = 1'b1, dither = 1'b0;
    logic [4:0]  n_int = 5'd24;
    logic [15:0] n_frac = 16'd0;
    logic [3:0]  p;
    logic signed [7:0] offset;
    integer      cycles = 100, value, index, show_offset = 0;

    mash11 dut (.*);

    initial begin
        if ($value$plusargs("int=%d", value)) n_int = value;
        if ($value$plusargs("frac=%d", value)) n_frac = value;
        if ($value$plusargs("dither=%d", value)) dither = value;
        if ($value$plusargs("enable=%d", value)) enable = value;
        if ($value$plusargs("cycles=%d", value)) cycles = value;
        if ($value$plusargs("offset=%d", value)) show_offset = value;

        #500 rst_n = 1'b0;
        #2000 rst_n = 1'b1;
        for (index = 1; index <= cycles; index = index + 1) begin
            #2500 clk = 1'b1;
            #1000;
            if (show_offset != 0)
                $display("%0d %0d", p, offset);
            else
                $display("%0d", p);
            #1500 clk = 1'b0;
        end
        $finish(0);
    end

endmodule
