// Reset test: every output of kutiq_ctrl must be 0 or 1 from reset on, with the analog
// inputs unknown, first with div_clk stopped and then with it running
`timescale 1ps / 1ps

module kutiq_reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        div_running = 1'b0;
    logic        rst_n;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [3:0]  p, band, trim, pre;
    logic        pump_en, pre_en, en, buf_en, gate, clr, track_mid, track_run;

    always #5000 ref_clk = ~ref_clk;
    always #4500 if (div_running) div_clk = ~div_clk;

    kutiq_ctrl dut (
        .ref_clk (ref_clk), .rst_n (rst_n),
        .presetn (rst_n), .psel (1'b0), .penable (1'b0), .pwrite (1'b0),
        .paddr (8'd0), .pwdata (32'd0), .prdata (prdata), .pready (pready), .pslverr (pslverr),
        .div_clk (div_clk), .wide (1'bx), .q (8'bx), .ovf (1'bx),
        .p (p), .band (band), .trim (trim), .pre (pre), .pump_en (pump_en), .pre_en (pre_en),
        .track_mid (track_mid), .track_run (track_run),
        .en (en), .buf_en (buf_en), .gate (gate), .clr (clr)
    );

    logic [63:0] outputs;
    assign outputs = {prdata, pready, pslverr, p, band, trim, pre, pump_en, pre_en, track_mid, track_run,
                      en, buf_en, gate, clr};

    int unknown = 0;
    int samples = 0;

    function automatic int unknown_bits(input logic [63:0] value);
        int total = 0;
        for (int i = 0; i < 64; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                total++;
        return total;
    endfunction

    // Sampled just before each reference edge, from the first edge after reset is asserted
    logic sampling = 1'b0;
    always @(negedge ref_clk)
        if (sampling) begin
            samples++;
            if (unknown_bits(outputs) != 0) begin
                if (unknown < 20)
                    $display("unknown output bits %b at %0t", outputs, $time);
                unknown += unknown_bits(outputs);
            end
        end

    initial begin
        #12000;
        rst_n = 1'b0;
        @(posedge ref_clk);
        sampling = 1'b1;
        repeat (20) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);
        div_running = 1'b1;
        repeat (100) @(posedge ref_clk);
        $display("reset_samples = %0d", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
