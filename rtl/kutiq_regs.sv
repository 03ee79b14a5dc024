// APB3 register block on ref_clk
`timescale 1ps / 1ps

module kutiq_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        manual,
    output logic        dither,
    output logic        auto_relock,
    output logic        track_enable,
    output logic        int_sel,
    output logic [15:0] frac,
    output logic [3:0]  band_override,
    output logic [3:0]  trim_override,
    output logic [3:0]  preset_override,
    output logic [11:0] wait_power,
    output logic [11:0] wait_start,
    output logic [11:0] wait_preset,
    output logic [11:0] wait_band,

    input  logic [4:0]  state,
    input  logic        track_mid,
    input  logic        track_run,
    input  logic        locked,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic [3:0]  band,
    input  logic [3:0]  trim,
    input  logic [3:0]  pre,
    input  logic [15:0] count_search,
    input  logic [15:0] count_mid,
    input  logic [15:0] count_low,
    input  logic [15:0] count_high
);

    localparam logic [7:0] CONTROL    = 8'h00;
    localparam logic [7:0] FREQUENCY  = 8'h04;
    localparam logic [7:0] OVERRIDE   = 8'h08;
    localparam logic [7:0] WAIT_START = 8'h0C;
    localparam logic [7:0] WAIT_COUNT = 8'h10;
    localparam logic [7:0] STATUS     = 8'h14;
    localparam logic [7:0] COUNTS     = 8'h18;
    localparam logic [7:0] SEARCH     = 8'h1C;

    // N from 23.4 to 24.6
    localparam logic [15:0] FRAC_MIN_23 = 16'd26215;
    localparam logic [15:0] FRAC_MAX_24 = 16'd39321;

    localparam logic [11:0] POWER_MIN  = 12'd200;
    localparam logic [11:0] START_MIN  = 12'd10;
    localparam logic [11:0] PRESET_MIN = 12'd50;
    localparam logic [11:0] BAND_MIN   = 12'd4;

    logic access, write, frequency_valid, mapped, read_only;
    logic lost_sticky;

    assign access = psel & penable;
    assign write  = access & pwrite;
    assign pready = 1'b1;

    assign frequency_valid = pwdata[16] ? pwdata[15:0] <= FRAC_MAX_24 : pwdata[15:0] >= FRAC_MIN_23;
    assign mapped          = paddr[1:0] == 2'b00 && paddr <= SEARCH;
    assign read_only       = paddr == COUNTS || paddr == SEARCH;

    // Errors: unmapped address, write to a count, frequency word out of range
    assign pslverr = access & (!mapped || (pwrite && (read_only
                   || (paddr == FREQUENCY && !frequency_valid))));

    function automatic logic [11:0] at_least(input logic [11:0] value, input logic [11:0] minimum);
        return value < minimum ? minimum : value;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b0;
            manual          <= 1'b0;
            dither          <= 1'b0;
            auto_relock     <= 1'b0;
            // Tracking is on from reset, because the loop needs it to hold lock over temperature
            track_enable    <= 1'b1;
            int_sel         <= 1'b1;
            frac            <= 16'd24248;
            band_override   <= 4'd8;
            trim_override   <= 4'd8;
            preset_override <= 4'd8;
            wait_power      <= POWER_MIN;
            wait_start      <= 12'd50;
            // The preset is within 5 mV in 0.41 us at worst (bias_dc, 0.4 V step at ss_hot),
            // and the chord's steps are 0.3 V or less
            wait_preset     <= 12'd50;
            wait_band       <= 12'd10;
            lost_sticky     <= 1'b0;
        end else begin
            if (lost)
                lost_sticky <= 1'b1;

            if (write && !pslverr) begin
                case (paddr)
                    CONTROL: begin
                        enable       <= pwdata[0];
                        manual       <= pwdata[1];
                        dither       <= pwdata[2];
                        auto_relock  <= pwdata[3];
                        track_enable <= pwdata[4];
                    end
                    FREQUENCY: begin
                        int_sel <= pwdata[16];
                        frac    <= pwdata[15:0];
                    end
                    OVERRIDE: begin
                        band_override   <= pwdata[3:0];
                        trim_override   <= pwdata[7:4];
                        preset_override <= pwdata[11:8];
                    end
                    WAIT_START: begin
                        wait_power <= at_least(pwdata[11:0], POWER_MIN);
                        wait_start <= at_least(pwdata[27:16], START_MIN);
                    end
                    WAIT_COUNT: begin
                        wait_preset <= at_least(pwdata[11:0], PRESET_MIN);
                        wait_band   <= at_least(pwdata[27:16], BAND_MIN);
                    end
                    STATUS:
                        if (pwdata[5] && !lost)
                            lost_sticky <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                CONTROL:    prdata = {27'd0, track_enable, auto_relock, dither, manual, enable};
                FREQUENCY:  prdata = {15'd0, int_sel, frac};
                OVERRIDE:   prdata = {20'd0, preset_override, trim_override, band_override};
                WAIT_START: prdata = {4'd0, wait_start, 4'd0, wait_power};
                WAIT_COUNT: prdata = {4'd0, wait_band, 4'd0, wait_preset};
                STATUS:     prdata = {10'd0, track_run, track_mid, pre, trim, band, cal_fail, locked, lost_sticky, state};
                COUNTS:     prdata = {count_high, count_low};
                SEARCH:     prdata = {count_mid, count_search};
                default:    prdata = '0;
            endcase
        end
    end

endmodule
