* bias_dc: bandgap, output currents, start-up, and the preset driving the pump's switches and the filter

* supplies, the pump on its own so that vdd carries the bias block alone
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* enable and preset code from the logic, 50 ps edges through 200 Ohm
* code 8 from enable, then 0, 15, 0 for the worst steps, 8, a sweep of all 16 codes,
* and codes 0, 8 and 15 again with a load step on C1
ven en_src 0 pwl(0 0 100n 0 100.05n {vdd})
ren en_src en 200
vpre0 pre0_src 0 pwl(0 0 5.5u 0 5.50005u {vdd} 7u {vdd} 7.00005u 0 10.1u 0 10.10005u {vdd} 10.9u 
+ {vdd} 10.90005u 0 11.7u 0 11.70005u {vdd} 12.5u {vdd} 12.50005u 0 13.3u 0 13.30005u {vdd} 14.1u 
+ {vdd} 14.10005u 0 14.9u 0 14.90005u {vdd} 15.7u {vdd} 15.70005u 0 16.5u 0 16.50005u {vdd} 17.3u 
+ {vdd} 17.30005u 0 18.1u 0 18.10005u {vdd} 18.9u {vdd} 18.90005u 0 19.7u 0 19.70005u {vdd} 20.5u 
+ {vdd} 20.50005u 0 21.3u 0 21.30005u {vdd} 22.1u {vdd} 22.10005u 0 24.5u 0 24.50005u {vdd})
vpre1 pre1_src 0 pwl(0 0 5.5u 0 5.50005u {vdd} 7u {vdd} 7.00005u 0 10.9u 0 10.90005u {vdd} 12.5u 
+ {vdd} 12.50005u 0 14.1u 0 14.10005u {vdd} 15.7u {vdd} 15.70005u 0 17.3u 0 17.30005u {vdd} 18.9u 
+ {vdd} 18.90005u 0 20.5u 0 20.50005u {vdd} 22.1u {vdd} 22.10005u 0 24.5u 0 24.50005u {vdd})
vpre2 pre2_src 0 pwl(0 0 5.5u 0 5.50005u {vdd} 7u {vdd} 7.00005u 0 12.5u 0 12.50005u {vdd} 15.7u 
+ {vdd} 15.70005u 0 18.9u 0 18.90005u {vdd} 22.1u {vdd} 22.10005u 0 24.5u 0 24.50005u {vdd})
vpre3 pre3_src 0 pwl(0 {vdd} 4u {vdd} 4.00005u 0 5.5u 0 5.50005u {vdd} 7u {vdd} 7.00005u 0 8.5u 0 
+ 8.50005u {vdd} 9.3u {vdd} 9.30005u 0 15.7u 0 15.70005u {vdd} 22.1u {vdd} 22.10005u 0 23.3u 0 
+ 23.30005u {vdd})
rpre0 pre0_src pre0 200
rpre1 pre1_src pre1 200
rpre2 pre2_src pre2 200
rpre3 pre3_src pre3 200

x1 vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias

* receiving diodes, with ammeters
vm_ldo ib_ldo d_ldo 0
vm_div ib_div d_div 0
vm_dum ib_dum d_dum 0
vm_bufi ib_bufi d_bufi 0
vm_bufq ib_bufq d_bufq 0
vm_track ib_track d_track 0
xd_ldo d_ldo d_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_div d_div d_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dum d_dum d_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufi d_bufi d_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufq d_bufq d_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the tracking integrator's input diode, 2 uA at its 2 uA/sq
xd_track d_track d_track 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16

* the integrator's mid preset input on vmid, its gate alone as in hold, and the wire
xd_mid_in 0 vmid 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.74 ps=51.74
cwmid vmid 0 20f

* LDO reference input and its wire
cvref vref 0 0.2p

* the pump, enabled with trim code 8 and idle up and down, its preset switches closed
vm_pump ib_pump iref_pump 0
rpump_en vddp pump_en 1k
rpre_en vddp pre_en 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 vddp t3 1k
rup up 0 1k
rupb vddp upb 1k
rdn dn 0 1k
rdnb vddp dnb 1k
xpump vddp 0 iref_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp c1 pump
xfilter vcp c1 vctrl 0 loop_filter
* wire from the bias block to the pump
cwpre vpre 0 0.2p

* 20 uA load step on C1, once at codes 0, 8 and 15
iload c1 0 pwl(0 0 22.7u 0 22.75u 20u 23.3u 20u 23.35u 0 23.9u 0 23.95u 20u 24.5u 20u 24.55u 0
+ 25.1u 0 25.15u 20u 25.7u 20u)

.options method=trap
.tran 1n 25.7u

.control
set num_threads=1
run

* the undefined marker lets us refuse a figure from a meas that found nothing
let bad = -1e30
let failed = 0
let t_en = 100.05e-9

* bandgap and currents at code 8
let vref_v = bad
let idd_a = bad
meas tran vref_v avg v(vref) from=3.5u to=4u
meas tran idd_a avg i(vdd) from=3.5u to=4u
let ib_ldo_a = bad
let ib_pump_a = bad
let ib_div_a = bad
let ib_dum_a = bad
let ib_bufi_a = bad
let ib_bufq_a = bad
let ib_track_a = bad
meas tran ib_ldo_a avg i(vm_ldo) from=3.5u to=4u
meas tran ib_pump_a avg i(vm_pump) from=3.5u to=4u
meas tran ib_div_a avg i(vm_div) from=3.5u to=4u
meas tran ib_dum_a avg i(vm_dum) from=3.5u to=4u
meas tran ib_bufi_a avg i(vm_bufi) from=3.5u to=4u
meas tran ib_bufq_a avg i(vm_bufq) from=3.5u to=4u
meas tran ib_track_a avg i(vm_track) from=3.5u to=4u

* mid-range tap, in two windows, against its string tap, and its worst excursion while the
* preset mux sweeps every code
let vmid_a = bad
let vmid_b = bad
let tap17_b = bad
let vmid_high = bad
let vmid_low = bad
meas tran vmid_a avg v(vmid) from=3u to=3.5u
meas tran vmid_b avg v(vmid) from=3.5u to=4u
meas tran tap17_b avg v(x1.t17) from=3.5u to=4u
meas tran vmid_high max v(vmid) from=4u to=22.1u
meas tran vmid_low min v(vmid) from=4u to=22.1u

* start-up, last time vref was outside 1 %
let vref_error = abs(v(vref) / vref_v - 1)
let t_settle = bad
meas tran t_settle when vref_error=0.01 cross=last from=100n to=4u

* off state
let idd_off_a = bad
meas tran idd_off_a avg i(vdd) from=50n to=100n

foreach name vref_v idd_a ib_ldo_a ib_pump_a ib_div_a ib_dum_a ib_bufi_a ib_bufq_a ib_track_a vmid_a vmid_b tap17_b vmid_high vmid_low t_settle idd_off_a
  let value = $name
  if value < -1e29
    echo "ERROR: meas $name found nothing"
    let failed = 1
  end
end

* every code, read in two windows at the end of its 0.8 us
* C1 and vcp are compared with the tap the mux selects
let tap_v = vector(16)
let c1_err_mv = vector(16)
let vcp_err_mv = vector(16)
let drift_mv = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t0w = 9.3e-6 + 0.8e-6 * $code + 0.5e-6
  let t1w = t0w + 0.15e-6
  let t2w = t1w + 0.15e-6
  let tap_a = bad
  let c1_a = bad
  let c1_b = bad
  let vcp_b = bad
  meas tran tap_a avg v(x1.vsel) from=$&t1w to=$&t2w
  meas tran c1_a avg v(c1) from=$&t0w to=$&t1w
  meas tran c1_b avg v(c1) from=$&t1w to=$&t2w
  meas tran vcp_b avg v(vcp) from=$&t1w to=$&t2w
  if (tap_a < -1e29) or (c1_a < -1e29) or (c1_b < -1e29) or (vcp_b < -1e29)
    echo "ERROR: meas at code $code found nothing"
    let failed = 1
  end
  let tap_v[$code] = tap_a
  let c1_err_mv[$code] = (c1_b - tap_a) * 1e3
  let vcp_err_mv[$code] = (vcp_b - tap_a) * 1e3
  let drift_mv[$code] = (c1_b - c1_a) * 1e3
end

* settling to 5 mV of the tap after each step, C1 and vcp apart
* A node still outside 5 mV at the end of its 0.8 us reads 1500 ns.
let err_c1_t = abs(v(c1) - v(x1.vsel))
let err_vcp_t = abs(v(vcp) - v(x1.vsel))
let settle_c1_ns = vector(4)
let settle_vcp_ns = vector(4)
let step_at = vector(4)
let step_at[0] = 4e-6
let step_at[1] = 5.5e-6
let step_at[2] = 7e-6
let step_at[3] = 8.5e-6
foreach step 0 1 2 3
  let ta = step_at[$step]
  let tb = ta + 0.8e-6
  let tc = tb - 0.1e-6
  foreach node c1 vcp
    let t_last = bad
    let err_end = bad
    meas tran t_last when err_{$node}_t=5m cross=last from=$&ta to=$&tb
    meas tran err_end max err_{$node}_t from=$&tc to=$&tb
    if (t_last < -1e29) or (err_end < -1e29)
      echo "ERROR: settling of $node after step $step found nothing"
      let failed = 1
    end
    let settle_{$node}_ns[$step] = (t_last - ta) * 1e9
    if err_end > 5m
      let settle_{$node}_ns[$step] = 1500
    end
  end
end

* output resistance from the 20 uA load steps on C1
let rout_ohm = vector(3)
foreach step 0 1 2
  let ta = 22.1e-6 + 1.2e-6 * $step + 0.4e-6
  let tb = ta + 0.2e-6
  let tc = ta + 0.6e-6
  let td = tc + 0.2e-6
  let v_open = bad
  let v_loaded = bad
  meas tran v_open avg v(vpre) from=$&ta to=$&tb
  meas tran v_loaded avg v(vpre) from=$&tc to=$&td
  if (v_open < -1e29) or (v_loaded < -1e29)
    echo "ERROR: output resistance step $step found nothing"
    let failed = 1
  end
  let rout_ohm[$step] = (v_open - v_loaded) / 20u
end

if failed
  quit 1
end

let idd_ua = -idd_a * 1e6
let idd_off_ua = -idd_off_a * 1e6
let power_mw = idd_ua * 1e-3 * v(vdd)[0]
let startup_ns = (t_settle - t_en) * 1e9
let ib_ldo_ua = ib_ldo_a * 1e6
let ib_pump_ua = ib_pump_a * 1e6
let ib_div_ua = ib_div_a * 1e6
let ib_dum_ua = ib_dum_a * 1e6
let ib_bufi_ua = ib_bufi_a * 1e6
let ib_bufq_ua = ib_bufq_a * 1e6
let ib_track_ua = ib_track_a * 1e6
let vmid_change_mv = (vmid_b - vmid_a) * 1e3
let vmid_error_mv = (vmid_b - tap17_b) * 1e3
let excursion = vector(2)
let excursion[0] = vmid_high - vmid_b
let excursion[1] = vmid_b - vmid_low
let vmid_excursion_mv = vecmax(excursion) * 1e3
echo "vref_v = $&vref_v"
echo "ib_ldo_ua = $&ib_ldo_ua"
echo "ib_pump_ua = $&ib_pump_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_dum_ua = $&ib_dum_ua"
echo "ib_bufi_ua = $&ib_bufi_ua"
echo "ib_bufq_ua = $&ib_bufq_ua"
echo "ib_track_ua = $&ib_track_ua"
echo "vmid_v = $&vmid_b"
echo "vmid_change_mv = $&vmid_change_mv"
echo "vmid_error_mv = $&vmid_error_mv"
echo "vmid_excursion_mv = $&vmid_excursion_mv"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
echo "idd_off_ua = $&idd_off_ua"
echo "startup_ns = $&startup_ns"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = tap_v[$code]
  echo "tap_v_$code = $&value"
  let value = c1_err_mv[$code]
  echo "c1_error_mv_$code = $&value"
  let value = vcp_err_mv[$code]
  echo "vcp_error_mv_$code = $&value"
  let value = drift_mv[$code]
  echo "c1_drift_mv_$code = $&value"
end
let value = vecmax(abs(c1_err_mv))
echo "c1_error_max_mv = $&value"
let value = vecmax(abs(vcp_err_mv))
echo "vcp_error_max_mv = $&value"
let value = vecmax(abs(drift_mv))
echo "c1_drift_max_mv = $&value"
foreach node c1 vcp
  let value = settle_{$node}_ns[0]
  echo "settle_{$node}_8_to_0_ns = $&value"
  let value = settle_{$node}_ns[1]
  echo "settle_{$node}_0_to_15_ns = $&value"
  let value = settle_{$node}_ns[2]
  echo "settle_{$node}_15_to_0_ns = $&value"
  let value = settle_{$node}_ns[3]
  echo "settle_{$node}_0_to_8_ns = $&value"
end
let value = rout_ohm[0]
echo "rout_code0_ohm = $&value"
let value = rout_ohm[1]
echo "rout_code8_ohm = $&value"
let value = rout_ohm[2]
echo "rout_code15_ohm = $&value"
.endc
.end
