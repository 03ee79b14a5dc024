// Toggle synchroniser: one destination pulse for each change of a slow toggle
`timescale 1ps / 1ps

module kutiq_toggle_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle,
    output logic pulse
);

    logic meta, level, last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta  <= 1'b0;
            level <= 1'b0;
            last  <= 1'b0;
        end else begin
            meta  <= toggle;
            level <= meta;
            last  <= level;
        end
    end

    assign pulse = level ^ last;

endmodule
