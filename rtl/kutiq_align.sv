// Brings the divider's edge next to the reference edge before the loop is released.
// On div_clk we sample ref_clk, which reads 1 when div lags ref by less than half a period.
// The divider can only be delayed, one oscillator cycle for each count added to P, because a
// shorter division would push div_clk past 112 MHz. A div that lags is delayed five cycles at
// a time until it leads, then five more, and then one cycle at a time until the ideal edge,
// the edge with the modulator's phase taken out, no longer leads. We keep deciding until the
// sequencer stops us shortly before release, so a fast preset does not leave div early. Where
// the chord puts the preset slow, late asks for the ideal edge about half a cycle later.
`timescale 1ps / 1ps

module kutiq_align (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              align,
    input  logic              late,
    input  logic              ref_clk,
    input  logic signed [7:0] offset,
    output logic [2:0]        slip
);

    // A P written after one div edge sets the period that starts at the next, so a slip moves
    // the second edge after it, and the sample of that edge leaves the synchroniser one edge
    // later. Each decision therefore waits four div cycles for the last one to show.
    localparam logic [1:0] SETTLE = 2'd3;
    localparam logic [2:0] COARSE = 3'd5;
    // Each edge sits up to a cycle either side of its ideal place (mash11's offset, in 1/64 of
    // a cycle), so a single early edge says little. We count div as early only where the modulator had put
    // that edge at least a quarter cycle late, or within an eighth of a cycle of the latest
    // offset seen where it never swings that far. The ideal edge then ends within about half a
    // cycle of ref, and the edges that the modulator delays most lag, which keeps the PFD's
    // pairing.
    localparam logic signed [7:0] TARGET = 8'sd16;
    // A slow preset pulls div back behind ref after release, and the lag it needs for that
    // grows with its error. With late we count div as early down to a quarter cycle early instead,
    // so the ideal edge ends from 0 to 1.25 cycles behind ref rather than -0.5 to 0.75.
    localparam logic signed [7:0] LATE_TARGET = -8'sd16;
    localparam logic signed [7:0] MARGIN = 8'sd8;
    localparam logic signed [7:0] EARLIEST = -8'sd64;

    logic              lagging, running, coarse, lagged;
    logic [1:0]        pause;
    logic signed [7:0] delayed [3];
    logic signed [7:0] latest, threshold, aim;

    kutiq_sync_bit reference_sampler (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (ref_clk),
        .q     (lagging)
    );

    assign aim       = late ? LATE_TARGET : TARGET;
    assign threshold = latest - MARGIN < aim ? latest - MARGIN : aim;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            coarse  <= 1'b0;
            lagged  <= 1'b0;
            pause   <= '0;
            slip    <= '0;
            latest  <= EARLIEST;
            delayed[0] <= '0;
            delayed[1] <= '0;
            delayed[2] <= '0;
        end else begin
            running    <= run;
            slip       <= '0;

            // The sample read now is of the edge two back, which the state two before that
            // timed, and offset holds the state before this edge
            delayed[0] <= offset;
            delayed[1] <= delayed[0];
            delayed[2] <= delayed[1];

            if (!run) begin
                pause <= '0;
            end else if (!running) begin
                coarse <= 1'b1;
                lagged <= 1'b0;
                pause  <= SETTLE;
                latest <= EARLIEST;
            end else if (align) begin
                if (delayed[2] > latest)
                    latest <= delayed[2];

                if (pause != '0) begin
                    pause <= pause - 2'd1;
                end else if (coarse) begin
                    // Lagging: five cycles a step until div leads, then five more
                    if (lagging) begin
                        slip   <= COARSE;
                        lagged <= 1'b1;
                        pause  <= SETTLE;
                    end else begin
                        coarse <= 1'b0;
                        if (lagged) begin
                            slip  <= COARSE;
                            pause <= SETTLE;
                        end
                    end
                end else if (!lagging && delayed[2] >= threshold) begin
                    slip  <= 3'd1;
                    pause <= SETTLE;
                end
            end
        end
    end

endmodule
