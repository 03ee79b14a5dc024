Kutiq QVCO oscillation bench

.include spice/coil.spice

.param vctrl_main = 0.85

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
vctl ctl 0 {vctrl_main}
rctl ctl vctrl 1k
vtrk trk 0 0.85
rtrk trk vtrack 10k
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
vb3 bit3 0 {vdd}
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
let failed = 0

* main point: start-up, frequency, quadrature, swing, current
tran 8p 30n 0 8p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vdd_level = v(vdd)[0]
let ti1 = 0
let ti2 = 0
let tq1 = 0
let vimax = 0
let vimin = 0
let vqmax = 0
let vqmin = 0
let iavg = 0
meas tran ti1 when vi=0 rise=1 from=20n
meas tran ti2 when vi=0 rise=9 from=20n
meas tran tq1 when vq=0 rise=1 from=20n
meas tran vimax max vi from=20n to=30n
meas tran vimin min vi from=20n to=30n
meas tran vqmax max vq from=20n to=30n
meas tran vqmin min vq from=20n to=30n
meas tran iavg avg i(vvco) from=20n to=30n
meas tran vvco_avg avg v(vdd_vco) from=20n to=30n
if ti1 = 0 or ti2 = 0 or tq1 = 0 or vimax = 0 or vqmax = 0 or iavg = 0
  echo "qvco_osc: main-point measure failed"
  let failed = failed + 1
else
  let period = (ti2 - ti1)/8
  let lag = (tq1 - ti1)/period
  let lag = lag - floor(lag)
  let amp = (vimax - vimin)/2
  let ampq = (vqmax - vqmin)/2
  let thr = 0.5*amp
  let tstart = 0
  meas tran tstart when vi=$&thr rise=1
  if tstart = 0
    echo "qvco_osc: start-up measure failed"
    let failed = failed + 1
  else
    let freq_ghz = 1e-9/period
    let iq_phase_deg = 360*lag
    let iq_error_deg = abs(iq_phase_deg - 90)
    let amplitude_v = amp
    let amplitude_q_v = ampq
    let ivco_ma = -1e3*iavg
    let vdd_vco_v = vvco_avg
    let pvco_mw = vdd_vco_v*ivco_ma
    let tstart_ns = 1e9*tstart
    print freq_ghz iq_phase_deg iq_error_deg amplitude_v amplitude_q_v ivco_ma vdd_vco_v pvco_mw tstart_ns
  end
end

* band ends and the control window, then Kvco on band 8
set vdd_text = "$&vdd_level"
set failed_text = "$&failed"
setplot const
let vdd_level = $vdd_text
let failed = $failed_text
let cases_band = vector(11)
let cases_vctrl = vector(11)
compose cases_band values 0 0 15 15 8 8 8 8 8 8 8
compose cases_vctrl values 0.40 1.30 0.40 1.30 0.40 0.55 0.70 0.85 1.00 1.15 1.30
let cases_f = vector(11)
let k = 0
while k < 11
  let band = cases_band[k]
  let bit0 = vdd_level*(band - 2*floor(band/2))
  let bit1 = vdd_level*(floor(band/2) - 2*floor(band/4))
  let bit2 = vdd_level*(floor(band/4) - 2*floor(band/8))
  let bit3 = vdd_level*floor(band/8)
  let vc = cases_vctrl[k]
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vctl dc = $&vc
  tran 8p 20n 0 8p
  let vi = v(ip) - v(in)
  let ta = 0
  let tb = 0
  meas tran ta when vi=0 rise=1 from=12n
  meas tran tb when vi=0 rise=15 from=12n
  let f_mhz = 0
  if ta > 0 and tb > 0
    let f_mhz = 14e-6/(tb - ta)
  end
  set f_text = "$&f_mhz"

  * results live in the const plot, so they outlast each tran plot
  setplot const
  let cases_f[k] = $f_text
  if cases_f[k] = 0
    echo "qvco_osc: sweep measure failed at case $&k"
    let failed = failed + 1
  end
  let k = k + 1
end

if failed = 0
  let f_b0_v040_ghz = cases_f[0]/1e3
  let f_b0_v130_ghz = cases_f[1]/1e3
  let f_b15_v040_ghz = cases_f[2]/1e3
  let f_b15_v130_ghz = cases_f[3]/1e3
  let f_low_ghz = cases_f[0]/1e3
  let f_high_ghz = cases_f[3]/1e3
  print f_b0_v040_ghz f_b0_v130_ghz f_b15_v040_ghz f_b15_v130_ghz f_low_ghz f_high_ghz
  let f_b8_v040_ghz = cases_f[4]/1e3
  let f_b8_v085_ghz = cases_f[7]/1e3
  let f_b8_v130_ghz = cases_f[10]/1e3
  print f_b8_v040_ghz f_b8_v085_ghz f_b8_v130_ghz
  let kvco_b8_mhz_per_v = (cases_f[10] - cases_f[4])/0.9
  let kvco_b8_047_mhz_per_v = (cases_f[5] - cases_f[4])/0.15
  let kvco_b8_062_mhz_per_v = (cases_f[6] - cases_f[5])/0.15
  let kvco_b8_077_mhz_per_v = (cases_f[7] - cases_f[6])/0.15
  let kvco_b8_092_mhz_per_v = (cases_f[8] - cases_f[7])/0.15
  let kvco_b8_107_mhz_per_v = (cases_f[9] - cases_f[8])/0.15
  let kvco_b8_122_mhz_per_v = (cases_f[10] - cases_f[9])/0.15
  print kvco_b8_mhz_per_v kvco_b8_047_mhz_per_v kvco_b8_062_mhz_per_v kvco_b8_077_mhz_per_v
  print kvco_b8_092_mhz_per_v kvco_b8_107_mhz_per_v kvco_b8_122_mhz_per_v
end
print failed
.endc

.end
