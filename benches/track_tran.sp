* track_tran: tracking integrator gain, mid preset, output range, hold droop and output noise

.param loop=0 ratio=4

* supplies
vdd vdd 0 {vdd}

* bias current, a fixed 1.8 V through 545 kOhm of res_high_po, about 2 uA like a bias block output
vbg bg 0 1.8
xrib1 bg rib 0 sky130_fd_pr__res_high_po_0p35 l=273
xrib2 rib ib 0 sky130_fd_pr__res_high_po_0p35 l=273

* vlock from the preset buffer, 1 kOhm
* CM 0.85 V, then 0.45 V and 1.20 V for the gain steps, then 0.85 V to the end
vlk vlk_src 0 ac 1 pwl(0 0.85 225u 0.85 225.1u 0.45 445u 0.45 445.1u 1.2 665u 1.2 665.1u 0.85)
xrl vlk_src vlock 0 sky130_fd_pr__res_high_po_0p69 l=1.9

* vctrl from the loop filter, 20 kOhm
* steps of +-50 mV about each vlock level, then +-0.45 V for the range, then vlock for the hold
* With loop = 1 the source follows the main loop's answer to vtrack, ratio times vtrack's
* excursion, which closes the tracking loop for the noise run.
vct vct_pwl 0 pwl(0 0.85 5u 0.85 5.1u 0.9 115u 0.9 115.1u 0.8 225u 0.8 225.1u 0.5 335u 0.5
+ 335.1u 0.4 445u 0.4 445.1u 1.25 555u 1.25 555.1u 1.15 665u 1.15 665.1u 1.3 5670u 1.3
+ 5670.1u 0.4 10680u 0.4 10680.1u 0.85)
bct vct_src 0 v = (1 - loop) * v(vct_pwl) + loop * (v(vlk_src) - ratio * (v(vtrack) - 0.85))
vam vct_src vct_m 0
xrc1 vct_m rc1 0 sky130_fd_pr__res_high_po_0p69 l=19.3
xrc2 rc1 vctrl 0 sky130_fd_pr__res_high_po_0p69 l=19.3

* vmid from a string tap, 33 kOhm
vmd vmd_src 0 0.85
xrm1 vmd_src rm1 0 sky130_fd_pr__res_high_po_0p69 l=31.5
xrm2 rm1 vmid 0 sky130_fd_pr__res_high_po_0p69 l=31.5

* run and mid through 200 Ohm, 50 ps edges
* mid to 5 us; run to 5165 us; hold; mid at 5665 us; run from 5675 us to 10175 us; hold;
* mid at 10675 us; hold from 10685 us to the end
vrn run_pwl 0 pwl(0 0 5u 0 5.00005u {vdd} 5165u {vdd} 5165.00005u 0 5675u 0 5675.00005u {vdd}
+ 10175u {vdd} 10175.00005u 0)
vmi mid_pwl 0 pwl(0 {vdd} 5u {vdd} 5.00005u 0 5665u 0 5665.00005u {vdd} 5675u {vdd}
+ 5675.00005u 0 10675u 0 10675.00005u {vdd} 10685u {vdd} 10685.00005u 0)
* The noise run holds run high and mid low.
brn run_src 0 v = (1 - loop) * v(run_pwl) + loop * v(vdd)
bmi mid_src 0 v = (1 - loop) * v(mid_pwl)
rrn run_src run 200
rmi mid_src mid 200
* logic's output pins and wire
cwrn run 0 2f
cwmi mid 0 2f

x1 vdd 0 ib vctrl vlock vmid run mid vtrack track

* tracking varactor load, twice the main varactor, wells on vtrack, gates at the tap bias
vvg vgate 0 1.04
xlv1 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xlv2 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xlv3 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xlv4 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xlv5 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xlv6 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xlv7 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xlv8 vtrack vgate vtrack vtrack sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
* wire to the QVCO
cwtr vtrack 0 50f

* Well junction of that load, apart on a copy of vtrack. The pfet model has no well diode,
* so the kit's deep-nwell junction of the same area stands in for it and is only reported.
vwell well 0 0.85
xwell 0 well sky130_fd_pr__model__parasitic__diode_ps2dn area=2400 perim=480

* KLU gives wrong noise
.options sparse
.tran 0.5u 11685u 0 0.5u

.control
set num_threads=1
run

* the undefined marker lets us refuse a figure from a meas that found nothing
let bad = -1e30
let failed = 0

* integrator gain, two windows of 50 us in each step of +-50 mV at vlock 0.45, 0.85, 1.20 V
let seg_start = vector(6)
let seg_start[0] = 5e-6
let seg_start[1] = 115e-6
let seg_start[2] = 225e-6
let seg_start[3] = 335e-6
let seg_start[4] = 445e-6
let seg_start[5] = 555e-6
let slope_a = vector(6)
let slope_b = vector(6)
foreach seg 0 1 2 3 4 5
  let ta = seg_start[$seg] + 10e-6
  let tb = ta + 50e-6
  let tc = tb + 50e-6
  let va = bad
  let vb = bad
  let vc = bad
  meas tran va find v(vtrack) at=$&ta
  meas tran vb find v(vtrack) at=$&tb
  meas tran vc find v(vtrack) at=$&tc
  if (va < -1e29) or (vb < -1e29) or (vc < -1e29)
    echo "ERROR: gain step $seg found nothing"
    let failed = 1
  end
  let slope_a[$seg] = (vb - va) / 50e-6
  let slope_b[$seg] = (vc - vb) / 50e-6
end

* gain and offset from each pair of steps, second windows
* slope = K (vctrl - vlock - Vos), so K = (s+ - s-) / 0.1 and Vos = 0.05 (s+ + s-) / (s+ - s-)
let gain_vps = vector(3)
let offset_mv = vector(3)
let gain_drift_pct = vector(3)
foreach cm 0 1 2
  let plus = 2 * $cm
  let minus = plus + 1
  let gain_vps[$cm] = (slope_b[plus] - slope_b[minus]) / 0.1
  let offset_mv[$cm] = 50 * (slope_b[plus] + slope_b[minus]) / (slope_b[plus] - slope_b[minus])
  let gain_a = (slope_a[plus] - slope_a[minus]) / 0.1
  let gain_drift_pct[$cm] = 100 * (gain_vps[$cm] / gain_a - 1)
end

* output range: plateaus at both ends in two windows, slopes across each end against mid-range
let top_a = bad
let top_b = bad
let bottom_a = bad
let bottom_b = bad
meas tran top_a avg v(vtrack) from=4965u to=5065u
meas tran top_b avg v(vtrack) from=5065u to=5165u
meas tran bottom_a avg v(vtrack) from=9975u to=10075u
meas tran bottom_b avg v(vtrack) from=10075u to=10175u
let t_up_mid1 = bad
let t_up_mid2 = bad
let t_up_top1 = bad
let t_up_top2 = bad
let t_dn_mid1 = bad
let t_dn_mid2 = bad
let t_dn_bot1 = bad
let t_dn_bot2 = bad
meas tran t_up_mid1 when v(vtrack)=0.95 rise=1 from=665u to=5165u
meas tran t_up_mid2 when v(vtrack)=1.05 rise=1 from=665u to=5165u
meas tran t_up_top1 when v(vtrack)=1.25 rise=1 from=665u to=5165u
meas tran t_up_top2 when v(vtrack)=1.35 rise=1 from=665u to=5165u
meas tran t_dn_mid1 when v(vtrack)=0.75 fall=1 from=5675u to=10175u
meas tran t_dn_mid2 when v(vtrack)=0.65 fall=1 from=5675u to=10175u
meas tran t_dn_bot1 when v(vtrack)=0.45 fall=1 from=5675u to=10175u
meas tran t_dn_bot2 when v(vtrack)=0.35 fall=1 from=5675u to=10175u
foreach name top_a top_b bottom_a bottom_b t_up_mid1 t_up_mid2 t_up_top1 t_up_top2 t_dn_mid1 t_dn_mid2 t_dn_bot1 t_dn_bot2
  let value = $name
  if value < -1e29
    echo "ERROR: meas $name found nothing"
    let failed = 1
  end
end
let top_ratio = (t_up_mid2 - t_up_mid1) / (t_up_top2 - t_up_top1)
let bottom_ratio = (t_dn_mid2 - t_dn_mid1) / (t_dn_bot2 - t_dn_bot1)

* mid preset from the top plateau (5665 us) and the bottom plateau (10675 us)
* final value over the last 2 us of the 10 us preset, settling to 5 mV of it
let mid_at = vector(2)
let mid_at[0] = 5665e-6
let mid_at[1] = 10675e-6
let settle_ns = vector(2)
let settle_end_ns = vector(2)
let mid_err_mv = vector(2)
let mid_step_mv = vector(2)
foreach end 0 1
  let ta = mid_at[$end]
  let tf1 = ta + 8e-6
  let tf2 = ta + 10e-6
  let final = bad
  let vmid_v = bad
  meas tran final avg v(vtrack) from=$&tf1 to=$&tf2
  meas tran vmid_v avg v(vmid) from=$&tf1 to=$&tf2
  let err_t = abs(v(vtrack) - final)
  let t_last = bad
  meas tran t_last when err_t=5m cross=last from=$&ta to=$&tf2
  let te1 = tf2 - 0.2e-6
  let te2 = tf2 + 4e-6
  let v_before = bad
  let v_after = bad
  meas tran v_before find v(vtrack) at=$&te1
  meas tran v_after find v(vtrack) at=$&te2
  if (final < -1e29) or (vmid_v < -1e29) or (t_last < -1e29) or (v_before < -1e29) or (v_after < -1e29)
    echo "ERROR: mid preset $end found nothing"
    let failed = 1
  end
  let t_end = bad
  if $end = 0
    meas tran t_end when v(vtrack)=1.35 fall=1 from=$&ta to=$&tf2
  else
    meas tran t_end when v(vtrack)=0.35 rise=1 from=$&ta to=$&tf2
  end
  if t_end < -1e29
    echo "ERROR: mid preset $end never crossed the range end"
    let failed = 1
  end
  let settle_ns[$end] = (t_last - ta) * 1e9
  let settle_end_ns[$end] = (t_last - t_end) * 1e9
  let mid_err_mv[$end] = (final - vmid_v) * 1e3
  let mid_step_mv[$end] = (v_after - v_before) * 1e3
end

* hold droop at the top plateau, the bottom plateau and mid-range, two windows each
let hold_at = vector(3)
let hold_at[0] = 5175e-6
let hold_at[1] = 10185e-6
let hold_at[2] = 10695e-6
let hold_len = vector(3)
let hold_len[0] = 240e-6
let hold_len[1] = 240e-6
let hold_len[2] = 490e-6
let droop_a = vector(3)
let droop_b = vector(3)
foreach place 0 1 2
  let ta = hold_at[$place]
  let tb = ta + hold_len[$place]
  let tc = tb + hold_len[$place]
  let va = bad
  let vb = bad
  let vc = bad
  meas tran va find v(vtrack) at=$&ta
  meas tran vb find v(vtrack) at=$&tb
  meas tran vc find v(vtrack) at=$&tc
  if (va < -1e29) or (vb < -1e29) or (vc < -1e29)
    echo "ERROR: hold $place found nothing"
    let failed = 1
  end
  let droop_a[$place] = (vb - va) / hold_len[$place]
  let droop_b[$place] = (vc - vb) / hold_len[$place]
end

* vctrl: steady current in run and charge at each mode change, through its 20 kOhm
let i_run = bad
meas tran i_run avg i(vam) from=65u to=115u
let q_edge = vector(3)
let edge_at = vector(3)
let edge_at[0] = 5165e-6
let edge_at[1] = 5665e-6
let edge_at[2] = 5675e-6
foreach edge 0 1 2
  let ta = edge_at[$edge] - 0.1e-6
  let tb = ta + 3e-6
  let q = bad
  meas tran q integ i(vam) from=$&ta to=$&tb
  if q < -1e29
    echo "ERROR: charge at edge $edge found nothing"
    let failed = 1
  end
  let q_edge[$edge] = q
end

* supply current in run and in mid
let idd_run = bad
let idd_mid = bad
let ib_a = bad
meas tran idd_run avg i(vdd) from=65u to=115u
meas tran idd_mid avg i(vdd) from=10683u to=10685u
meas tran ib_a avg i(vbg) from=65u to=115u
let i_well = bad
meas tran i_well avg i(vwell) from=65u to=115u

foreach name i_run idd_run idd_mid ib_a i_well
  let value = $name
  if value < -1e29
    echo "ERROR: meas $name found nothing"
    let failed = 1
  end
end

if failed
  quit 1
end

* gain in V/s per volt of vctrl - vlock, droop in V/s, which is mV/ms
let value = gain_vps[1]
echo "gain_vps = $&value"
let value = gain_vps[0]
echo "gain_low_cm_vps = $&value"
let value = gain_vps[2]
echo "gain_high_cm_vps = $&value"
let value = gain_drift_pct[1]
echo "gain_window_change_pct = $&value"
let value = vecmax(abs(gain_drift_pct))
echo "gain_window_change_max_pct = $&value"
let value = offset_mv[1]
echo "offset_mv = $&value"
let value = offset_mv[0]
echo "offset_low_cm_mv = $&value"
let value = offset_mv[2]
echo "offset_high_cm_mv = $&value"
let value = gain_vps[1] * 4 / (2 * 3.14159265)
echo "crossover_ratio4_hz = $&value"
let value = top_b
echo "range_high_reached_v = $&value"
let value = (top_b - top_a) * 1e3
echo "range_high_change_mv = $&value"
let value = bottom_b
echo "range_low_reached_v = $&value"
let value = (bottom_b - bottom_a) * 1e3
echo "range_low_change_mv = $&value"
echo "slope_ratio_top = $&top_ratio"
echo "slope_ratio_bottom = $&bottom_ratio"
let value = settle_ns[0]
echo "mid_settle_from_top_plateau_ns = $&value"
let value = settle_ns[1]
echo "mid_settle_from_bottom_plateau_ns = $&value"
let value = settle_end_ns[0]
echo "mid_settle_from_1v35_ns = $&value"
let value = settle_end_ns[1]
echo "mid_settle_from_0v35_ns = $&value"
let value = mid_err_mv[0]
echo "mid_error_from_top_mv = $&value"
let value = mid_err_mv[1]
echo "mid_error_from_bottom_mv = $&value"
let value = mid_step_mv[1]
echo "mid_release_step_mv = $&value"
let value = droop_b[0]
echo "droop_top_mv_per_ms = $&value"
let value = droop_b[0] - droop_a[0]
echo "droop_top_change_mv_per_ms = $&value"
let value = droop_b[1]
echo "droop_bottom_mv_per_ms = $&value"
let value = droop_b[1] - droop_a[1]
echo "droop_bottom_change_mv_per_ms = $&value"
let value = droop_b[2]
echo "droop_mid_mv_per_ms = $&value"
let value = droop_b[2] - droop_a[2]
echo "droop_mid_change_mv_per_ms = $&value"
let value = -i_run * 1e12
echo "vctrl_current_pa = $&value"
let value = -q_edge[0] * 1e15
echo "vctrl_charge_hold_fc = $&value"
let value = -q_edge[1] * 1e15
echo "vctrl_charge_mid_fc = $&value"
let value = -q_edge[2] * 1e15
echo "vctrl_charge_run_fc = $&value"
let value = -ib_a * 1e6
echo "ib_ua = $&value"
let value = -idd_run * 1e6
echo "idd_run_ua = $&value"
let value = -idd_mid * 1e6
echo "idd_mid_ua = $&value"
let value = (-idd_run - ib_a) * 1e6 * v(vdd)[0]
echo "power_run_uw = $&value"
let value = (-idd_mid - ib_a) * 1e6 * v(vdd)[0]
echo "power_mid_uw = $&value"
let value = -i_well * 1e9
echo "load_well_leak_na = $&value"

* output noise with the tracking loop closed through the main loop's static answer
alterparam loop=1
reset
op
let vtrack_op = v(vtrack)
echo "noise_vtrack_op_v = $&vtrack_op"
noise v(vtrack) vlk dec 10 1k 10meg
setplot noise1
let nd = onoise_spectrum * 1e9
let value = nd[0]
echo "noise_1k_nv = $&value"
let value = nd[10]
echo "noise_10k_nv = $&value"
let value = nd[20]
echo "noise_100k_nv = $&value"
let value = nd[30]
echo "noise_1m_nv = $&value"
let value = nd[40]
echo "noise_10m_nv = $&value"
setplot noise2
let value = onoise_total * 1e6
echo "noise_total_uv = $&value"
.endc
.end
