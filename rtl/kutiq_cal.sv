// Start-up sequencer and calibration of band, pump trim and preset voltage.
// A binary search on calcnt's 32-cycle count at preset code 6 picks the band, and of it and
// its upper neighbour we keep the one whose count lies nearer the target. A 64-cycle count at
// code 6 places the lock code roughly (a code below 3, or one more than half a band step below
// code 8, sends us once to the band below, counted the same way), and two 256-cycle counts at
// three codes either side of it give a chord centred on the lock voltage. From the chord we
// move one band if the target is out of reach, the lock still sits more than half a step off
// the window's centre, or the slope lies outside the trim range. After a move two 128-cycle
// counts on the new band, three codes either side of the lock code that the first chord
// predicts there, give its own chord, and the preset and trim come from the chord of the band
// that is released, never from another band's counts. The modulator and the aligner
// start while the preset settles, the loop is released with div next to ref (a little behind
// it where the chord puts the preset slow) and watched for lock, and the tracking varactor
// integrates only while the loop is locked.
`timescale 1ps / 1ps

module kutiq_cal (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        manual,
    input  logic        auto_relock,
    input  logic        track_enable,
    input  logic        int_sel,
    input  logic [15:0] frac,
    input  logic [3:0]  band_override,
    input  logic [3:0]  trim_override,
    input  logic [3:0]  preset_override,
    input  logic [11:0] wait_power,
    input  logic [11:0] wait_start,
    input  logic [11:0] wait_preset,
    input  logic [11:0] wait_band,

    output logic        count_start,
    output logic [1:0]  count_window,
    input  logic        count_done,
    input  logic [15:0] count,

    input  logic        locked,
    input  logic        lost,
    output logic        lock_armed,

    output logic        en,
    output logic        buf_en,
    output logic        pre_en,
    output logic        pump_en,
    output logic        run,
    output logic        align,
    output logic        late,
    output logic        track_mid,
    output logic        track_run,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [3:0]  pre,

    output logic [4:0]  state,
    output logic        cal_fail,
    output logic [15:0] count_search,
    output logic [15:0] count_mid,
    output logic [15:0] count_low,
    output logic [15:0] count_high
);

    typedef enum logic [4:0] {
        OFF, POWER, START,
        SEARCH_SETTLE, SEARCH_COUNT, CHOOSE, CENTRE_SETTLE, CENTRE_COUNT,
        MID_SETTLE, MID_COUNT, LOW_SETTLE, LOW_COUNT, HIGH_SETTLE, HIGH_COUNT,
        SOLVE, SCAN, PRESET, ACQUIRE, RUN, FAIL, MOVE_SETTLE, MOVE_COUNT
    } state_t;

    localparam logic [3:0]  MIDDLE_CODE  = 4'd8;
    localparam logic [3:0]  SEARCH_CODE  = 4'd6;
    localparam logic [3:0]  CHORD_SPAN   = 4'd6;
    localparam logic [12:0] LOCK_TIMEOUT = 13'd1000;
    localparam logic [1:0]  WINDOW_SEARCH = 2'd0;
    localparam logic [1:0]  WINDOW_PLACE  = 2'd1;
    localparam logic [1:0]  WINDOW_CHORD  = 2'd2;
    localparam logic [1:0]  WINDOW_MOVE   = 2'd3;
    // A chord count starts 0.2 us after its preset code. The preset brings C1 within 5 mV of
    // a 0.4 V step in 0.3 us (0.41 us for vcp, whose switch adds a fixed offset of 4 to 5 mV
    // that every count shares). A count sums frequency, so the rest of the step after 0.2 us
    // adds under a fifth of a count to 256 cycles, even at a time constant of 0.1 us.
    localparam logic [12:0] CHORD_SETTLE  = 13'd20;
    // The modulator starts, and the aligner with it, once the scan has set the preset code.
    // From div half a period early and a preset 1600 ppm fast the aligner needs about 100
    // reference cycles. The rest of the scan and the preset wait give it 80 or more, and in
    // manual mode it starts with a preset wait of at least 128 cycles instead.
    localparam logic [6:0]  ALIGN_STEP    = 7'd50;
    localparam logic [11:0] ALIGN_WAIT    = 12'd128;
    // The aligner is stopped this many cycles before release. The word synchroniser takes up
    // to five div cycles to carry the stop, and the last slip must reach the divider first.
    localparam logic [12:0] ALIGN_STOP    = 13'd10;
    // The aligner leaves div later where the chord puts the preset code more than half a
    // 256-cycle count (about 160 ppm) below the target. Scan errors are 96 times counts.
    localparam logic signed [27:0] LATE_ERROR = 28'sd48;
    // After a one-band move the lock voltage shifts by about 9 preset codes, because a band
    // reaches about 1.6 band steps over the 15 codes. This only places the new band's chord.
    localparam int          MOVE_SHIFT   = 9;
    // (16 + trim) x D / N aims at 40, D being the chord's slope in 256-cycle counts per 15
    // codes. Slopes are kept as 56 D = 140 x the chord's rise over 6 codes, and the goal
    // 40 x 56 = 2240 is applied by shifts.
    localparam int          CHORD_FACTOR = 140;

    state_t       current;
    logic [12:0]  timer;
    logic         started;
    logic [1:0]   bit_index;
    logic [3:0]   band_found, band_trial, trim_code, preset_code, chord_low;
    logic         have_below, have_above, measure_above, stepped_down;
    logic         centre_step, returned;
    logic [15:0]  count_below, count_above, first_mid;
    logic [3:0]   first_chord;

    // One band step in counts: the neighbours' 32-cycle counts at code 6 differ by about an
    // eighth of a step in 256-cycle counts, give or take one count of the floors
    logic signed [16:0] step_count;
    logic               step_known;
    assign step_count = $signed({1'b0, count_above}) - $signed({1'b0, count_below});
    assign step_known = have_above && step_count > 0;

    logic [11:0]  aligned_wait;
    assign aligned_wait = wait_preset > ALIGN_WAIT ? wait_preset : ALIGN_WAIT;

    // Frequency word and targets, in 1/65536 of a count
    logic [20:0]  n_word;
    logic [32:0]  target_short, target_long, scaled_count;
    assign n_word       = {int_sel ? 5'd24 : 5'd23, frac};
    assign target_short = {8'd0, n_word, 4'd0};
    assign target_long  = {5'd0, n_word, 7'd0};
    assign scaled_count = {1'b0, count, 16'd0};

    // Solve registers, counts in 1/16 of a count for the preset scan
    logic [8:0]         slope;
    logic               moved_up, moved_down;
    logic               centre_up, centre_down, rechorded, move_high;
    logic signed [27:0] move_error, move_best_error;
    logic signed [6:0]  move_best;
    logic signed [27:0] preset_error, preset_best_error;
    logic signed [6:0]  preset_index, preset_best;
    logic               preset_slow, preset_late;
    logic [15:0]        local_slope;
    logic [31:0]        gain_unit;
    logic [33:0]        gain_goal;
    logic signed [37:0] gain_error, gain_best_error;
    logic [4:0]         trim_index;
    logic [6:0]         scan_step;

    function automatic logic signed [37:0] magnitude38(input logic signed [37:0] value);
        return value < 0 ? -value : value;
    endfunction

    function automatic logic signed [27:0] magnitude28(input logic signed [27:0] value);
        return value < 0 ? -value : value;
    endfunction

    // Centre choice: distances of the two neighbours' counts from the target
    logic signed [33:0] distance_below, distance_above;
    assign distance_below = $signed({1'b0, target_short}) - $signed({2'b0, count_below, 16'd0});
    assign distance_above = $signed({2'b0, count_above, 16'd0}) - $signed({1'b0, target_short});

    // Solve inputs
    logic [15:0]        mean_count, target_sixteenths, rise;
    logic [11:0]        target_count;
    logic signed [21:0] lock_offset;
    logic signed [17:0] chord_delta;
    logic signed [23:0] chord_first;
    logic [3:0]         chord_start;
    logic               multiply_start;
    logic [15:0]        multiply_a, multiply_b;
    logic [31:0]        product;
    assign mean_count        = 16'(({1'b0, count_low} + {1'b0, count_high}) >> 1);
    assign target_count      = target_long[27:16];
    assign target_sixteenths = n_word[20:5];
    // Counts are floored, so the target is set against the low count plus half a count. A
    // new band's 128-cycle counts are kept doubled, and half of one is then 16 sixteenths.
    assign lock_offset       = $signed({6'd0, target_sixteenths}) - $signed({2'd0, count_low, 4'd0})
                             - (rechorded ? 22'sd16 : 22'sd8);
    assign rise              = count_high - count_low;

    // First chord code: the lock code that the count at code 6 gives on a nominal slope of
    // 64/17 counts a code (59 MHz/V), less 3, kept within 0 to 9. The count runs over 64
    // cycles, so four times it plus two, for the floor, stands for a 256-cycle count. One
    // count is then about a code, finer than the nominal slope is known.
    assign chord_delta = $signed({6'd0, target_count}) - $signed({2'd0, count[13:0], 2'd2});
    assign chord_first = ((24'(chord_delta) * 24'sd17 + 24'sd32) >>> 6)
                       + $signed({20'd0, SEARCH_CODE}) - $signed({20'd0, CHORD_SPAN >> 1});
    assign chord_start = chord_first < 0 ? 4'd0
                       : chord_first > $signed({20'd0, 4'd15 - CHORD_SPAN}) ? 4'd15 - CHORD_SPAN
                       : chord_first[3:0];

    logic [16:0] chord_slope;
    assign chord_slope = 17'(CHORD_FACTOR) * {8'd0, slope};

    // The first count at code 6 puts the lock more than half a step below code 8: on the nominal
    // slope a code is 64/17 counts, so 17 (offset + 4 steps) < 128
    logic centre_low;
    assign centre_low = step_known
                     && 21'sd17 * (21'(chord_delta) + 21'(step_count <<< 2)) < 21'sd128;

    // Preset scan from the chord's low end. The scan's error at code i is 96 times the target
    // less the chord's count there, in 256-cycle counts, and a move is only made when the lock
    // lies more than half the largest step that the floored neighbour counts allow
    // (8 (difference + 1) counts) from code 8. It never goes back to a band that the step
    // before the chord left: below, one whose chord would pass code 15; above, one whose lock
    // lay low.
    logic signed [27:0] scan_first, centre_error, centre_limit, step_error;
    logic               move_down, move_up;
    assign scan_first   = 28'sd6 * 28'(lock_offset) + 28'($signed({1'b0, slope}) <<< 4)
                        * (28'sd16 + 28'(signed'({1'b0, chord_low})));
    assign centre_error = scan_first - 28'($signed({1'b0, slope}) <<< 4) * 28'sd24;
    assign centre_limit = 28'sd384 * (28'(step_count) + 28'sd1);
    assign step_error   = 28'sd768 * 28'(step_count);
    assign move_down    = step_known && !moved_up && !moved_down && !rechorded && !returned
                       && centre_error < -centre_limit && band_found != 4'd0;
    assign move_up      = step_known && !moved_up && !moved_down && !rechorded && !(stepped_down && !returned)
                       && centre_error > centre_limit && band_found != 4'd15;

    // The best trim code must lie within -4.5 to 15.5. Below code 0 the loop is only faster
    // than aimed, by at most 16 / 11.5, and the bandwidth stays in its limits there, so we
    // keep code 0 rather than fail.
    logic gain_low, gain_high;
    assign gain_high = 39'd23 * {7'd0, gain_unit} > {4'd0, gain_goal, 1'b0};
    assign gain_low  = 39'd63 * {7'd0, gain_unit} < {4'd0, gain_goal, 1'b0};

    // The new band's chord after a move for centring or reach lies about the lock code that
    // the measured band step predicts, or MOVE_SHIFT codes over where the step is not known;
    // after a retry for the trim range, MOVE_SHIFT codes over the preset code
    logic [3:0] move_chord, retry_chord;
    logic       retry_up, retry_down;
    assign move_chord  = chord_about(centre_down || centre_up || step_known ? move_best
                       : preset_best + (moved_up ? -7'(MOVE_SHIFT) : 7'(MOVE_SHIFT)));
    assign retry_up    = gain_low && preset_code > MIDDLE_CODE && band_found != 4'd15;
    assign retry_down  = gain_high && preset_code < MIDDLE_CODE && band_found != 4'd0;
    assign retry_chord = chord_about(7'(signed'({3'd0, preset_code})) + (retry_up ? -7'(MOVE_SHIFT) : 7'(MOVE_SHIFT)));

    // One multiplier serves the gain goal (N x mean count) and then the gain unit (slope x mean
    // count), both from the chord of the band that is released
    assign multiply_start = scan_step == 7'd0 || scan_step == 7'd53;
    assign multiply_a     = scan_step < 7'd53 ? target_sixteenths : local_slope;
    assign multiply_b     = mean_count;

    kutiq_multiply multiplier (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (multiply_start && current == SCAN),
        .a       (multiply_a),
        .b       (multiply_b),
        .product (product)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current           <= OFF;
            timer             <= '0;
            started           <= 1'b0;
            bit_index         <= '0;
            band_found        <= '0;
            band_trial        <= MIDDLE_CODE;
            trim_code         <= MIDDLE_CODE;
            preset_code       <= MIDDLE_CODE;
            chord_low         <= '0;
            have_below        <= 1'b0;
            have_above        <= 1'b0;
            measure_above     <= 1'b0;
            stepped_down      <= 1'b0;
            centre_step       <= 1'b0;
            returned          <= 1'b0;
            first_mid         <= '0;
            first_chord       <= '0;
            count_below       <= '0;
            count_above       <= '0;
            count_search      <= '0;
            count_mid         <= '0;
            count_low         <= '0;
            count_high        <= '0;
            cal_fail          <= 1'b0;
            count_start       <= 1'b0;
            count_window      <= WINDOW_SEARCH;
            slope             <= '0;
            moved_up          <= 1'b0;
            moved_down        <= 1'b0;
            centre_up         <= 1'b0;
            centre_down       <= 1'b0;
            rechorded         <= 1'b0;
            move_high         <= 1'b0;
            move_error        <= '0;
            move_best_error   <= '0;
            move_best         <= '0;
            local_slope       <= '0;
            preset_error      <= '0;
            preset_best_error <= '0;
            preset_index      <= '0;
            preset_best       <= '0;
            preset_slow       <= 1'b0;
            preset_late       <= 1'b0;
            gain_unit         <= '0;
            gain_error        <= '0;
            gain_best_error   <= '0;
            gain_goal         <= '0;
            trim_index        <= '0;
            scan_step         <= '0;
        end else begin
            count_start <= 1'b0;

            if (!enable) begin
                current <= OFF;
            end else begin
                case (current)
                    OFF: begin
                        current  <= POWER;
                        timer    <= {1'b0, wait_power};
                        cal_fail <= 1'b0;
                    end

                    POWER:
                        if (timer == '0)
                            current <= START;
                        else
                            timer <= timer - 13'd1;

                    // QVCO start-up and the first preset settle at the same time
                    START: begin
                        if (!started) begin
                            started     <= 1'b1;
                            cal_fail    <= 1'b0;
                            timer       <= {1'b0, wait_start > wait_preset ? wait_start : wait_preset};
                            band_trial  <= manual ? band_override : MIDDLE_CODE;
                            trim_code   <= manual ? trim_override : MIDDLE_CODE;
                            preset_code <= manual ? preset_override : SEARCH_CODE;
                            band_found  <= manual ? band_override : 4'd0;
                            bit_index   <= 2'd3;
                            have_below  <= 1'b0;
                            have_above  <= 1'b0;
                            stepped_down <= 1'b0;
                            moved_up    <= 1'b0;
                            moved_down  <= 1'b0;
                            centre_up   <= 1'b0;
                            centre_down <= 1'b0;
                            rechorded   <= 1'b0;
                            move_high   <= 1'b0;
                            preset_late <= 1'b0;
                            centre_step <= 1'b0;
                            returned    <= 1'b0;
                        end else if (timer == '0) begin
                            started <= 1'b0;
                            if (manual) begin
                                current <= PRESET;
                                timer   <= {1'b0, aligned_wait};
                            end else begin
                                current <= SEARCH_SETTLE;
                                timer   <= {1'b0, wait_band};
                            end
                        end else
                            timer <= timer - 13'd1;
                    end

                    // Binary band search at code 6
                    SEARCH_SETTLE:
                        if (timer == '0) begin
                            current      <= SEARCH_COUNT;
                            count_start  <= 1'b1;
                            count_window <= WINDOW_SEARCH;
                        end else
                            timer <= timer - 13'd1;

                    SEARCH_COUNT:
                        if (count_done) begin
                            count_search <= count;
                            if (scaled_count <= target_short) begin
                                band_found  <= band_trial;
                                count_below <= count;
                                have_below  <= 1'b1;
                            end else if (bit_index == 2'd0) begin
                                count_above <= count;
                                have_above  <= 1'b1;
                            end
                            if (bit_index == 2'd0) begin
                                current <= CHOOSE;
                            end else begin
                                bit_index  <= bit_index - 2'd1;
                                band_trial <= (scaled_count <= target_short ? band_trial : band_found)
                                            | (4'd1 << (bit_index - 2'd1));
                                current    <= SEARCH_SETTLE;
                                timer      <= {1'b0, wait_band};
                            end
                        end

                    // Take the neighbour nearer the target, measuring whichever is missing
                    CHOOSE:
                        if (!have_below) begin
                            current       <= CENTRE_SETTLE;
                            band_trial    <= band_found;
                            measure_above <= 1'b0;
                            timer         <= {1'b0, wait_band};
                        end else if (!have_above && band_found != 4'd15) begin
                            current       <= CENTRE_SETTLE;
                            band_trial    <= band_found + 4'd1;
                            measure_above <= 1'b1;
                            timer         <= {1'b0, wait_band};
                        end else begin
                            if (band_found != 4'd15 && distance_above < distance_below)
                                band_found <= band_found + 4'd1;
                            current <= MID_SETTLE;
                            timer   <= {1'b0, wait_band};
                        end

                    CENTRE_SETTLE:
                        if (timer == '0) begin
                            current      <= CENTRE_COUNT;
                            count_start  <= 1'b1;
                            count_window <= WINDOW_SEARCH;
                        end else
                            timer <= timer - 13'd1;

                    CENTRE_COUNT:
                        if (count_done) begin
                            current <= CHOOSE;
                            if (measure_above) begin
                                count_above <= count;
                                have_above  <= 1'b1;
                            end else begin
                                count_below <= count;
                                have_below  <= 1'b1;
                            end
                        end

                    // Chord of the chosen band around its lock code, starting at code 6 that it already has
                    MID_SETTLE:
                        if (timer == '0) begin
                            current      <= MID_COUNT;
                            count_start  <= 1'b1;
                            count_window <= WINDOW_PLACE;
                        end else
                            timer <= timer - 13'd1;

                    // A chord that would start below code 0 means a lock code below 3, on the
                    // flat foot of the curve, and a lock more than half a step below code 8 is off
                    // centre, so we count the band below once instead. A step taken for centring
                    // alone that puts the chord past code 15, on the flat top, is undone.
                    MID_COUNT:
                        if (count_done) begin
                            count_mid <= count;
                            if ((chord_first < 0 || centre_low) && !stepped_down && band_found != 4'd0) begin
                                band_found   <= band_found - 4'd1;
                                stepped_down <= 1'b1;
                                centre_step  <= !(chord_first < 0);
                                first_mid    <= count;
                                first_chord  <= chord_start;
                                current      <= MID_SETTLE;
                                timer        <= {1'b0, wait_band};
                            end else if (stepped_down && centre_step
                                         && chord_first > $signed({20'd0, 4'd15 - CHORD_SPAN})) begin
                                band_found  <= band_found + 4'd1;
                                returned    <= 1'b1;
                                count_mid   <= first_mid;
                                current     <= LOW_SETTLE;
                                preset_code <= first_chord;
                                chord_low   <= first_chord;
                                timer       <= CHORD_SETTLE;
                            end else begin
                                current     <= LOW_SETTLE;
                                preset_code <= chord_start;
                                chord_low   <= chord_start;
                                timer       <= CHORD_SETTLE;
                            end
                        end

                    LOW_SETTLE:
                        if (timer == '0) begin
                            current      <= LOW_COUNT;
                            count_start  <= 1'b1;
                            count_window <= WINDOW_CHORD;
                        end else
                            timer <= timer - 13'd1;

                    LOW_COUNT:
                        if (count_done) begin
                            count_low   <= count;
                            current     <= HIGH_SETTLE;
                            preset_code <= chord_low + CHORD_SPAN;
                            timer       <= CHORD_SETTLE;
                        end

                    HIGH_SETTLE:
                        if (timer == '0) begin
                            current      <= HIGH_COUNT;
                            count_start  <= 1'b1;
                            count_window <= WINDOW_CHORD;
                        end else
                            timer <= timer - 13'd1;

                    HIGH_COUNT:
                        if (count_done) begin
                            count_high <= count;
                            current    <= SOLVE;
                        end

                    // Band move where the target lies beyond an end of the first chord's curve, and
                    // the set-up of both scans
                    SOLVE: begin
                        slope <= rise[8:0];
                        if (count_high <= count_low || rise > 16'd511) begin
                            current <= FAIL;
                        end else if (!rechorded && target_long < {1'b0, count_low, 16'd0} && chord_low == 4'd0) begin
                            if (band_found == 4'd0)
                                current <= FAIL;
                            else begin
                                band_found <= band_found - 4'd1;
                                moved_down <= 1'b1;
                                current    <= SCAN;
                            end
                        end else if (!rechorded && target_long > {1'b0, count_high, 16'd0}
                                     && chord_low == 4'd15 - CHORD_SPAN) begin
                            if (band_found == 4'd15)
                                current <= FAIL;
                            else begin
                                band_found <= band_found + 4'd1;
                                moved_up   <= 1'b1;
                                current    <= SCAN;
                            end
                        end else
                            current <= SCAN;
                        scan_step <= '0;
                    end

                    // Preset code over -16 to 31 on the chord, then trim code over 0 to 15, one a cycle
                    SCAN: begin
                        scan_step <= scan_step + 7'd1;
                        if (scan_step == 7'd0) begin
                            preset_error      <= scan_first;
                            preset_index      <= -7'sd16;
                            preset_best_error <= {1'b0, {27{1'b1}}};
                            centre_down       <= move_down;
                            centre_up         <= move_up;
                            move_error        <= move_down || moved_down ? scan_first + step_error
                                               : scan_first - step_error;
                            move_best_error   <= {1'b0, {27{1'b1}}};
                        end else if (scan_step <= 7'd48) begin
                            // 2240 / 2048 = 1 + 1/16 + 1/32
                            if (scan_step == 7'd20)
                                gain_goal <= {2'd0, product} + {6'd0, product[31:4]} + {7'd0, product[31:5]};
                            if (magnitude28(preset_error) < preset_best_error) begin
                                preset_best_error <= magnitude28(preset_error);
                                preset_best       <= preset_index;
                                preset_slow       <= preset_index > 7'sd15
                                                  || (preset_index >= 7'sd0 && preset_error > LATE_ERROR);
                            end
                            if (magnitude28(move_error) < move_best_error) begin
                                move_best_error <= magnitude28(move_error);
                                move_best       <= preset_index;
                            end
                            preset_error <= preset_error - 28'($signed({1'b0, slope}) <<< 4);
                            move_error   <= move_error - 28'($signed({1'b0, slope}) <<< 4);
                            preset_index <= preset_index + 7'sd1;
                        end else if (scan_step == 7'd49 && !rechorded
                                     && (centre_down || centre_up || moved_up || moved_down)) begin
                            // Off centre or out of reach: one band over (SOLVE has taken the
                            // band for reach), and a chord there about the lock code that the
                            // measured band step predicts, or MOVE_SHIFT codes over where the
                            // step is not known
                            if (centre_down || centre_up) begin
                                band_found <= centre_up ? band_found + 4'd1 : band_found - 4'd1;
                                moved_up   <= centre_up;
                                moved_down <= centre_down;
                            end
                            chord_low   <= move_chord;
                            preset_code <= move_chord;
                            rechorded   <= 1'b1;
                            move_high   <= 1'b0;
                            current     <= MOVE_SETTLE;
                            timer       <= CHORD_SETTLE;
                        end else if (scan_step == 7'd49) begin
                            preset_late <= preset_slow;
                            preset_code <= clamp_code(preset_best);
                        end else if (scan_step == 7'd52) begin
                            local_slope <= chord_slope > 17'd65535 ? 16'hFFFF : chord_slope[15:0];
                        end else if (scan_step < 7'd72) begin
                            gain_unit <= product;
                        end else if (scan_step == 7'd72) begin
                            gain_error      <= $signed({2'd0, gain_unit, 4'd0}) - $signed({4'd0, gain_goal});
                            gain_best_error <= {1'b0, {37{1'b1}}};
                            trim_index      <= '0;
                        end else if (trim_index != 5'd16) begin
                            if (magnitude38(gain_error) < gain_best_error) begin
                                gain_best_error <= magnitude38(gain_error);
                                trim_code       <= trim_index[3:0];
                            end
                            gain_error <= gain_error + $signed({6'd0, gain_unit});
                            trim_index <= trim_index + 5'd1;
                        end else begin
                            current <= PRESET;
                            timer   <= {1'b0, wait_preset};

                            // Outside the trim range, try once the neighbour band that puts the
                            // lock voltage on the other half of the curve, with a chord of its
                            // own about the code MOVE_SHIFT codes over, then give up
                            if (gain_low || gain_high) begin
                                current <= FAIL;
                                if (!rechorded && (retry_up || retry_down)) begin
                                    band_found  <= retry_up ? band_found + 4'd1 : band_found - 4'd1;
                                    moved_up    <= retry_up;
                                    moved_down  <= retry_down;
                                    chord_low   <= retry_chord;
                                    preset_code <= retry_chord;
                                    rechorded   <= 1'b1;
                                    move_high   <= 1'b0;
                                    current     <= MOVE_SETTLE;
                                    timer       <= CHORD_SETTLE;
                                end
                            end
                        end
                    end

                    MOVE_SETTLE:
                        if (timer == '0) begin
                            current      <= MOVE_COUNT;
                            count_start  <= 1'b1;
                            count_window <= WINDOW_MOVE;
                        end else
                            timer <= timer - 13'd1;

                    // The new band's chord, at 128 cycles a count, kept doubled as 256-cycle counts
                    MOVE_COUNT:
                        if (count_done) begin
                            if (!move_high) begin
                                count_low   <= {count[14:0], 1'b0};
                                move_high   <= 1'b1;
                                preset_code <= chord_low + CHORD_SPAN;
                                current     <= MOVE_SETTLE;
                                timer       <= CHORD_SETTLE;
                            end else begin
                                count_high <= {count[14:0], 1'b0};
                                current    <= SOLVE;
                            end
                        end

                    PRESET:
                        if (timer == '0) begin
                            current <= ACQUIRE;
                            timer   <= LOCK_TIMEOUT;
                        end else
                            timer <= timer - 13'd1;

                    // Loop closed, modulator running
                    ACQUIRE:
                        if (locked)
                            current <= RUN;
                        else if (timer == '0) begin
                            current <= FAIL;
                        end else
                            timer <= timer - 13'd1;

                    RUN:
                        if (lost && auto_relock && !manual) begin
                            current <= START;
                        end

                    FAIL:
                        cal_fail <= 1'b1;

                    default:
                        current <= OFF;
                endcase
            end
        end
    end

    function automatic logic [3:0] clamp_code(input logic signed [6:0] code);
        if (code < 0)
            return 4'd0;
        else if (code > 7'sd15)
            return 4'd15;
        else
            return code[3:0];
    endfunction

    // Low end of a chord that spans CHORD_SPAN codes about a lock code, kept within the codes
    function automatic logic [3:0] chord_about(input logic signed [6:0] code);
        logic signed [6:0] low;
        low = code - 7'(CHORD_SPAN >> 1);
        if (low < 0)
            return 4'd0;
        else if (low > 7'(15 - CHORD_SPAN))
            return 4'(15 - CHORD_SPAN);
        else
            return low[3:0];
    endfunction

    // Analog-side controls, registered so that they change cleanly
    logic calibrating, closed, searching, aligning, lock_held;
    assign aligning    = current == SCAN && scan_step >= ALIGN_STEP;
    assign closed      = current == ACQUIRE || current == RUN;
    assign calibrating = current != OFF && current != POWER && !closed;
    assign lock_held   = closed && locked;
    assign searching   = current == START || current == SEARCH_SETTLE || current == SEARCH_COUNT
                      || current == CHOOSE || current == CENTRE_SETTLE || current == CENTRE_COUNT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en         <= 1'b0;
            buf_en     <= 1'b0;
            pre_en     <= 1'b0;
            pump_en    <= 1'b0;
            run        <= 1'b0;
            align      <= 1'b0;
            late       <= 1'b0;
            track_mid  <= 1'b1;
            track_run  <= 1'b0;
            lock_armed <= 1'b0;
            band       <= MIDDLE_CODE;
            trim       <= MIDDLE_CODE;
            pre        <= MIDDLE_CODE;
        end else begin
            en         <= current != OFF;
            buf_en     <= calibrating || closed;
            pre_en     <= calibrating;
            pump_en    <= calibrating || closed;
            run        <= closed || current == PRESET || aligning;
            align      <= aligning || (current == PRESET && timer > ALIGN_STOP);
            late       <= preset_late && !manual;
            // The tracking bias is held at mid-range until lock, integrates while locked, and is
            // frozen where lock is lost in RUN, until a recalibration or a new lock
            track_run  <= track_enable && lock_held;
            track_mid  <= !track_enable || (current != RUN && !lock_held);
            lock_armed <= closed;
            band       <= searching ? band_trial : band_found;
            trim       <= trim_code;
            pre        <= preset_code;
        end
    end

    assign state = current;

endmodule
