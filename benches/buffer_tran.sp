buffer transient: duty cycle, power and tank load at 2.46 GHz

* tanks at 0.68 V common mode behind 100 Ohm: nominal 0.5 V a side, and the 0.25 V minimum
vnp np 0 sin(0.68 0.5 2.46g 0 0 0)
vnn nn 0 sin(0.68 0.5 2.46g 0 0 180)
rnp np inp1 100
rnn nn inn1 100
vwp wp 0 sin(0.68 0.25 2.46g 0 0 0)
vwn wn 0 sin(0.68 0.25 2.46g 0 0 180)
rwp wp inp2 100
rwn wn inn2 100
vop op 0 sin(0.68 0.5 2.46g 0 0 0)
von on 0 sin(0.68 0.5 2.46g 0 0 180)
rop op inp3 100
ron on inn3 100

* own supply for each buffer
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}

* bias block on its own supply, enabled, preset code 8 into a wire; the outputs it has no
* buffer for end in receiving diodes
vddb vddb 0 {vdd}
vbias_en bias_en 0 {vdd}
renb bias_en enb 200
vpre3 pre3 0 {vdd}
xbias vddb 0 enb 0 0 0 pre3 vref vpre ib_ldo ib_pump ib_div ib3 ib1 ib2 ib_track vmid vvar_a vvar_b vvar_t bias
xd_ldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref vref 0 0.2p
cwpre vpre 0 0.2p

* enable through 200 Ohm, the third buffer is off
ren1 vdd1 en1 200
ren2 vdd2 en2 200
ren3 0 en3 200

x1 vdd1 0 en1 inp1 inn1 outp1 outn1 ib1 buffer
x2 vdd2 0 en2 inp2 inn2 outp2 outn2 ib2 buffer
x3 vdd3 0 en3 inp3 inn3 outp3 outn3 ib3 buffer

* clock distribution load
clp1 outp1 0 50f
cln1 outn1 0 50f
clp2 outp2 0 50f
cln2 outn2 0 50f
clp3 outp3 0 50f
cln3 outn3 0 50f

.options method=trap
.tran 4p 12n

.control
run
meas tran vsup avg v(vdd1) from=1n to=2n
let half = vsup/2

* duty cycle of each output over one period after 8 ns
meas tran r1 when v(outp1)=half rise=1 td=8n
meas tran f1 when v(outp1)=half fall=1 td=r1
meas tran s1 when v(outp1)=half rise=2 td=8n
meas tran r2 when v(outn1)=half rise=1 td=8n
meas tran f2 when v(outn1)=half fall=1 td=r2
meas tran s2 when v(outn1)=half rise=2 td=8n
meas tran r3 when v(outp2)=half rise=1 td=8n
meas tran f3 when v(outp2)=half fall=1 td=r3
meas tran s3 when v(outp2)=half rise=2 td=8n
meas tran r4 when v(outn2)=half rise=1 td=8n
meas tran f4 when v(outn2)=half fall=1 td=r4
meas tran s4 when v(outn2)=half rise=2 td=8n
let duty_p_pct = 100*(f1 - r1)/(s1 - r1)
let duty_n_pct = 100*(f2 - r2)/(s2 - r2)
let duty_weak_p_pct = 100*(f3 - r3)/(s3 - r3)
let duty_weak_n_pct = 100*(f4 - r4)/(s4 - r4)
let duty_error_pct = max(abs(vecmax(duty_p_pct) - 50), abs(vecmax(duty_n_pct) - 50))
let duty_error_weak_pct = max(abs(vecmax(duty_weak_p_pct) - 50), abs(vecmax(duty_weak_n_pct) - 50))
print duty_p_pct duty_n_pct duty_weak_p_pct duty_weak_n_pct
print duty_error_pct duty_error_weak_pct

* output edges, 20 to 80 %
meas tran rise_time trig v(outp1) val=0.2*vsup rise=1 td=8n targ v(outp1) val=0.8*vsup rise=1 td=8n
meas tran fall_time trig v(outp1) val=0.8*vsup fall=1 td=8n targ v(outp1) val=0.2*vsup fall=1 td=8n
* full swing of both weak outputs, which shows that the buffer switches on 0.25 V a side
meas tran weak_p_max max v(outp2) from=8n to=12n
meas tran weak_p_min min v(outp2) from=8n to=12n
meas tran weak_n_max max v(outn2) from=8n to=12n
meas tran weak_n_min min v(outn2) from=8n to=12n
let weak_swing_pct = 100*min(weak_p_max - weak_p_min, weak_n_max - weak_n_min)/vsup
print weak_swing_pct

let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
print rise_ps fall_ps

* supply current of each buffer, and the load on a tank node
meas tran i1 avg i(vdd1) from=4n to=12n
meas tran i2 avg i(vdd2) from=4n to=12n
meas tran i3 avg i(vdd3) from=4n to=12n
let power_mw = -i1*vsup*1e3
let power_weak_mw = -i2*vsup*1e3
let off_current_ua = abs(i3)*1e6
print power_mw power_weak_mw off_current_ua
meas tran itank pp i(vnp) from=8n to=12n
meas tran vtank pp v(inp1) from=8n to=12n
let tank_load_ff = itank/vtank/(2*pi*2.46e9)*1e15
print tank_load_ff
.endc
.end
