cml23 transient: divide by 2 and 3 from a weak tank, retiming and supply current

* tank at its smallest amplitude (0.25 V a side, 0.68 V common mode) behind 100 Ohm
vsp sp 0 sin(0.68 0.25 2.46g 0 0 0)
vsn sn 0 sin(0.68 0.25 2.46g 0 0 180)
rsp sp clkp 100
rsn sn clkn 100

* supply
vdd vdd 0 {vdd}

* bias block on its own supply, enabled, preset code 8 into a wire; its other outputs end in
* receiving diodes
vddb vddb 0 {vdd}
vbias_en bias_en 0 {vdd}
ren bias_en en 200
vpre3 pre3 0 {vdd}
xbias vddb 0 en 0 0 0 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias
vmib ib_div ib 0
xd_ldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref vref 0 0.2p
cwpre vpre 0 0.2p
* wire from the bias block
cwib ib 0 20f

* p0 low for 8 ns (divide by 2), then high (divide by 3), 50 ps edges through 200 Ohm
vp0 p0s 0 pwl(0 0 8n 0 8.05n {vdd})
rp0 p0s p0 200
vmod mods 0 {vdd}
rmod mods modin 200

* divin: a 100 MHz square wave stands in for the chain's pulse
vdin dins 0 pulse(0 {vdd} 2.03n 50p 50p 5n 10n)
rdin dins divin 200

x1 vdd 0 clkp clkn p0 modin fo modout divin divout ib cml23

* loads: a tspc23 clock pin and the divider's wiring (estimate)
cwfo fo 0 6f
cwdiv divout 0 10f
cwmod modout 0 5f

.options method=trap
.tran 4p 16n

.control
run
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
let vclk = v(clkp) - v(clkn)
let vq1 = v(x1.q1p) - v(x1.q1n)
meas tran c1 when vclk=0 rise=10
meas tran c2 when vclk=0 rise=20
let tin = (c2 - c1)/10

* divide by 2: four output periods late in the first window
meas tran a1 when v(fo)=half rise=3
meas tran a2 when v(fo)=half rise=7
let ratio_div2 = (a2 - a1)/4/tin
print ratio_div2

* divide by 3: four output periods after p0 has settled
meas tran b1 when v(fo)=half rise=1 td=10n
meas tran b2 when v(fo)=half rise=5 td=10n
let ratio_div3 = (b2 - b1)/4/tin
print ratio_div3

* clock-to-fo delay, taken back through the latch output
meas tran tfo when v(fo)=half rise=5
let tqstart = tfo - 2*tin
meas tran tq when vq1=0 rise=1 td=tqstart
let tckstart = tq - tin
meas tran tck when vclk=0 rise=1 td=tckstart
let delay_ps = (tfo - tck)*1e12
print delay_ps

* retiming of divin, from the fo edge that took it
meas tran tdout when v(divout)=half rise=1
let tfdstart = tdout - 2*tin
meas tran tfd when v(fo)=half rise=1 td=tfdstart
let divout_delay_ps = (tdout - tfd)*1e12
print divout_delay_ps

* swings and supply
meas tran clk_swing pp v(x1.ckp) from=4n to=6n
meas tran latch_swing pp v(x1.q1p) from=4n to=6n
meas tran fo_high max v(fo) from=4n to=6n
meas tran fo_low min v(fo) from=4n to=6n
meas tran idd avg i(vdd) from=2n to=8n
let power_mw = -idd*vsup*1e3
print power_mw

* bias port voltage, and the input stage's load on a tank node
meas tran ib_port_v avg v(ib) from=4n to=6n
meas tran ib_ua_raw avg i(vmib) from=4n to=6n
let ib_ua = ib_ua_raw*1e6
print ib_ua
meas tran itank pp i(vsp) from=8n to=16n
meas tran vtank pp v(clkp) from=8n to=16n
let tank_load_ff = itank/vtank/(2*pi*2.46e9)*1e15
print tank_load_ff
.endc
.end
