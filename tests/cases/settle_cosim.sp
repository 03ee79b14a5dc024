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
* Inputs MSB first: div rst_n run dither int_sel, frac 0x5EB8, band 8, trim 8, preset
.model settle d_cosim simulation="build/cosim/settle_cosim.so" delay=300p
asettle [div_q rst_n_q run_q lo hi
+        lo hi lo hi hi hi hi lo hi lo hi hi hi lo lo lo
+        hi lo lo lo hi lo lo lo preset_q]
+       [p3 p2 p1 p0 b3 b2 b1 b0 t3 t2 t1 t0 pump_en pre_en
+        threshold14 threshold13 threshold12 threshold11 threshold10 threshold9 threshold8 threshold7
+        threshold6 threshold5 threshold4 threshold3 threshold2 threshold1 threshold0] settle

* Threshold 3 ns late, as in the settling run
.model threshold_delay d_buffer rise_delay=3n fall_delay=3n
adelay14 threshold14 threshold14_late threshold_delay
adelay13 threshold13 threshold13_late threshold_delay
adelay12 threshold12 threshold12_late threshold_delay
adelay11 threshold11 threshold11_late threshold_delay
adelay10 threshold10 threshold10_late threshold_delay
adelay9 threshold9 threshold9_late threshold_delay
adelay8 threshold8 threshold8_late threshold_delay
adelay7 threshold7 threshold7_late threshold_delay
adelay6 threshold6 threshold6_late threshold_delay
adelay5 threshold5 threshold5_late threshold_delay
adelay4 threshold4 threshold4_late threshold_delay
adelay3 threshold3 threshold3_late threshold_delay
adelay2 threshold2 threshold2_late threshold_delay
adelay1 threshold1 threshold1_late threshold_delay
adelay0 threshold0 threshold0_late threshold_delay
abridge_out [p3 p2 p1 p0
+            threshold14_late threshold13_late threshold12_late threshold11_late threshold10_late threshold9_late threshold8_late threshold7_late
+            threshold6_late threshold5_late threshold4_late threshold3_late threshold2_late threshold1_late threshold0_late]
+           [p3_a p2_a p1_a p0_a
+            threshold14_a threshold13_a threshold12_a threshold11_a threshold10_a threshold9_a threshold8_a threshold7_a
+            threshold6_a threshold5_a threshold4_a threshold3_a threshold2_a threshold1_a threshold0_a] to_analog

.control
set num_threads=1
tran 10p 2.04u 0 200p

* P and threshold 7 ns after each edge, from the last edge before run
let code = v(p3_a) * 8 + v(p2_a) * 4 + v(p1_a) * 2 + v(p0_a)
let threshold = v(threshold14_a) * 16384 + v(threshold13_a) * 8192 + v(threshold12_a) * 4096 + v(threshold11_a) * 2048 + v(threshold10_a) * 1024
let threshold = threshold + v(threshold9_a) * 512 + v(threshold8_a) * 256 + v(threshold7_a) * 128 + v(threshold6_a) * 64 + v(threshold5_a) * 32
let threshold = threshold + v(threshold4_a) * 16 + v(threshold3_a) * 8 + v(threshold2_a) * 4 + v(threshold1_a) * 2 + v(threshold0_a) * 1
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
