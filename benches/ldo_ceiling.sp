ldo_ceiling: QVCO regulator at the 1.52 V that the replica's ceiling allows, dropout and PSR

* supply, with ac 1 for the PSR run
vsup vdd 0 dc {vdd} ac 1

* enable through 200 Ohm, high in op, dc and ac, 50 ps edge at 20 ns in the transient
ven enx 0 dc {vdd} pwl(0 0 20n 0 20.05n {vdd})
ren enx en 200

* bias block stand-ins: 20 uA into ib, and vref at the ceiling through about 10 kOhm
iib vdd ib dc 20u
vrefx vrx 0 dc 1.52
xrref vrx vref 0 sky130_fd_pr__res_high_po_0p35 l=9

x1 vdd 0 en vref ib out ldo

* KLU gives wrong noise
.options sparse

* QVCO stand-in, load current 0 to 10 mA
* the transient steps it 0 to 7 mA in 100 ps at 3 us and back at 5 us
iload out 0 dc 0 pwl(0 0 3u 0 3.0001u 7m 5u 7m 5.0001u 0)

.control
set num_threads=1
option method=trap

* quiescent current
op
let iq_ua = -i(vsup)*1e6
set iq_ua = "$&iq_ua"

* load regulation
dc iload 0 10m 0.5m
meas dc vout_0ma find v(out) at=0
meas dc vout_7ma find v(out) at=7m
meas dc vout_10ma find v(out) at=10m
let load_reg_mv = (vout_0ma - vout_10ma)*1000
let vdrop_level = vout_10ma*0.99
set vout_0ma = "$&vout_0ma"
set vout_7ma = "$&vout_7ma"
set vout_10ma = "$&vout_10ma"
set load_reg_mv = "$&load_reg_mv"
set vdrop_level = "$&vdrop_level"

* line regulation at 7 mA
alter iload dc=7m
dc vsup 1.71 1.89 0.01
meas dc vline_lo find v(out) at=1.71
meas dc vline_hi find v(out) at=1.89
let line_reg_mv_per_v = (vline_hi - vline_lo)*1000/0.18
set line_reg_mv_per_v = "$&line_reg_mv_per_v"

* dropout at 10 mA, where the output has lost 1 percent
alter iload dc=10m
dc vsup 1.3 1.9 0.002
meas dc vin_drop find v(vdd) when v(out)=$vdrop_level rise=1
let dropout_v = vin_drop - $vdrop_level
set dropout_v = "$&dropout_v"

* PSR at 7 mA
alter iload dc=7m
ac dec 20 1k 10g
meas ac psr_100k find vdb(out) at=100k
meas ac psr_1m find vdb(out) at=1meg
meas ac psr_2g4 find vdb(out) at=2.4g
meas ac psr_peak max vdb(out)
set psr_100k = "$&psr_100k"
set psr_1m = "$&psr_1m"
set psr_2g4 = "$&psr_2g4"
set psr_peak = "$&psr_peak"

* output noise at 7 mA, the stand-in reference is quiet apart from its resistor
noise v(out) vsup lin 1 100k 100k
let noise_100k = onoise_spectrum*1e9
set noise_100k = "$&noise_100k"
noise v(out) vsup lin 1 1meg 1meg
let noise_1m = onoise_spectrum*1e9
set noise_1m = "$&noise_1m"
noise v(out) vsup lin 1 10meg 10meg
let noise_10m = onoise_spectrum*1e9
set noise_10m = "$&noise_10m"

* start-up at no load, then the 0 to 7 mA step
alter iload dc=0
tran 20p 6u 0 1n
meas tran t_en when v(en)=0.9 rise=1
meas tran vfinal avg v(out) from=2.8u to=3u
let outside = abs(v(out) - vfinal) gt 0.01*vfinal
let t_outside = time*outside
meas tran t_last_out max t_outside from=0 to=2.8u
let startup_ns = (t_last_out - t_en)*1e9
meas tran vstep_min min v(out) from=3u to=5u
meas tran vstep_end avg v(out) from=4.8u to=5u
meas tran vrel_max max v(out) from=5u to=6u
let undershoot_mv = (vfinal - vstep_min)*1000
let overshoot_mv = (vrel_max - vstep_end)*1000
let step_outside = abs(v(out) - vstep_end) gt 0.01*vstep_end
let t_step_outside = time*step_outside
meas tran t_step_last max t_step_outside from=3u to=4.8u
let step_settle_ns = (t_step_last - 3u)*1e9
set startup_ns = "$&startup_ns"
set undershoot_mv = "$&undershoot_mv"
set overshoot_mv = "$&overshoot_mv"
set step_settle_ns = "$&step_settle_ns"

* reference filter hand-over, and the output's drift between two windows after it
meas tran t_handover when v(x1.run)=0.9 rise=1
let handover_ns = (t_handover - t_en)*1e9
meas tran vwin_a avg v(out) from=2.6u to=2.8u
let startup_drift_mv = (vfinal - vwin_a)*1000
set handover_ns = "$&handover_ns"
set startup_drift_mv = "$&startup_drift_mv"

* off current, last because it changes the sources
* the bias block is disabled with the regulator, so its stand-in current goes too
alter ven dc=0
alter iib dc=0
op
let ioff_ua = -i(vsup)*1e6
set ioff_ua = "$&ioff_ua"

echo "vout_0ma_v = $vout_0ma"
echo "vout_7ma_v = $vout_7ma"
echo "vout_10ma_v = $vout_10ma"
echo "load_reg_mv = $load_reg_mv"
echo "line_reg_mv_per_v = $line_reg_mv_per_v"
echo "dropout_v = $dropout_v"
echo "psr_db_100k = $psr_100k"
echo "psr_db_1m = $psr_1m"
echo "psr_db_2g4 = $psr_2g4"
echo "psr_db_peak = $psr_peak"
echo "noise_nv_100k = $noise_100k"
echo "noise_nv_1m = $noise_1m"
echo "noise_nv_10m = $noise_10m"
echo "iq_ua = $iq_ua"
echo "ioff_ua = $ioff_ua"
echo "startup_ns = $startup_ns"
echo "step_undershoot_mv = $undershoot_mv"
echo "step_overshoot_mv = $overshoot_mv"
echo "step_settle_ns = $step_settle_ns"
echo "handover_ns = $handover_ns"
echo "startup_drift_mv = $startup_drift_mv"
.endc

.end
