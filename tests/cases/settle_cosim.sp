Settle library cosimulation at N = 24.37, 200 div cycles

* div at 100 MHz from 2 ns; reset pulsed and run raised as the loop benches do
vdiv div 0 pulse(0 1.8 2n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 1.8 0.5n 1.8 0.55n 0 1.5n 0 1.55n 1.8)
vrun run 0 pwl(0 0 25n 0 25.05n 1.8)
vpreset preset 0 0

* Logic levels
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
.model one d_pullup
.model zero d_pulldown
abridge_in [div rst_n run preset] [div_q rst_n_q run_q preset_q] to_digital
ahigh hi one
alow lo zero

* Modulator and divider model
* The library is named relative to the working folder, so this deck runs from the project
* root. A test that runs it elsewhere replaces the path with an absolute one.
* Inputs MSB first: div rst_n run dither sel_lo sel_hi int_sel, frac 0x5EB8, band 8,
* trim 8, preset
.model settle d_cosim simulation="build/cosim/settle_cosim.so" delay=300p
asettle [div_q rst_n_q run_q lo lo lo hi
+        lo hi lo hi hi hi hi lo hi lo hi hi hi lo lo lo
+        hi lo lo lo hi lo lo lo preset_q]
+       [p3 p2 p1 p0 b3 b2 b1 b0 t3 t2 t1 t0 pump_en pre_en sel_lo sel_hi
+        thr14 thr13 thr12 thr11 thr10 thr9 thr8 thr7
+        thr6 thr5 thr4 thr3 thr2 thr1 thr0] settle

* Threshold 3 ns late, as in the settling run
.model threshold_delay d_buffer rise_delay=3n fall_delay=3n
adelay14 thr14 late14 threshold_delay
adelay13 thr13 late13 threshold_delay
adelay12 thr12 late12 threshold_delay
adelay11 thr11 late11 threshold_delay
adelay10 thr10 late10 threshold_delay
adelay9 thr9 late9 threshold_delay
adelay8 thr8 late8 threshold_delay
adelay7 thr7 late7 threshold_delay
adelay6 thr6 late6 threshold_delay
adelay5 thr5 late5 threshold_delay
adelay4 thr4 late4 threshold_delay
adelay3 thr3 late3 threshold_delay
adelay2 thr2 late2 threshold_delay
adelay1 thr1 late1 threshold_delay
adelay0 thr0 late0 threshold_delay
abridge_out [p3 p2 p1 p0
+            late14 late13 late12 late11 late10 late9 late8 late7
+            late6 late5 late4 late3 late2 late1 late0]
+           [p3_a p2_a p1_a p0_a
+            thr14_a thr13_a thr12_a thr11_a thr10_a thr9_a thr8_a thr7_a
+            thr6_a thr5_a thr4_a thr3_a thr2_a thr1_a thr0_a] to_analog

.control
set num_threads=1
tran 10p 2.04u 0 200p

* P and threshold 7 ns after each edge, from the last edge before run
let code = v(p3_a) * 8 + v(p2_a) * 4 + v(p1_a) * 2 + v(p0_a)
let threshold = v(thr14_a) * 16384 + v(thr13_a) * 8192 + v(thr12_a) * 4096 + v(thr11_a) * 2048 + v(thr10_a) * 1024
let threshold = threshold + v(thr9_a) * 512 + v(thr8_a) * 256 + v(thr7_a) * 128 + v(thr6_a) * 64 + v(thr5_a) * 32
let threshold = threshold + v(thr4_a) * 16 + v(thr3_a) * 8 + v(thr2_a) * 4 + v(thr1_a) * 2 + v(thr0_a) * 1
let failed = 0
let cycle = 0
while cycle <= 200
  let when = 29n + cycle * 10n
  let sample = -1
  let level = -1
  meas tran sample find code at=$&when
  meas tran level find threshold at=$&when
  if sample < -0.5 or level < -0.5
    let failed = failed + 1
  else
    echo p_$&cycle = $&sample
    echo threshold_$&cycle = $&level
  end
  let cycle = cycle + 1
end
echo meas_failures = $&failed
quit
.endc
.end
