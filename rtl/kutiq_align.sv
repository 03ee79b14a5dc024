// Brings the divider's edge next to the reference edge before the loop is released.
// On div_clk we sample ref_clk, which reads 1 when div lags ref by less than half a period.
// The divider can only be delayed, one oscillator cycle for each count added to P, because a
// shorter division would push div_clk past 112 MHz. So a div that lags is first delayed by
// 12 cycles to make it lead, and then we add one cycle at a time until it lags. Later
// decisions still add a cycle whenever div leads, so an oscillator preset a little fast does
// not leave div early at release.
`timescale 1ps / 1ps

module kutiq_align (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       ref_clk,
    output logic [2:0] slip
);

    // A P written after one div edge sets the period that starts at the next, so a slip moves
    // the second edge after it, and the sample of that edge leaves the synchroniser one edge
    // later. Each decision therefore waits four div cycles for the last one to show.
    localparam logic [1:0] SETTLE    = 2'd3;
    localparam logic [3:0] WRAP      = 4'd12;
    localparam logic [3:0] WRAP_STEP = 4'd4;
    // Half a reference period is at most 12.3 oscillator cycles, and the modulator's lag
    // adds one: 15 steps after the first decision reach from any lead
    localparam logic [4:0] DECISIONS = 5'd16;

    logic       lagging, running, first;
    logic [1:0] pause;
    logic [3:0] owed;
    logic [4:0] left;

    kutiq_sync_bit reference_sampler (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (ref_clk),
        .q     (lagging)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            first   <= 1'b0;
            pause   <= '0;
            owed    <= '0;
            left    <= '0;
            slip    <= '0;
        end else begin
            running <= run;
            slip    <= '0;

            if (!run) begin
                left <= '0;
                owed <= '0;
            end else if (!running) begin
                left  <= DECISIONS;
                first <= 1'b1;
                pause <= SETTLE;
            end else if (owed != '0) begin
                slip  <= WRAP_STEP[2:0];
                owed  <= owed - WRAP_STEP;
                pause <= SETTLE;
            end else if (pause != '0) begin
                pause <= pause - 2'd1;
            end else if (left != '0) begin
                left  <= left - 5'd1;
                first <= 1'b0;
                pause <= SETTLE;
                if (!lagging)
                    slip <= 3'd1;
                else if (first) begin
                    slip <= WRAP_STEP[2:0];
                    owed <= WRAP - WRAP_STEP;
                end
            end
        end
    end

endmodule
