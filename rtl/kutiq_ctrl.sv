// Kutiq controller: start-up, calibration, lock detection, registers and the modulator.
// Everything but the modulator runs on ref_clk. mash11, the aligner and the modulus run on
// div_clk and get the frequency word, the run bit and the aligner's enable through a toggle
// handshake; calcnt's q bits, its overflow toggle and the PFD's wide flag come in through
// synchronisers.
`timescale 1ps / 1ps

module kutiq_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,

    // APB3, pclk = ref_clk
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // Analog side
    input  logic        div_clk,
    input  logic        wide,
    input  logic [7:0]  q,
    input  logic        ovf,
    output logic [3:0]  p,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [3:0]  pre,
    output logic        pump_en,
    output logic        pre_en,
    output logic        track_mid,
    output logic        track_run,
    output logic        en,
    output logic        buf_en,
    output logic        gate,
    output logic        clr
);

    logic        ref_rst_n, div_rst_n;
    logic        enable, manual, dither, auto_relock, track_enable, int_sel;
    logic [15:0] frac;
    logic [3:0]  band_override, trim_override, preset_override;
    logic [11:0] wait_power, wait_start, wait_preset, wait_band;
    logic [4:0]  state;
    logic        cal_fail, locked, lost, lock_armed, run, align, late;
    logic [15:0] count_search, count_mid, count_low, count_high, count;
    logic        count_start, count_done;
    logic [1:0]  count_window;
    logic        wide_sync, wrap;
    logic [7:0]  q_sync;

    // Resets
    kutiq_reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n & presetn),
        .rst_n_sync (ref_rst_n)
    );

    kutiq_reset_sync div_reset (
        .clk        (div_clk),
        .rst_n      (rst_n & presetn),
        .rst_n_sync (div_rst_n)
    );

    // Inputs from the analog side
    kutiq_sync_bit wide_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (wide),
        .q     (wide_sync)
    );

    kutiq_sync_bit #(.WIDTH(8)) count_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (q),
        .q     (q_sync)
    );

    kutiq_toggle_sync wrap_synchroniser (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .toggle (ovf),
        .pulse  (wrap)
    );

    kutiq_regs registers (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .enable          (enable),
        .manual          (manual),
        .dither          (dither),
        .auto_relock     (auto_relock),
        .track_enable    (track_enable),
        .int_sel         (int_sel),
        .frac            (frac),
        .band_override   (band_override),
        .trim_override   (trim_override),
        .preset_override (preset_override),
        .wait_power      (wait_power),
        .wait_start      (wait_start),
        .wait_preset     (wait_preset),
        .wait_band       (wait_band),
        .state           (state),
        .track_mid       (track_mid),
        .track_run       (track_run),
        .locked          (locked),
        .lost            (lost),
        .cal_fail        (cal_fail),
        .band            (band),
        .trim            (trim),
        .pre             (pre),
        .count_search    (count_search),
        .count_mid       (count_mid),
        .count_low       (count_low),
        .count_high      (count_high)
    );

    kutiq_calcount counter (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .start       (count_start),
        .window      (count_window),
        .q_sync      (q_sync),
        .wrap        (wrap),
        .gate        (gate),
        .clr         (clr),
        .done        (count_done),
        .count       (count)
    );

    kutiq_lock lock_detector (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .armed  (lock_armed),
        .wide   (wide_sync),
        .locked (locked),
        .lost   (lost)
    );

    kutiq_cal sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .manual          (manual),
        .auto_relock     (auto_relock),
        .track_enable    (track_enable),
        .int_sel         (int_sel),
        .frac            (frac),
        .band_override   (band_override),
        .trim_override   (trim_override),
        .preset_override (preset_override),
        .wait_power      (wait_power),
        .wait_start      (wait_start),
        .wait_preset     (wait_preset),
        .wait_band       (wait_band),
        .count_start     (count_start),
        .count_window    (count_window),
        .count_done      (count_done),
        .count           (count),
        .locked          (locked),
        .lost            (lost),
        .lock_armed      (lock_armed),
        .en              (en),
        .buf_en          (buf_en),
        .pre_en          (pre_en),
        .pump_en         (pump_en),
        .run             (run),
        .align           (align),
        .late            (late),
        .track_mid       (track_mid),
        .track_run       (track_run),
        .band            (band),
        .trim            (trim),
        .pre             (pre),
        .state           (state),
        .cal_fail        (cal_fail),
        .count_search    (count_search),
        .count_mid       (count_mid),
        .count_low       (count_low),
        .count_high      (count_high)
    );

    // Modulator on div_clk; modulus 26 (P = 10) whenever it is not running
    logic [20:0] word_ref, word_div;
    logic [4:0]  n_int;
    logic [3:0]  p_modulator;
    logic [2:0]  slip;
    logic signed [7:0] modulator_offset;

    assign word_ref = {late, align, run, dither, int_sel, frac};

    kutiq_word_sync #(
        .WIDTH       (21),
        .RESET_VALUE (21'd0)
    ) word_synchroniser (
        .src_clk   (ref_clk),
        .src_rst_n (ref_rst_n),
        .src_word  (word_ref),
        .dst_clk   (div_clk),
        .dst_rst_n (div_rst_n),
        .dst_word  (word_div)
    );

    assign n_int = word_div[18] ? (word_div[16] ? 5'd24 : 5'd23) : 5'd26;

    mash11 modulator (
        .clk    (div_clk),
        .rst_n  (div_rst_n),
        .enable (word_div[18]),
        .dither (word_div[17]),
        .n_int  (n_int),
        .n_frac (word_div[15:0]),
        .p      (p_modulator),
        .offset (modulator_offset)
    );

    // Phase alignment before release, by divisions longer than the modulator's
    kutiq_align aligner (
        .clk     (div_clk),
        .rst_n   (div_rst_n),
        .run     (word_div[18]),
        .align   (word_div[19]),
        .late    (word_div[20]),
        .ref_clk (ref_clk),
        .offset  (modulator_offset),
        .slip    (slip)
    );

    // Both terms come from div_clk registers, and the sum stays within 2 to 15. The adder may
    // glitch just after a div edge. The divider samples its first P bit modulus less 14
    // oscillator periods after that edge, 3.2 ns at the shortest modulus in use (22), so the flow
    // must hold clock-to-q, the adder and the output path inside that.
    assign p = p_modulator + {1'b0, slip};

endmodule
