* bias_dc: bandgap, presets, output currents and start-up of the bias block

* supply and controls
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 100n 0 100.05n {vdd})
vlo lo_src 0 pwl(0 0 5.5u 0 5.50005u {vdd} 9.5u {vdd} 9.50005u 0)
vhi hi_src 0 pwl(0 0 9.5u 0 9.50005u {vdd})
ren en_src en 200
rlo lo_src sel_lo 200
rhi hi_src sel_hi 200

x1 vdd 0 en sel_lo sel_hi vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq bias

* receiving diodes, with ammeters
vm_ldo ib_ldo d_ldo 0
vm_pump ib_pump d_pump 0
vm_div ib_div d_div 0
vm_dum ib_dum d_dum 0
vm_bufi ib_bufi d_bufi 0
vm_bufq ib_bufq d_bufq 0
xd_ldo d_ldo d_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pump d_pump d_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_div d_div d_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dum d_dum d_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufi d_bufi d_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufq d_bufq d_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LDO reference input and its wire
cvref vref 0 0.2p

* pump preset switch, held closed, into C1
xsw_n vpre vdd c1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_p vpre 0 c1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvpre vpre 0 0.2p
cc1 c1 0 100p

* 20 uA load step on the preset, once at each level
iload c1 0 pwl(0 0 4u 0 4.05u 20u 5u 20u 5.05u 0 8u 0 8.05u 20u 9u 20u 9.05u 0 12.5u 0 12.55u 20u 13.5u 20u 13.55u 0)

.options method=trap
.tran 2n 13.5u

.control
set num_threads=1
run

* the undefined marker lets us refuse a figure from a meas that found nothing
let bad = -1e30
let t_en = 100.05e-9

* mid preset, steady state
let vref_v = bad
let vpre_mid_v = bad
let idd_a = bad
meas tran vref_v avg v(vref) from=3.5u to=4u
meas tran vpre_mid_v avg v(vpre) from=3.5u to=4u
meas tran idd_a avg i(vdd) from=3.5u to=4u
let ib_ldo_a = bad
let ib_pump_a = bad
let ib_div_a = bad
let ib_dum_a = bad
let ib_bufi_a = bad
let ib_bufq_a = bad
meas tran ib_ldo_a avg i(vm_ldo) from=3.5u to=4u
meas tran ib_pump_a avg i(vm_pump) from=3.5u to=4u
meas tran ib_div_a avg i(vm_div) from=3.5u to=4u
meas tran ib_dum_a avg i(vm_dum) from=3.5u to=4u
meas tran ib_bufi_a avg i(vm_bufi) from=3.5u to=4u
meas tran ib_bufq_a avg i(vm_bufq) from=3.5u to=4u

* start-up, last time vref was outside 1 %
let vref_error = abs(v(vref) / vref_v - 1)
let t_settle = bad
meas tran t_settle when vref_error=0.01 cross=last from=100n to=4u
let startup_ns = (t_settle - t_en) * 1e9

* low and high presets
let vpre_lo_v = bad
let vpre_hi_v = bad
meas tran vpre_lo_v avg v(vpre) from=7.5u to=8u
meas tran vpre_hi_v avg v(vpre) from=12u to=12.5u

* preset settling to 4 mV after each select edge
let vpre_lo_error = abs(v(vpre) - vpre_lo_v)
let vpre_hi_error = abs(v(vpre) - vpre_hi_v)
let t_lo = bad
let t_hi = bad
meas tran t_lo when vpre_lo_error=4m cross=last from=5.5u to=7.5u
meas tran t_hi when vpre_hi_error=4m cross=last from=9.5u to=12u
let settle_mid_lo_ns = (t_lo - 5.50005u) * 1e9
let settle_lo_hi_ns = (t_hi - 9.50005u) * 1e9

* output resistance from the 20 uA load steps
let v_mid_loaded = bad
let v_lo_loaded = bad
let v_hi_loaded = bad
meas tran v_mid_loaded avg v(vpre) from=4.8u to=5u
meas tran v_lo_loaded avg v(vpre) from=8.8u to=9u
meas tran v_hi_loaded avg v(vpre) from=13.3u to=13.5u
let rout_mid_ohm = (vpre_mid_v - v_mid_loaded) / 20u
let rout_lo_ohm = (vpre_lo_v - v_lo_loaded) / 20u
let rout_hi_ohm = (vpre_hi_v - v_hi_loaded) / 20u

* off state
let idd_off_a = bad
meas tran idd_off_a avg i(vdd) from=50n to=100n

let failed = 0
foreach name vref_v vpre_mid_v idd_a ib_ldo_a ib_pump_a ib_div_a ib_dum_a ib_bufi_a ib_bufq_a t_settle vpre_lo_v vpre_hi_v t_lo t_hi v_mid_loaded v_lo_loaded v_hi_loaded idd_off_a
  let value = $name
  if value < -1e29
    echo "ERROR: meas $name found nothing"
    let failed = 1
  end
end
if failed
  quit 1
end

let idd_ua = -idd_a * 1e6
let idd_off_ua = -idd_off_a * 1e6
let power_mw = idd_ua * 1e-3 * v(vdd)[0]
let ib_ldo_ua = ib_ldo_a * 1e6
let ib_pump_ua = ib_pump_a * 1e6
let ib_div_ua = ib_div_a * 1e6
let ib_dum_ua = ib_dum_a * 1e6
let ib_bufi_ua = ib_bufi_a * 1e6
let ib_bufq_ua = ib_bufq_a * 1e6
echo "vref_v = $&vref_v"
echo "vpre_lo_v = $&vpre_lo_v"
echo "vpre_mid_v = $&vpre_mid_v"
echo "vpre_hi_v = $&vpre_hi_v"
echo "ib_ldo_ua = $&ib_ldo_ua"
echo "ib_pump_ua = $&ib_pump_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_dum_ua = $&ib_dum_ua"
echo "ib_bufi_ua = $&ib_bufi_ua"
echo "ib_bufq_ua = $&ib_bufq_ua"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
echo "idd_off_ua = $&idd_off_ua"
echo "startup_ns = $&startup_ns"
echo "settle_mid_lo_ns = $&settle_mid_lo_ns"
echo "settle_lo_hi_ns = $&settle_lo_hi_ns"
echo "rout_lo_ohm = $&rout_lo_ohm"
echo "rout_mid_ohm = $&rout_mid_ohm"
echo "rout_hi_ohm = $&rout_hi_ohm"
.endc
.end
