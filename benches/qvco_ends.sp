Kutiq QVCO band ends bench: every band at both window ends, the gain of bands 0, 8 and 15, and the tracking reach

.include spice/coil.spice

* supplies
vdd vdd 0 {vdd}

* bias block and regulator, so vdd_vco comes from the replica at this corner; the bias
* block's other currents end in diodes
ven en 0 {vdd}
xbias vdd 0 en 0 0 0 0 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias
xd_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_track ib_track ib_track 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xldo vdd 0 en vref ib_ldo vdd_reg ldo
* ammeter of the cores' supply current
vvco vdd_vco vdd_reg 0

* control voltage, tracking bias and band code, each through a source resistor
vctl ctl 0 0.85
rctl ctl vctrl 1k
vtrk trk 0 0.85
rtrk trk vtrack 10k
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
vb3 bit3 0 0
rb0 bit0 b0 500
rb1 bit1 b1 500
rb2 bit2 b2 500
rb3 bit3 b3 500

x1 vdd vdd_vco 0 vctrl vtrack b0 b1 b2 b3 ip in qp qn vvar_a vvar_b vvar_t qvco

* coils
xli ip in 0 coil q={coil_q}
xlq qp qn 0 coil q={coil_q}

* wire and input load per tank node, buffer plus one divider stage
cldip ip 0 20f
cldin in 0 20f
cldqp qp 0 20f
cldqn qn 0 20f

* small kick on the I tank only
.ic v(ip)=0.70 v(in)=0.65

.control
set num_threads=1
option method=trap
op
let vdd_level = v(vdd)
set vdd_text = "$&vdd_level"

* the cases live in the const plot, so they outlast each tran plot
setplot const

* Every band at 0.40 and 1.30 V, then bands 0, 8 and 15 at 0.70 and 1.00 V, then band 8 at
* 0.85 V with vtrack at mid-range and at both ends of its range
let count = 41
let cases_band = vector(41)
let cases_vctrl = vector(41)
let cases_vtrack = vector(41) * 0 + 0.85
let k = 0
while k < 16
  let cases_band[2*k] = k
  let cases_band[2*k + 1] = k
  let cases_vctrl[2*k] = 0.40
  let cases_vctrl[2*k + 1] = 1.30
  let k = k + 1
end
let k = 0
while k < 6
  let cases_band[32 + k] = (k ge 4)*15 + (k ge 2)*(k lt 4)*8
  let cases_vctrl[32 + k] = 0.70 + 0.30*(k - 2*floor(k/2))
  let k = k + 1
end
let cases_band[38] = 8
let cases_band[39] = 8
let cases_band[40] = 8
let cases_vctrl[38] = 0.85
let cases_vctrl[39] = 0.85
let cases_vctrl[40] = 0.85
let cases_vtrack[39] = 0.35
let cases_vtrack[40] = 1.35

* Each point runs 12 ns from the operating point at 12 ps steps, which read the tank about
* 0.3% slow. The frequency is read over 6 periods from 4.5 ns and again from 8.25 ns, so
* every point shows its change, and the swing over the last window.
let k = 0
while k < count
  let band = cases_band[k]
  let level = $vdd_text
  let bit0 = level*(band - 2*floor(band/2))
  let bit1 = level*(floor(band/2) - 2*floor(band/4))
  let bit2 = level*(floor(band/4) - 2*floor(band/8))
  let bit3 = level*floor(band/8)
  let vc = cases_vctrl[k]
  let vt = cases_vtrack[k]
  set band_text = "$&band"
  set vc_text = "$&vc"
  set vt_text = "$&vt"
  set k_text = "$&k"
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vctl dc = $&vc
  alter vtrk dc = $&vt
  tran 12p 12n 0 12p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let ta = 0
  let tb = 0
  let tc = 0
  let td = 0
  let vimax = 0
  let vimin = 0
  let vqmax = 0
  let vqmin = 0
  meas tran ta when vi=0 rise=1 from=4.5n
  meas tran tb when vi=0 rise=7 from=4.5n
  meas tran tc when vi=0 rise=1 from=8.25n
  meas tran td when vi=0 rise=7 from=8.25n
  meas tran vimax max vi from=8.25n to=12n
  meas tran vimin min vi from=8.25n to=12n
  meas tran vqmax max vq from=8.25n to=12n
  meas tran vqmin min vq from=8.25n to=12n
  let f_early = 0
  let f_late = 0
  if tb > ta and ta > 0
    let f_early = 6/(tb - ta)
  end
  if td > tc and tc > 0
    let f_late = 6/(td - tc)
  end
  let swing = vimax - vimin
  if vqmax - vqmin < swing
    let swing = vqmax - vqmin
  end
  echo "point $k_text $band_text $vc_text $vt_text $&f_early $&f_late $&swing"
  destroy all
  setplot const
  let k = k + 1
end
echo "points done"
.endc

.end
