MASH 1-1 cosimulation at N = 24.37, 200 div_clk cycles

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.temp 27

vvdd vdd 0 {vdd}
vvss vss 0 0

* div_clk at 100 MHz, first rising edge at 2 ns
vdiv div_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xrdiv div_src div 0 sky130_fd_pr__res_high_po_5p73 l=3
cdiv div 0 20f $ wire

* Reset released between the third and fourth edges
vrst rst_src 0 pwl(0 0 25n 0 25.05n {vdd})
xrrst rst_src rst_n 0 sky130_fd_pr__res_high_po_5p73 l=3

* Logic levels
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model one d_pullup
.model zero d_pulldown
abridge_in [div rst_n] [div_q rst_n_q] to_digital
ahigh hi one
alow lo zero

* Modulator and presets
* The Icarus image is named relative to the working folder, so this deck runs from the
* project root. A bench that runs it elsewhere replaces the path with an absolute one.
* The output delay stands in for a kit flip-flop's clock-to-output at tt.
.model mash11 d_cosim simulation="ivlng" sim_args=["build/cosim/mash11_cosim.vvp"] delay=300p
* Inputs MSB first: div_clk rst_n run dither int_sel, frac 0x5EB8, band 8, trim 8, preset
amash [div_q rst_n_q hi lo hi
+      lo hi lo hi hi hi hi lo hi lo hi hi hi lo lo lo
+      hi lo lo lo hi lo lo lo lo]
+     [p3_q p2_q p1_q p0_q b3_q b2_q b1_q b0_q t3_q t2_q t1_q t0_q
+      pump_en_q pre_en_q bias_en_q buf_en_q cal_gate_q cal_clr_q] mash11

abridge_out [p3_q p2_q p1_q p0_q b3_q b2_q b1_q b0_q t3_q t2_q t1_q t0_q
+            pump_en_q pre_en_q bias_en_q buf_en_q cal_gate_q cal_clr_q]
+           [p3_a p2_a p1_a p0_a b3_a b2_a b1_a b0_a t3_a t2_a t1_a t0_a
+            pump_en_a pre_en_a bias_en_a buf_en_a cal_gate_a cal_clr_a] to_analog

* Output drivers
xbp3 p3_a vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xbp2 p2_a vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp1 p1_a vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp0 p0_a vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xbpump pump_en_a vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2
xbpre pre_en_a vss vss vdd vdd pre_en sky130_fd_sc_hd__buf_2

* Loads
cp3 p3 0 10f $ wire
cp2 p2 0 10f $ wire
cp1 p1 0 10f $ wire
cp0 p0 0 10f $ wire
cpump pump_en 0 10f $ wire
cpre pre_en 0 10f $ wire

.options method=trap

.control
set num_threads=1
tran 10p 2.04u 0 200p

* P after each edge, read 5 ns later
let code = (v(p3) gt 0.9) * 8 + (v(p2) gt 0.9) * 4 + (v(p1) gt 0.9) * 2 + (v(p0) gt 0.9)
let failed = 0
let cycle = 1
while cycle <= 200
  let when = 27n + cycle * 10n
  let sample = -1
  meas tran sample find code at=$&when
  if sample < -0.5
    let failed = failed + 1
  else
    echo p_$&cycle = $&sample
  end
  let cycle = cycle + 1
end

* Latency from the div_clk edge to P settled
let first_edge = -1
let first_rise = -1
let first_fall = -1
meas tran first_edge when v(div)=0.9 rise=1
meas tran first_rise when v(p0)=1.62 rise=1
meas tran first_fall when v(p0)=0.18 fall=1
if first_edge < 0 or first_rise < 0 or first_fall < 0
  let failed = failed + 1
else
  let latency_rise = first_rise - first_edge - 10n * floor((first_rise - first_edge) / 10n)
  let latency_fall = first_fall - first_edge - 10n * floor((first_fall - first_edge) / 10n)
  echo latency_rise = $&latency_rise
  echo latency_fall = $&latency_fall
end
* Output driver power
let supply = 1
meas tran supply avg i(vvdd) from=32n to=2.032u
if supply > 0
  let failed = failed + 1
else
  let buffer_power = -supply * mean(v(vdd))
  echo buffer_power = $&buffer_power
end
echo meas_failures = $&failed
quit
.endc
.end
