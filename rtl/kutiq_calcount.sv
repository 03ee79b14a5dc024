// Drives calcnt through one count of fvco/2 and assembles the result from q and the wraps
`timescale 1ps / 1ps

module kutiq_calcount (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  window,
    input  logic [7:0]  q_sync,
    input  logic        wrap,
    output logic        gate,
    output logic        clr,
    output logic        done,
    output logic [15:0] count
);

    // window codes, as kutiq_cal drives them
    localparam logic [1:0] SHORT  = 2'd0;
    localparam logic [1:0] MIDDLE = 2'd1;
    localparam logic [1:0] LONG   = 2'd2;
    localparam logic [1:0] MOVE   = 2'd3;

    localparam logic [8:0] SHORT_WINDOW  = 9'd32;
    localparam logic [8:0] MIDDLE_WINDOW = 9'd64;
    localparam logic [8:0] LONG_WINDOW   = 9'd256;
    localparam logic [8:0] MOVE_WINDOW   = 9'd128;
    localparam logic [8:0] CLEAR_CYCLES = 9'd2;
    // calcnt is static within a cycle of the gate closing; q then passes two synchroniser
    // flops and the last ovf change three, which leaves a cycle spare
    localparam logic [8:0] HOLD_CYCLES  = 9'd5;

    typedef enum logic [2:0] {IDLE, CLEAR, GAP, OPEN, HOLD} phase_t;

    phase_t     phase;
    logic [8:0] timer;
    logic [7:0] wraps;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            wraps <= '0;
            gate  <= 1'b0;
            clr   <= 1'b0;
            done  <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (wrap && (phase == OPEN || phase == HOLD))
                wraps <= wraps + 8'd1;

            case (phase)
                IDLE:
                    if (start) begin
                        phase <= CLEAR;
                        timer <= CLEAR_CYCLES - 9'd1;
                        clr   <= 1'b1;
                    end

                CLEAR:
                    if (timer == '0) begin
                        phase <= GAP;
                        clr   <= 1'b0;
                        wraps <= '0;
                    end else
                        timer <= timer - 9'd1;

                GAP: begin
                    phase <= OPEN;
                    gate  <= 1'b1;
                    case (window)
                        LONG:    timer <= LONG_WINDOW - 9'd1;
                        MIDDLE:  timer <= MIDDLE_WINDOW - 9'd1;
                        MOVE:    timer <= MOVE_WINDOW - 9'd1;
                        default: timer <= SHORT_WINDOW - 9'd1;
                    endcase
                end

                OPEN:
                    if (timer == '0) begin
                        phase <= HOLD;
                        gate  <= 1'b0;
                        timer <= HOLD_CYCLES - 9'd1;
                    end else
                        timer <= timer - 9'd1;

                HOLD:
                    if (timer == '0) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= {wraps, q_sync};
                    end else
                        timer <= timer - 9'd1;

                default:
                    phase <= IDLE;
            endcase
        end
    end

endmodule
