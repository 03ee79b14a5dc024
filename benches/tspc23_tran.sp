tspc23 transient: a chain of three cells at 2.5 GHz and at 1.23 GHz, moduli 8 to 15

.param f=2.5g tedge=40p pb1=1 pb2=1 pb3=1
.param tclk={1/f}

* supplies, the first cell on its own
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* clk: 40 ps edges through 100 Ohm into two kit inverters
vclk clks 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clks clkin 100
xdrv1 clkin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xdrv2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
* wire
cwclk clk 0 5f

* modulus bits, static within a run, through 200 Ohm
vp1 p1s 0 {pb1*vdd}
vp2 p2s 0 {pb2*vdd}
vp3 p3s 0 {pb3*vdd}
rp1 p1s p1 200
rp2 p2s p2 200
rp3 p3s p3 200

* chain as in the divider, the second cell is the first one's load
x1 vdut 0 clk p1 mod2 fo1 mod1 tspc23
x2 vdd 0 fo1 p2 mod3 fo2 mod2 tspc23
x3 vdd 0 fo2 p3 vdd fo3 mod3 tspc23

* wire, and the first cell's modout into two kit flip-flop inputs as in cml23
cwmod1 mod1 0 8f
cwfo3 fo3 0 3f
cwf1 fo1 0 3f
cwf2 fo2 0 3f

.options method=trap

.control
* 2.5 GHz, all bits high, modulus 15
alterparam f=2.5g
alterparam pb1=1
alterparam pb2=1
alterparam pb3=1
reset
tran 8p 40n 0 8p
let half = v(vdd)[0]/2
meas tran c1 when v(clk)=half rise=10
meas tran c2 when v(clk)=half rise=30
meas tran o1 when v(fo3)=half rise=2
meas tran o2 when v(fo3)=half rise=4
meas tran m1 when v(mod1)=half rise=2
meas tran m2 when v(mod1)=half rise=4
let tin = (c2 - c1)/20
let ratio_fast_p7 = (o2 - o1)/2/tin
let mod_fast_p7 = (m2 - m1)/2/tin
print ratio_fast_p7 mod_fast_p7
set ratio7 = $&ratio_fast_p7
set mod7 = $&mod_fast_p7

* 2.5 GHz, all bits low, modulus 8
alterparam pb1=0
alterparam pb2=0
alterparam pb3=0
reset
tran 8p 20n 0 8p
let half = v(vdd)[0]/2
meas tran c1 when v(clk)=half rise=10
meas tran c2 when v(clk)=half rise=30
meas tran o1 when v(fo3)=half rise=2
meas tran o2 when v(fo3)=half rise=4
meas tran m1 when v(mod1)=half rise=2
meas tran m2 when v(mod1)=half rise=4
let tin = (c2 - c1)/20
let ratio_fast_p0 = (o2 - o1)/2/tin
let mod_fast_p0 = (m2 - m1)/2/tin
print ratio_fast_p0 mod_fast_p0
set ratio0 = $&ratio_fast_p0
set mod0 = $&mod_fast_p0

* 1.23 GHz, the first cell's rate in the divider, p1 and p3 high, modulus 13
alterparam f=1.23g
alterparam pb1=1
alterparam pb3=1
reset
tran 16p 60n 0 16p
let half = v(vdd)[0]/2
meas tran c1 when v(clk)=half rise=10
meas tran c2 when v(clk)=half rise=30
meas tran o1 when v(fo3)=half rise=2
meas tran o2 when v(fo3)=half rise=4
meas tran m1 when v(mod1)=half rise=2
meas tran m2 when v(mod1)=half rise=4
let tin = (c2 - c1)/20
let ratio_slow_p5 = (o2 - o1)/2/tin
let mod_slow_p5 = (m2 - m1)/2/tin
print ratio_slow_p5 mod_slow_p5

* clk to fo and clk to modout of the first cell, from the clk edge before each
meas tran tfo when v(fo1)=half rise=10
let tback = tfo - tin
meas tran tckfo when v(clk)=half rise=1 td=$&tback
let fo_delay_ps = (tfo - tckfo)*1e12
meas tran tmod when v(mod1)=half rise=2
let tback = tmod - tin
meas tran tckmod when v(clk)=half rise=1 td=$&tback
let modout_delay_ps = (tmod - tckmod)*1e12
print fo_delay_ps modout_delay_ps

* first cell's supply over two whole output periods
meas tran idut avg i(vdut) from=o1 to=o2
let power_uw = -idut*v(vdd)[0]*1e6
print power_uw

* every run must give its modulus at both the chain output and modout
let ratio_ok = (abs($ratio7 - 15) lt 0.01) and (abs($mod7 - 15) lt 0.01)
let ratio_ok = ratio_ok and (abs($ratio0 - 8) lt 0.01) and (abs($mod0 - 8) lt 0.01)
let ratio_ok = ratio_ok and (abs(ratio_slow_p5 - 13) lt 0.01) and (abs(mod_slow_p5 - 13) lt 0.01)
print ratio_ok
.endc
.end
