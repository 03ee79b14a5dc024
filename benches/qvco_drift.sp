Kutiq QVCO drift bench: tank capacitance by device, coupled and uncoupled

.include spice/coil.spice

* The lone core takes its coupling gates from its own tank, in the phase of its switch gates,
* so it carries the same devices and loads as a QVCO core with no quadrature injection.
.subckt qvco_alone vdd vdd_vco vss vctrl vtrack b0 b1 b2 b3 p n
xcore vdd_vco vss vctrl vtrack vbias sw0 sw1 sw2 sw3 b0 b1 b2 b3 p n n p qvco_core
xinv0 b0 vss vss vdd vdd sw0 sky130_fd_sc_hd__inv_1
xinv1 b1 vss vss vdd vdd sw1 sky130_fd_sc_hd__inv_1
xinv2 b2 vss vss vdd vdd sw2 sky130_fd_sc_hd__inv_1
xinv3 b3 vss vss vdd vdd sw3 sky130_fd_sc_hd__inv_1
xrbias1 vdd_vco vbias vss sky130_fd_pr__res_high_po_0p35 l=32
xrbias2 vbias vss vss sky130_fd_pr__res_high_po_0p35 l=108
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends qvco_alone

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 1.35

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

x1 vdd vdd_vco 0 vctrl vtrack b0 b1 b2 b3 ip in qp qn qvco
xli ip in 0 coil q={coil_q}
xlq qp qn 0 coil q={coil_q}

xalone vdd vdd_vco 0 vctrl vtrack b0 b1 b2 b3 ap an qvco_alone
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
let cj_nsw = @m.x1.xcorei.xmnp.msky130_fd_pr__nfet_01v8_lvt[capbd]
let cj_psw = @m.x1.xcorei.xmpp.msky130_fd_pr__pfet_01v8_lvt[capbd]
let c_trk = @c.x1.xcorei.xcttp.c1[capacitance]
let c_tap = @c.x1.xcorei.xctapp.c1[capacitance]
let c_b0 = @c.x1.xcorei.xcb0p.c1[capacitance]
let c_b1 = @c.x1.xcorei.xcb1p.c1[capacitance]
let c_b2 = @c.x1.xcorei.xcb2p.c1[capacitance]
let c_b3 = @c.x1.xcorei.xcb3p.c1[capacitance]
set keep_cj_nsw = "$&cj_nsw"
set keep_cj_psw = "$&cj_psw"
set keep_c_trk = "$&c_trk"
set keep_c_tap = "$&c_tap"
set keep_c_b0 = "$&c_b0"
set keep_c_b1 = "$&c_b1"
set keep_c_b2 = "$&c_b2"
set keep_c_b3 = "$&c_b3"

* every charge on node ip. The kit's pfet reports its charges with the sign of an nfet.
save v(ip) v(in) v(qp) v(qn) v(ap) v(an) v(x1.xcorei.gp) v(x1.xcorei.tp) v(x1.xcorei.pb0) v(x1.xcorei.pb1)
save v(x1.xcorei.pb2) v(x1.xcorei.pb3) i(vvco)
save @m.x1.xcorei.xmnp.msky130_fd_pr__nfet_01v8_lvt[qd] @m.x1.xcorei.xmpp.msky130_fd_pr__pfet_01v8_lvt[qd]
save @m.x1.xcorei.xmnn.msky130_fd_pr__nfet_01v8_lvt[qg] @m.x1.xcorei.xmpn.msky130_fd_pr__pfet_01v8_lvt[qg]
save @m.x1.xcoreq.xmcnn.msky130_fd_pr__nfet_01v8_lvt[qg] @m.x1.xcoreq.xmcpn.msky130_fd_pr__pfet_01v8_lvt[qg]
tran 2p 40n 30n 2p

let vi = v(ip) - v(in)
let va = v(ap) - v(an)
let cj_nsw = $keep_cj_nsw
let cj_psw = $keep_cj_psw
let c_trk = $keep_c_trk
let c_tap = $keep_c_tap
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
let qn_sw = @m.x1.xcorei.xmnp.msky130_fd_pr__nfet_01v8_lvt[qd]
let qp_sw = -@m.x1.xcorei.xmpp.msky130_fd_pr__pfet_01v8_lvt[qd]
let qn_gate = @m.x1.xcorei.xmnn.msky130_fd_pr__nfet_01v8_lvt[qg]
let qp_gate = -@m.x1.xcorei.xmpn.msky130_fd_pr__pfet_01v8_lvt[qg]
let qn_cpl = @m.x1.xcoreq.xmcnn.msky130_fd_pr__nfet_01v8_lvt[qg]
let qp_cpl = -@m.x1.xcoreq.xmcpn.msky130_fd_pr__pfet_01v8_lvt[qg]
let q_trk = c_trk*(v(ip) - v(x1.xcorei.tp))
let q_var = c_tap*(v(ip) - v(x1.xcorei.gp))
let q_bank = c_b0*(v(ip) - v(x1.xcorei.pb0)) + c_b1*(v(ip) - v(x1.xcorei.pb1))
let q_bank = q_bank + c_b2*(v(ip) - v(x1.xcorei.pb2)) + c_b3*(v(ip) - v(x1.xcorei.pb3))
let cff_nsw = 1e15*norm*(mean(qn_sw*wc)*va_c + mean(qn_sw*ws)*va_s)
let cff_psw = 1e15*norm*(mean(qp_sw*wc)*va_c + mean(qp_sw*ws)*va_s)
let cff_ngate = 1e15*norm*(mean(qn_gate*wc)*va_c + mean(qn_gate*ws)*va_s)
let cff_pgate = 1e15*norm*(mean(qp_gate*wc)*va_c + mean(qp_gate*ws)*va_s)
let cff_ncpl = 1e15*norm*(mean(qn_cpl*wc)*va_c + mean(qn_cpl*ws)*va_s)
let cff_pcpl = 1e15*norm*(mean(qp_cpl*wc)*va_c + mean(qp_cpl*ws)*va_s)
let cff_trk = 1e15*norm*(mean(q_trk*wc)*va_c + mean(q_trk*ws)*va_s)
let cff_var = 1e15*norm*(mean(q_var*wc)*va_c + mean(q_var*ws)*va_s)
let cff_bank = 1e15*norm*(mean(q_bank*wc)*va_c + mean(q_bank*ws)*va_s)
let cff_junction = 1e15*(cj_nsw + cj_psw)
* coil oxide and the bench's wire and input load
let cff_coil_load = 60
let cff_mos = cff_nsw + cff_psw + cff_ngate + cff_pgate + cff_ncpl + cff_pcpl + cff_junction
let cff_total = cff_mos + cff_trk + cff_var + cff_bank + cff_coil_load
let mos_share_pct = 100*cff_mos/cff_total
let f_tank_ghz = 1e-9/(2*pi*sqrt(4e-9*0.5e-15*cff_total))

* node capacitance that the coil sees at the running frequency, and the rest of it, which is
* the reactive part of the cores' conduction current
let cff_running = 1e15*2/((2*pi*f_qvco_ghz*1e9)^2*4e-9)
let cff_conduction = cff_running - cff_total
print f_qvco_ghz f_alone_ghz pull_pct f_tank_ghz i_vco_ma cff_running cff_conduction
print cff_nsw cff_psw cff_ngate cff_pgate cff_ncpl cff_pcpl cff_junction
print cff_trk cff_var cff_bank cff_coil_load cff_mos cff_total mos_share_pct
.endc

.end
