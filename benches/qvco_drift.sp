Kutiq QVCO drift bench: tank capacitance by device, coupled and uncoupled

.include spice/coil.spice

* The lone core takes its coupling gates from its own tank, in the phase of its switch gates,
* so it carries the same devices and loads as a QVCO core with no quadrature injection.
.subckt qvco_alone vdd vdd_vco vss vctrl vtrack b0 b1 b2 b3 p n vvar_a vvar_b vvar_t
xcore vdd_vco vss vctrl vtrack vbias vbh vbt sw0 sw1 sw2 sw3 b0 b1 b2 b3 p n n p qvco_core
xinv0 b0 vss vss vdd vdd sw0 sky130_fd_sc_hd__inv_1
xinv1 b1 vss vss vdd vdd sw1 sky130_fd_sc_hd__inv_1
xinv2 b2 vss vss vdd vdd sw2 sky130_fd_sc_hd__inv_1
xinv3 b3 vss vss vdd vdd sw3 sky130_fd_sc_hd__inv_1
xrfa vvar_a vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcfa vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrfb vvar_b vbh vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcfb vbh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrft vvar_t vbt vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcft vbt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends qvco_alone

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
* ammeter of both oscillators' supply current
vvco vdd_vco vdd_reg 0

* band 8, the control voltage and the tracking bias through source resistors
vctl ctl 0 0.85
rctl ctl vctrl 1k
vtrk trk 0 0.85
rtrk trk vtrack 10k
vb3 bit3 0 {vdd}
rb0 0 b0 500
rb1 0 b1 500
rb2 0 b2 500
rb3 bit3 b3 500

x1 vdd vdd_vco 0 vctrl vtrack b0 b1 b2 b3 ip in qp qn vvar_a vvar_b vvar_t qvco
xli ip in 0 coil q={coil_q}
xlq qp qn 0 coil q={coil_q}

xalone vdd vdd_vco 0 vctrl vtrack b0 b1 b2 b3 ap an vvar_a vvar_b vvar_t qvco_alone
xla ap an 0 coil q={coil_q}

* wire and input load per tank node, buffer plus one divider stage
cldip ip 0 20f
cldin in 0 20f
cldqp qp 0 20f
cldqn qn 0 20f
cldap ap 0 20f
cldan an 0 20f

.ic v(ip)=0.70 v(in)=0.65 v(ap)=0.70 v(an)=0.65

.control
set num_threads=1
option method=trap

* junctions at the operating point, as the transient gives no junction charge
op
let cj_nsw = @m.x1.xcorei.xmnp1.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.x1.xcorei.xmnp2.msky130_fd_pr__nfet_01v8_lvt[capbd]
let cj_psw = @m.x1.xcorei.xmpp1.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.x1.xcorei.xmpp2.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.x1.xcorei.xmpp3.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.x1.xcorei.xmpp4.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.x1.xcorei.xmpp5.msky130_fd_pr__pfet_01v8_lvt[capbd]
let c_tap = @c.x1.xcorei.xctapp.c1[capacitance]
let c_tah = @c.x1.xcorei.xcthp.c1[capacitance]
let c_trk = @c.x1.xcorei.xcttp.c1[capacitance]
let c_b0 = @c.x1.xcorei.xcb0p.c1[capacitance]
let c_b1 = @c.x1.xcorei.xcb1p.c1[capacitance]
let c_b2 = @c.x1.xcorei.xcb2p.c1[capacitance]
let c_b3 = @c.x1.xcorei.xcb3p.c1[capacitance]
set keep_cj_nsw = "$&cj_nsw"
set keep_cj_psw = "$&cj_psw"
set keep_c_tap = "$&c_tap"
set keep_c_tah = "$&c_tah"
set keep_c_trk = "$&c_trk"
set keep_c_b0 = "$&c_b0"
set keep_c_b1 = "$&c_b1"
set keep_c_b2 = "$&c_b2"
set keep_c_b3 = "$&c_b3"

* every charge on node ip. The kit's pfet reports its charges with the sign of an nfet.
save v(ip) v(in) v(qp) v(qn) v(ap) v(an) i(vvco)
save v(x1.xcorei.gp) v(x1.xcorei.hp) v(x1.xcorei.tp)
save v(x1.xcorei.pb0) v(x1.xcorei.pb1) v(x1.xcorei.pb2) v(x1.xcorei.pb3)
save @m.x1.xcorei.xmnp1.msky130_fd_pr__nfet_01v8_lvt[qd]
save @m.x1.xcorei.xmnp2.msky130_fd_pr__nfet_01v8_lvt[qd]
save @m.x1.xcorei.xmpp1.msky130_fd_pr__pfet_01v8_lvt[qd]
save @m.x1.xcorei.xmpp2.msky130_fd_pr__pfet_01v8_lvt[qd]
save @m.x1.xcorei.xmpp3.msky130_fd_pr__pfet_01v8_lvt[qd]
save @m.x1.xcorei.xmpp4.msky130_fd_pr__pfet_01v8_lvt[qd]
save @m.x1.xcorei.xmpp5.msky130_fd_pr__pfet_01v8_lvt[qd]
save @m.x1.xcorei.xmnn1.msky130_fd_pr__nfet_01v8_lvt[qg]
save @m.x1.xcorei.xmnn2.msky130_fd_pr__nfet_01v8_lvt[qg]
save @m.x1.xcorei.xmpn1.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcorei.xmpn2.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcorei.xmpn3.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcorei.xmpn4.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcorei.xmpn5.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcnn1.msky130_fd_pr__nfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcnn2.msky130_fd_pr__nfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcnn3.msky130_fd_pr__nfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcnn4.msky130_fd_pr__nfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn1.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn2.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn3.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn4.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn5.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn6.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn7.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcpn8.msky130_fd_pr__pfet_01v8_lvt[qg]
tran 2p 40n 30n 2p

let vi = v(ip) - v(in)
let va = v(ap) - v(an)
let cj_nsw = $keep_cj_nsw
let cj_psw = $keep_cj_psw
let c_tap = $keep_c_tap
let c_tah = $keep_c_tah
let c_trk = $keep_c_trk
let c_b0 = $keep_c_b0
let c_b1 = $keep_c_b1
let c_b2 = $keep_c_b2
let c_b3 = $keep_c_b3
meas tran t1 when vi=0 rise=1
meas tran t2 when vi=0 rise=21
meas tran a1 when va=0 rise=1
meas tran a2 when va=0 rise=21
let period = (t2 - t1)/20
let f_qvco_ghz = 1e-9/period
let f_alone_ghz = 20e-9/(a2 - a1)
let pull_pct = 100*(f_qvco_ghz/f_alone_ghz - 1)
* the supply feeds three cores
let i_vco_ma = -1e3*mean(i(vvco))*2/3

* in-phase part of each charge against the fundamental of the differential swing, over
* twenty whole periods; 2 q1/v1 is one node's share of the differential capacitance
let t = time - t1
let inside = (time ge t1) * (time lt t2)
let wc = inside*cos(2*pi*t/period)
let ws = inside*sin(2*pi*t/period)
let va_c = mean(vi*wc)
let va_s = mean(vi*ws)
let norm = 2/(va_c*va_c + va_s*va_s)
let q_nsw = @m.x1.xcorei.xmnp1.msky130_fd_pr__nfet_01v8_lvt[qd] + @m.x1.xcorei.xmnp2.msky130_fd_pr__nfet_01v8_lvt[qd]
let q_psw = -@m.x1.xcorei.xmpp1.msky130_fd_pr__pfet_01v8_lvt[qd] + -@m.x1.xcorei.xmpp2.msky130_fd_pr__pfet_01v8_lvt[qd] + -@m.x1.xcorei.xmpp3.msky130_fd_pr__pfet_01v8_lvt[qd] + -@m.x1.xcorei.xmpp4.msky130_fd_pr__pfet_01v8_lvt[qd] + -@m.x1.xcorei.xmpp5.msky130_fd_pr__pfet_01v8_lvt[qd]
let q_ngate = @m.x1.xcorei.xmnn1.msky130_fd_pr__nfet_01v8_lvt[qg] + @m.x1.xcorei.xmnn2.msky130_fd_pr__nfet_01v8_lvt[qg]
let q_pgate = -@m.x1.xcorei.xmpn1.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcorei.xmpn2.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcorei.xmpn3.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcorei.xmpn4.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcorei.xmpn5.msky130_fd_pr__pfet_01v8_lvt[qg]
let q_ncpl = @m.x1.xcoreq.xmcnn1.msky130_fd_pr__nfet_01v8_lvt[qg] + @m.x1.xcoreq.xmcnn2.msky130_fd_pr__nfet_01v8_lvt[qg] + @m.x1.xcoreq.xmcnn3.msky130_fd_pr__nfet_01v8_lvt[qg] + @m.x1.xcoreq.xmcnn4.msky130_fd_pr__nfet_01v8_lvt[qg]
let q_pcpl = -@m.x1.xcoreq.xmcpn1.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcoreq.xmcpn2.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcoreq.xmcpn3.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcoreq.xmcpn4.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcoreq.xmcpn5.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcoreq.xmcpn6.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcoreq.xmcpn7.msky130_fd_pr__pfet_01v8_lvt[qg] + -@m.x1.xcoreq.xmcpn8.msky130_fd_pr__pfet_01v8_lvt[qg]
let q_var = c_tap*(v(ip) - v(x1.xcorei.gp)) + c_tah*(v(ip) - v(x1.xcorei.hp))
let q_trk = c_trk*(v(ip) - v(x1.xcorei.tp))
let q_bank = c_b0*(v(ip) - v(x1.xcorei.pb0)) + c_b1*(v(ip) - v(x1.xcorei.pb1))
let q_bank = q_bank + c_b2*(v(ip) - v(x1.xcorei.pb2)) + c_b3*(v(ip) - v(x1.xcorei.pb3))
let cff_nsw = 1e15*norm*(mean(q_nsw*wc)*va_c + mean(q_nsw*ws)*va_s)
let cff_psw = 1e15*norm*(mean(q_psw*wc)*va_c + mean(q_psw*ws)*va_s)
let cff_ngate = 1e15*norm*(mean(q_ngate*wc)*va_c + mean(q_ngate*ws)*va_s)
let cff_pgate = 1e15*norm*(mean(q_pgate*wc)*va_c + mean(q_pgate*ws)*va_s)
let cff_ncpl = 1e15*norm*(mean(q_ncpl*wc)*va_c + mean(q_ncpl*ws)*va_s)
let cff_pcpl = 1e15*norm*(mean(q_pcpl*wc)*va_c + mean(q_pcpl*ws)*va_s)
let cff_var = 1e15*norm*(mean(q_var*wc)*va_c + mean(q_var*ws)*va_s)
let cff_trk = 1e15*norm*(mean(q_trk*wc)*va_c + mean(q_trk*ws)*va_s)
let cff_bank = 1e15*norm*(mean(q_bank*wc)*va_c + mean(q_bank*ws)*va_s)
let cff_junction = 1e15*(cj_nsw + cj_psw)
* coil oxide and the bench's wire and input load
let cff_coil_load = 60
let cff_mos = cff_nsw + cff_psw + cff_ngate + cff_pgate + cff_ncpl + cff_pcpl + cff_junction
let cff_total = cff_mos + cff_var + cff_trk + cff_bank + cff_coil_load
let mos_share_pct = 100*cff_mos/cff_total
let f_tank_ghz = 1e-9/(2*pi*sqrt(2.45e-9*0.5e-15*cff_total))

* node capacitance that the coil sees at the running frequency, and the rest of it, which is
* the reactive part of the cores' conduction current
let cff_running = 1e15*2/((2*pi*f_qvco_ghz*1e9)^2*2.45e-9)
let cff_conduction = cff_running - cff_total
print f_qvco_ghz f_alone_ghz pull_pct f_tank_ghz i_vco_ma cff_running cff_conduction
print cff_nsw cff_psw cff_ngate cff_pgate cff_ncpl cff_pcpl cff_junction
print cff_var cff_trk cff_bank cff_coil_load cff_mos cff_total mos_share_pct
.endc

.end
