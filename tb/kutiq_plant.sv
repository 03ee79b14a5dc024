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

    // Tracking varactor: bias range and its integrator of Vctrl less the preset voltage. The
    // tracking loop's time constant is the integrator's times Kvco / Kt, 15 us at the lowest
    // main gain here (27.7 MHz/V), over a hundred times the loop's 0.16 us. The circuit's
    // integrator is about six times slower (1411 V/s per V at tt), so the drift ramps below
    // are run against a faster tracking path than the chip has.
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

    // qvco bench, schematic, runs of commit e16b84d (GHz, and MHz/V for band 8)
    task automatic load_corner(input string corner);
        real low [0:15];
        real high [0:15];
        real slopes [0:5];
        // Kt in MHz/V at vtrack mid-range, from the QVCO grid of commit e16b84d
        real gain_track;
        if (corner == "ss_hot") begin
            low    = '{2.1125, 2.1395, 2.1665, 2.1955, 2.2230, 2.2543, 2.2856, 2.3198,
                       2.3472, 2.3839, 2.4211, 2.4615, 2.5003, 2.5446, 2.5895, 2.6390};
            high   = '{2.1520, 2.1803, 2.2086, 2.2392, 2.2683, 2.3013, 2.3345, 2.3706,
                       2.3994, 2.4384, 2.4779, 2.5207, 2.5621, 2.6099, 2.6589, 2.7120};
            slopes = '{46.7, 60.2, 69.8, 65.3, 57.1, 48.8};
            gain_track = 237.0;
        end else if (corner == "ff_cold") begin
            low    = '{2.1825, 2.2041, 2.2272, 2.2507, 2.2743, 2.2999, 2.3254, 2.3520,
                       2.3783, 2.4078, 2.4369, 2.4675, 2.4997, 2.5336, 2.5682, 2.6041};
            high   = '{2.2164, 2.2391, 2.2633, 2.2876, 2.3125, 2.3395, 2.3662, 2.3940,
                       2.4215, 2.4525, 2.4840, 2.5160, 2.5491, 2.5848, 2.6219, 2.6608};
            slopes = '{27.7, 37.5, 50.6, 59.8, 58.4, 53.8};
            gain_track = 218.0;
        end else begin
            low    = '{2.1404, 2.1651, 2.1895, 2.2151, 2.2410, 2.2691, 2.2970, 2.3268,
                       2.3542, 2.3861, 2.4192, 2.4551, 2.4902, 2.5287, 2.5677, 2.6103};
            high   = '{2.1772, 2.2030, 2.2288, 2.2558, 2.2824, 2.3120, 2.3421, 2.3739,
                       2.4022, 2.4362, 2.4705, 2.5079, 2.5449, 2.5860, 2.6278, 2.6729};
            slopes = '{37.6, 46.6, 54.0, 60.3, 64.5, 56.7};
            gain_track = 226.0;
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
