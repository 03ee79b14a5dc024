// Lock detector on the PFD's wide flag, one sample a reference cycle
`timescale 1ps / 1ps

module kutiq_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic armed,
    input  logic wide,
    output logic locked,
    output logic lost
);

    localparam int LOCK_CYCLES = 64;
    localparam int LOSS_WINDOW = 16;
    localparam int LOSS_COUNT  = 4;

    logic [6:0]             quiet;
    logic [LOSS_WINDOW-1:0] history;
    logic [4:0]             wide_cycles;

    always_comb begin
        wide_cycles = '0;
        for (int i = 0; i < LOSS_WINDOW; i++)
            wide_cycles = wide_cycles + {4'd0, history[i]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet   <= '0;
            history <= '0;
            locked  <= 1'b0;
            lost    <= 1'b0;
        end else if (!armed) begin
            quiet   <= '0;
            history <= '0;
            locked  <= 1'b0;
            lost    <= 1'b0;
        end else begin
            lost <= 1'b0;

            // Lock after 64 quiet cycles in a row
            if (wide)
                quiet <= '0;
            else if (quiet != 7'(LOCK_CYCLES))
                quiet <= quiet + 7'd1;

            if (!locked) begin
                history <= '0;
                if (quiet == 7'(LOCK_CYCLES - 1) && !wide)
                    locked <= 1'b1;
            end else begin
                history <= {history[LOSS_WINDOW-2:0], wide};
                if (wide_cycles >= 5'(LOSS_COUNT)) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    quiet  <= '0;
                    history <= '0;
                end
            end
        end
    end

endmodule
