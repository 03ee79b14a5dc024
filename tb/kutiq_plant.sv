// Plant of kutiq_ctrl: QVCO from the fitted f(band, Vctrl) with its tracking varactor and a
// drift term, preset buffer, pump and filter, the divider, a tri-state PFD with its wide flag,
// and calcnt
`timescale 1ps / 1ps

module kutiq_plant (
    input  logic       ref_clk,
    input  logic [3:0] p,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic [3:0] pre,
    input  logic       pump_en,
    input  logic       pre_en,
    input  logic       track_mid,
    input  logic       track_run,
    input  logic       en,
    input  logic       gate,
    input  logic       clr,
    output logic       div_clk,
    output logic       wide,
    output logic [7:0] q,
    output logic       ovf
);

    // Loop constants
    localparam real R1          = 20.0e3;
    localparam real C_TOTAL     = 103.0e-12;
    localparam real PRESET_TAU  = 0.2e-6;
    localparam real WIDE_LIMIT  = 1.5e-9;
    localparam real STEP        = 250.0e-12;
    localparam real V_MIN       = 0.2;
    localparam real V_MAX       = 1.5;

    // Tracking varactor, with no circuit yet: bias range and its integrator of Vctrl less the
    // preset voltage. The tracking loop's time constant is the integrator's times Kvco / Kt,
    // 19 us at the lowest main gain here (31 MHz/V), over a hundred times the loop's 0.16 us.
    localparam real TRACK_MID   = 0.85;
    localparam real TRACK_LOW   = 0.35;
    localparam real TRACK_HIGH  = 1.35;
    localparam real TRACK_TIME  = 120.0e-6;

    // Tables: band ends at 0.40 and 1.30 V and the middle band's slope in six 0.15 V segments
    real f_low [0:15];
    real f_high [0:15];
    real segment [0:5];
    real shape [0:6];
    real frequency_scale = 1.0;
    real kvco_scale = 1.0;
    real track_gain = 200.0e6;
    real vtrack = TRACK_MID;
    // Fractional frequency drift of the tank, set by the testbench
    real drift = 0.0;

    // qvco bench, schematic, CI run of commit 21dd541 (GHz, and MHz/V for band 8)
    task automatic load_corner(input string corner);
        real low [0:15];
        real high [0:15];
        real slopes [0:5];
        // Kt in MHz/V, 200 at every corner until the tracking varactor is measured
        real gain_track;
        if (corner == "ss_hot") begin
            low    = '{2.1810, 2.2020, 2.2227, 2.2449, 2.2665, 2.2901, 2.3135, 2.3385,
                       2.3608, 2.3875, 2.4142, 2.4426, 2.4708, 2.5013, 2.5321, 2.5648};
            high   = '{2.2173, 2.2391, 2.2608, 2.2839, 2.3065, 2.3309, 2.3554, 2.3816,
                       2.4050, 2.4327, 2.4606, 2.4905, 2.5200, 2.5518, 2.5840, 2.6185};
            slopes = '{65.0, 71.9, 65.1, 52.8, 32.9, 6.5};
            gain_track = 200.0;
        end else if (corner == "ff_cold") begin
            low    = '{2.2655, 2.2836, 2.3018, 2.3208, 2.3405, 2.3605, 2.3807, 2.4017,
                       2.4229, 2.4451, 2.4676, 2.4911, 2.5157, 2.5405, 2.5658, 2.5922};
            high   = '{2.3047, 2.3237, 2.3428, 2.3628, 2.3835, 2.4045, 2.4258, 2.4478,
                       2.4702, 2.4936, 2.5174, 2.5421, 2.5681, 2.5944, 2.6213, 2.6493};
            slopes = '{32.6, 53.7, 64.7, 62.4, 56.0, 45.9};
            gain_track = 200.0;
        end else begin
            low    = '{2.2201, 2.2397, 2.2592, 2.2799, 2.3005, 2.3223, 2.3441, 2.3672,
                       2.3888, 2.4133, 2.4378, 2.4638, 2.4900, 2.5178, 2.5456, 2.5754};
            high   = '{2.2595, 2.2801, 2.3005, 2.3221, 2.3438, 2.3667, 2.3895, 2.4138,
                       2.4366, 2.4624, 2.4882, 2.5156, 2.5433, 2.5727, 2.6021, 2.6336};
            slopes = '{48.5, 64.3, 66.2, 59.2, 49.2, 31.0};
            gain_track = 200.0;
        end
        track_gain = gain_track * 1.0e6;
        for (int i = 0; i < 16; i++) begin
            f_low[i]  = low[i] * 1.0e9;
            f_high[i] = high[i] * 1.0e9;
        end
        for (int i = 0; i < 6; i++)
            segment[i] = slopes[i];
        shape[0] = 0.0;
        for (int i = 0; i < 6; i++)
            shape[i + 1] = shape[i] + segment[i] * 0.15;
        for (int i = 1; i < 7; i++)
            shape[i] = shape[i] / shape[6];
    endtask

    // Fraction of the band's span at v, extended past the window with the end slopes
    function automatic real span_fraction(input real v);
        real position;
        int  index;
        position = (v - 0.40) / 0.15;
        index = position < 0.0 ? 0 : (position >= 6.0 ? 5 : int'($floor(position)));
        return shape[index] + (shape[index + 1] - shape[index]) * (position - index);
    endfunction

    function automatic real frequency(input int code, input real v);
        real middle, value, clamped;
        clamped = v < V_MIN ? V_MIN : (v > V_MAX ? V_MAX : v);
        middle  = f_low[code] + (f_high[code] - f_low[code]) * span_fraction(0.85);
        value   = f_low[code] + (f_high[code] - f_low[code]) * span_fraction(clamped);
        return (middle + (value - middle) * kvco_scale) * frequency_scale;
    endfunction

    function automatic real gain(input int code, input real v);
        return (frequency(code, v + 1.0e-3) - frequency(code, v - 1.0e-3)) / 2.0e-3;
    endfunction

    // Loop state
    real vc1 = 0.0;
    real vco_phase = 0.0;
    real total_phase = 0.0;
    real last_time = 0.0;
    real modulus = 26.0;
    logic up = 1'b0, down = 1'b0;
    real up_time, down_time;
    real widest = 0.0;

    function automatic real now();
        return $realtime * 1.0e-12;
    endfunction

    function automatic real pump_current();
        if (!pump_en || pre_en)
            return 0.0;
        return (16.0 + trim) * 5.0e-6 * ((up ? 1.0 : 0.0) - (down ? 1.0 : 0.0));
    endfunction

    // Oscillator with the drift and the tracking varactor, and the pump's step through R1
    function automatic real rate_now(input real current);
        if (!en)
            return 0.0;
        return frequency(band, vc1) * (1.0 + drift) + track_gain * (vtrack - TRACK_MID)
             + gain(band, vc1) * R1 * current;
    endfunction

    task automatic advance();
        real dt, current, rate;
        dt = now() - last_time;
        if (dt <= 0.0)
            return;
        current = pump_current();
        rate = rate_now(current);
        if (track_mid)
            vtrack = TRACK_MID;
        else if (track_run)
            vtrack = vtrack + (vc1 - (0.45 + 0.05 * pre)) * dt / TRACK_TIME;
        vtrack = vtrack < TRACK_LOW ? TRACK_LOW : (vtrack > TRACK_HIGH ? TRACK_HIGH : vtrack);
        if (pre_en)
            vc1 = vc1 + (0.45 + 0.05 * pre - vc1) * (1.0 - $exp(-dt / PRESET_TAU));
        else
            vc1 = vc1 + current * dt / C_TOTAL;
        vc1 = vc1 < 0.0 ? 0.0 : (vc1 > 1.8 ? 1.8 : vc1);
        vco_phase   = vco_phase + rate * dt;
        total_phase = total_phase + rate * dt;
        last_time   = now();
    endtask

    // Phase step of the oscillator, in its cycles
    task automatic kick(input real cycles);
        advance();
        vco_phase   = vco_phase + cycles;
        total_phase = total_phase + cycles;
    endtask

    function automatic real vctrl();
        return vc1;
    endfunction

    // Tri-state PFD
    always @(posedge ref_clk) begin
        advance();
        if (down) begin
            down = 1'b0;
            widest = widest > now() - down_time ? widest : now() - down_time;
        end else if (!up) begin
            up = 1'b1;
            up_time = now();
        end
    end

    task automatic divider_edge();
        if (up) begin
            up = 1'b0;
            widest = widest > now() - up_time ? widest : now() - up_time;
        end else if (!down) begin
            down = 1'b1;
            down_time = now();
        end
    endtask

    // Wide flag, settled 2 ns after each reference edge and held for the cycle
    always @(posedge ref_clk) begin
        #2000;
        advance();
        wide <= widest > WIDE_LIMIT || (up && now() - up_time > WIDE_LIMIT)
             || (down && now() - down_time > WIDE_LIMIT);
        widest = 0.0;
    end

    // Oscillator and divider
    initial begin
        div_clk = 1'b0;
        wide = 1'b0;
        forever begin
            real rate, remaining;
            advance();
            rate = rate_now(pump_current());
            remaining = modulus - vco_phase < 0.0 ? 0.0 : modulus - vco_phase;
            if (rate > 0.0 && remaining / rate <= STEP) begin
                #(remaining / rate * 1.0e12);
                advance();
                vco_phase = vco_phase - modulus;
                // The cells sample their P bits before div rises, so the period that starts
                // here uses the P set after the previous edge, read before the flops update
                modulus = 16.0 + p;
                div_clk = 1'b1;
                divider_edge();
                #(modulus / rate * 0.5e12);
                div_clk = 1'b0;
            end else
                #(STEP * 1.0e12);
        end
    end

    // calcnt: fvco/2 counted while the gate is open, ovf toggling at each wrap of q
    real gate_phase;
    int  wraps_sent;

    initial begin
        q = '0;
        ovf = 1'b0;
    end

    always @(posedge clr)
        q <= '0;

    always @(posedge gate) begin
        advance();
        gate_phase = total_phase;
        wraps_sent = 0;
        while (gate) begin
            int counted;
            #(STEP * 1.0e12);
            if (!gate)
                break;
            advance();
            counted = int'($floor((total_phase - gate_phase) / 2.0));
            while (wraps_sent < counted / 256) begin
                ovf = ~ovf;
                wraps_sent++;
            end
        end
    end

    always @(negedge gate) begin
        int counted;
        advance();
        counted = int'($floor((total_phase - gate_phase) / 2.0));
        #100;
        while (wraps_sent < counted / 256) begin
            ovf = ~ovf;
            wraps_sent++;
        end
        q = counted[7:0];
    end

endmodule
