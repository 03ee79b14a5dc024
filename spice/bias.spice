* Kutiq bias: Banba bandgap, reference string and preset buffer

.subckt bias vdd vss en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq
+ ib_track vmid vvar_a vvar_b vvar_t

* enable
xinv_en en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xmpoff gp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls gp to vdd when off
xmnoff gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ grounds gn when off

* core mirror
xmpa sa gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit mirror, 10 uA, long L for ro
xmca va gpc sa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ cascode sets unit Vsd near the string leg
xmpb sb gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit mirror, 10 uA, long L for ro
xmcb vb gpc sb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ cascode sets unit Vsd near the string leg

* pnp 1 and 8, collector and base to ground
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40  $ unit emitter
xq2 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ eight units, VT ln 8 = 54 mV
xq3 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ptat resistor
xr1 vb ve8 vss sky130_fd_pr__res_high_po_0p69 l=25.2  $ sets the PTAT share, tuned flat over -40 to 105 C

* ctat resistors, 24 units a side
xra1 va ra23 vss sky130_fd_pr__res_high_po_0p69 l=10.15  $ unit, 5.3 kOhm, one length so ratios hold
xra2 ra23 ra22 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra3 ra22 ra21 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra4 ra21 ra20 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra5 ra20 ra19 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra6 ra19 ra18 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra7 ra18 ra17 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra8 ra17 ra16 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra9 ra16 ra15 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra10 ra15 ra14 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra11 ra14 ra13 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra12 ra13 ra12 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra13 ra12 ra11 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra14 ra11 ra10 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra15 ra10 ra9 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra16 ra9 ra8 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra17 ra8 ra7 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra18 ra7 ra6 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra19 ra6 ra5 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra20 ra5 ra4 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra21 ra4 ra3 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra22 ra3 ra2 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra23 ra2 ra1 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xra24 ra1 vss vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb1 vb rb23 vss sky130_fd_pr__res_high_po_0p69 l=10.15  $ unit, 5.3 kOhm, one length so ratios hold
xrb2 rb23 rb22 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb3 rb22 rb21 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb4 rb21 rb20 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb5 rb20 rb19 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb6 rb19 rb18 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb7 rb18 rb17 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb8 rb17 rb16 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb9 rb16 rb15 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb10 rb15 rb14 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb11 rb14 rb13 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb12 rb13 rb12 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb13 rb12 rb11 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb14 rb11 rb10 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb15 rb10 rb9 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb16 rb9 rb8 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb17 rb8 rb7 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb18 rb7 rb6 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb19 rb6 rb5 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb20 rb5 rb4 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb21 rb4 rb3 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb22 rb3 rb2 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb23 rb2 rb1 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrb24 rb1 vss vss sky130_fd_pr__res_high_po_0p69 l=10.15

* core amplifier, output on gp
xmo1 od vb ot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide lvt pair, inputs sit at 0.55 to 0.85 V
xmo2 gp va ot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide lvt pair, inputs sit at 0.55 to 0.85 V
xmo3 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ same density as the unit, so od tracks gp
xmo4 gp od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ same density as the unit, so od tracks gp
xmo5 ot gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA tail
xcc gp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, the mirror gates already load gp

* nmos bias
xmg1 gn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ unit, no cascode so gn starts with the kick
xmg3 gn gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA diode

* cascode bias
xmk1 gpc gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA into the cascode bias
xmk2 gpc gpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1/10 density, unit Vsd about 0.45 V

* start-up
* The kick pulls gp down until the top of the ceiling's string passes the inverter threshold,
* about 0.65 of its final value. Below that the pnp are nearly off and the amplifier has no
* gain. That string carries one unit's current and no load, so it follows the core at once.
xinv_st cstr vss vss vdd vdd kick sky130_fd_sc_hd__inv_1
xmsu1 gp kick sk vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long L limits the kick
xmsu2 sk en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ kick only while enabled

* reference string, 27 units of 50 mV, taps 9 to 24 feed the preset mux
xms vstr gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.82 l=4 nf=1 ad=5.458 as=5.458 pd=38.22 ps=38.22  $ unit scaled to 0.94 for 1.35 V at the top
xrs1 vstr t26 vss sky130_fd_pr__res_high_po_0p69 l=10.15  $ unit, 5.3 kOhm, one length so ratios hold
xrs2 t26 t25 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs3 t25 t24 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs4 t24 t23 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs5 t23 t22 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs6 t22 t21 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs7 t21 t20 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs8 t20 t19 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs9 t19 t18 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs10 t18 t17 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs11 t17 t16 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs12 t16 t15 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs13 t15 t14 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs14 t14 t13 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs15 t13 t12 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs16 t12 t11 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs17 t11 t10 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs18 t10 t9 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs19 t9 t8 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs20 t8 t7 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs21 t7 t6 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs22 t6 t5 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs23 t5 t4 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs24 t4 t3 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs25 t3 t2 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs26 t2 t1 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs27 t1 vss vss sky130_fd_pr__res_high_po_0p69 l=10.15

* QVCO supply reference
* vref is the top of a replica of one core branch at 1/12 of its width, fed with 110 uA of
* the bandgap-over-res_high_po current, so the LDO sets vdd_vco where the cores run at
* their design current density. Each device copies the core's finger width and length.
xrpc rsp rm vref vref sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=5 ad=3.625 as=3.625 pd=27.9 ps=27.9  $ coupling pfet, 300/12
xrps rm rm rsp vref sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 ad=2.175 as=2.175 pd=16.74 ps=16.74  $ switch pfet, 180/12
xrns rm rm rsn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ switch nfet, 60/12
xrnc rsn rm vss vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 nf=3 ad=1.813 as=1.813 pd=13.33 ps=13.33  $ coupling nfet, 150/12

* replica feed
* The feed must hold its current with vref up to 0.2 V under vdd, so its devices run in
* weak inversion. The mirror keeps about 0.1 V across it under a cascode, whose gate sits a
* diode below two string units (0.106 V) from vdd. The reference side is cascoded the same
* way with its gate on the cascode's drain, so both mirror devices see the same drop and
* match though they sit near triode. Both gates follow vdd, which keeps supply ripple out
* of vref.
xmrsk1 gpr gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA
xmrsk2 vrc gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA
xmrd rdd gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32  $ the feed is 11 copies
xmrdc gpr vrc rdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32  $ holds rdd where the feed's source node sits
xmrf1 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32  $ 0.25 uA/sq, weak inversion, one a diode's copy
xmrf2 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf3 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf4 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf5 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf6 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf7 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf8 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf9 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf10 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrf11 rsf gpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xrrc1 vdd rc1 vss sky130_fd_pr__res_high_po_0p69 l=10.15  $ string unit, 53 mV at 10 uA
xrrc2 rc1 rcx vss sky130_fd_pr__res_high_po_0p69 l=10.15
xmrcd vrc vrc rcx vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32  $ cascode density
xmrc1 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32  $ cascode, one a diode's copy
xmrc2 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc3 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc4 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc5 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc6 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc7 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc8 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc9 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc10 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmrc11 vref vrc rsf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmroff vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ grounds vref when off

* ceiling on vref
* Half of vref is compared with 0.75 V. Past it the pair steers its 60 uA into a 1:8 sink on
* vref, so vref stops near 1.50 V and the LDO keeps 0.2 V at 1.71 V. A 20 uA bleed on the
* sink's diode keeps the sink off until the pair is near balance.
* The 0.75 V is tap 15 of a string of its own, one unit's current into 27 units as the
* reference string has it a step, so its source sees the same drop and only the pair's gate
* loads it. A leg of 15 units alone put its source 0.6 V further from vdd and the ceiling
* 26 mV higher.
xmcr cstr gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.82 l=4 nf=1 ad=5.458 as=5.458 pd=38.22 ps=38.22  $ one string unit's current
xrcr1 cstr c26 vss sky130_fd_pr__res_high_po_0p69 l=10.15  $ string unit, only the pair's gate on tap 15
xrcr2 c26 c25 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr3 c25 c24 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr4 c24 c23 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr5 c23 c22 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr6 c22 c21 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr7 c21 c20 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr8 c20 c19 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr9 c19 c18 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr10 c18 c17 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr11 c17 c16 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr12 c16 vceil vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr13 vceil c14 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr14 c14 c13 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr15 c13 c12 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr16 c12 c11 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr17 c11 c10 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr18 c10 c9 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr19 c9 c8 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr20 c8 c7 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr21 c7 c6 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr22 c6 c5 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr23 c5 c4 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr24 c4 c3 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr25 c3 c2 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr26 c2 c1 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcr27 c1 vss vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrcl1 vref vhalf vss sky130_fd_pr__res_high_po_0p35 l=250  $ 250 kOhm, 3 uA against the 110 uA feed
xrcl2 vhalf vss vss sky130_fd_pr__res_high_po_0p35 l=250
xmclt1 ctail gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmclt2 ctail gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmclt3 ctail gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmcla vss vhalf ctail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64  $ weak inversion for a sharp knee
xmclb cd vceil ctail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64
xmclk1 cd gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA bleed
xmclk2 cd gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA bleed
xmcld cd cd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcls1 vref cd vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 1:8, sinks up to 320 uA
xmcls2 vref cd vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* varactor biases
* Taps of the bandgap string, so the C(V) steps hold their place over corners. The varactor
* gates (about 25 pF on vbt, 4.6 pF each on vbias and vbh) would hold the current-fed string
* and every tap on it for microseconds after enable, so each tap is buffered. The buffer
* reaches the QVCO's own filter through a long resistor, which filters the bandgap's noise
* at least as well as the loaded string did. Until the timer ends, a switch shorts that
* resistor so the gates have charged before the band search starts. The buffer drives both
* paths, so its offset never shows as a step.
* The main varactor's wells sit on vctrl, so vctrl drags vbias and vbh through the gates. The
* 20 pF after their resistors holds them, so vbias moves 4% of vctrl at 1 MHz instead of 12%.
* tracking varactor bias, tap 22
xvt_t vt_t gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 5 uA tail
xvi_t vd_t t22 vt_t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long L for gain, about 35 dB
xvf_t vg_t vb_t vt_t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvd_t vd_t vd_t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt, so the pair keeps its Vds with 1.35 V in
xvm_t vg_t vd_t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc_t vg_t vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, dominant pole
xvo_t vdd vg_t vb_t vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ native, sources the gates' charge at start-up
xvs_t vb_t gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 5 uA
xvoff_t vg_t enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvr_t1 vb_t vr_t1 vss sky130_fd_pr__res_high_po_0p35 l=114  $ 2 x 120 kOhm into 25 pF, 26 kHz
xvr_t2 vr_t1 vvar_t vss sky130_fd_pr__res_high_po_0p35 l=114
xvp_t vb_t run vvar_t vb_t sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=10.32 ps=20.64  $ lvt, body on the buffer: a standard pmos stayed off at 0.9 V at ss and -40 C
xvn_t vb_t runf vvar_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main varactor bias, tap 18
xvt_a vt_a gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 5 uA tail
xvi_a vd_a t18 vt_a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long L for gain
xvf_a vg_a vb_a vt_a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvd_a vd_a vd_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt, so the pair keeps its Vds with 1.35 V in
xvm_a vg_a vd_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc_a vg_a vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, dominant pole
xvo_a vdd vg_a vb_a vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ native, sources the gates' charge at start-up
xvs_a vb_a gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 5 uA
xvoff_a vg_a enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvr_a vb_a vvar_a vss sky130_fd_pr__res_high_po_0p35 l=171  $ 180 kOhm into 20 pF, 44 kHz
xvrc_a vvar_a vc_a vss sky130_fd_pr__res_high_po_0p35 l=5.4  $ zero near 1.3 MHz keeps the buffer stable on the 20 pF
xvcf_a vc_a vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ holds vbias when vctrl moves the gates
xvp_a vb_a run vvar_a vb_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=10.32 ps=20.64
xvn_a vb_a runf vvar_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment b bias, top of the string
xvt_b vt_b gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 5 uA tail
xvi_b vd_b vstr vt_b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long L for gain
xvf_b vg_b vb_b vt_b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvd_b vd_b vd_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt, so the pair keeps its Vds with 1.35 V in
xvm_b vg_b vd_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc_b vg_b vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, dominant pole
xvo_b vdd vg_b vb_b vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ native, sources the gates' charge at start-up
xvs_b vb_b gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 5 uA
xvoff_b vg_b enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvr_b vb_b vvar_b vss sky130_fd_pr__res_high_po_0p35 l=171
xvrc_b vvar_b vc_b vss sky130_fd_pr__res_high_po_0p35 l=5.4
xvcf_b vc_b vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xvp_b vb_b run vvar_b vb_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=10.32 ps=20.64
xvn_b vb_b runf vvar_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre-charge timer
* About 0.25 uA into 5 pF opens the switches 8 to 18 us after enable over the range. Each
* switch has the same voltage on both sides by then, so the hand-over may fall in calibration.
xtsrc tmr gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1/40 of a unit
xtcap tmr vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xtrst tmr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinvp runb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long devices limit the crossover current
xtinvn runb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrinvp run runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinvn run runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfinvp runf run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfinvn runf run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output currents
* The current is a bandgap voltage over res_high_po, so it follows 1/R over the
* resistor corner and its product with a res_high_po elsewhere holds.
xmi_ldo si_ldo gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmic_ldo ib_ldo gpc si_ldo vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, port may sit at 0.5 to 0.9 V
xmi_pump si_pump gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmic_pump ib_pump gpc si_pump vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, port may sit at 0.5 to 0.9 V
xmi_div si_div gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmic_div ib_div gpc si_div vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, port may sit at 0.5 to 0.9 V
xmi_dum si_dum gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmic_dum ib_dum gpc si_dum vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, port may sit at 0.5 to 0.9 V
xmi_bufi si_bufi gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmic_bufi ib_bufi gpc si_bufi vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, port may sit at 0.5 to 0.9 V
xmi_bufq si_bufq gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
xmic_bufq ib_bufq gpc si_bufq vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, port may sit at 0.5 to 0.9 V
xmi_track si_track gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fifth of a unit, 2 uA for the tracking integrator
xmic_track ib_track gpc si_track vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode at the unit's density

* mid-range tap for the tracking integrator, 0.85 V
* The tap feeds only gates, so the filter carries no current. It keeps the preset mux's
* switching off vmid, which the integrator's mid preset copies onto vtrack. With the string
* unloaded, vmid is within 0.3 mV of its settled value at the first count over the range.
xrmid t17 vmid vss sky130_fd_pr__res_high_po_0p35 l=95  $ about 100 kOhm
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, 0.1 us with the string

* preset code, one inverter load on each port
xinv_pre0 pre0 vss vss vdd vdd preb0 sky130_fd_sc_hd__inv_1
xbuf_pre0 preb0 vss vss vdd vdd prel0 sky130_fd_sc_hd__inv_1
xinv_pre1 pre1 vss vss vdd vdd preb1 sky130_fd_sc_hd__inv_1
xbuf_pre1 preb1 vss vss vdd vdd prel1 sky130_fd_sc_hd__inv_1
xinv_pre2 pre2 vss vss vdd vdd preb2 sky130_fd_sc_hd__inv_1
xbuf_pre2 preb2 vss vss vdd vdd prel2 sky130_fd_sc_hd__inv_1
xinv_pre3 pre3 vss vss vdd vdd preb3 sky130_fd_sc_hd__inv_1
xbuf_pre3 preb3 vss vss vdd vdd prel3 sky130_fd_sc_hd__inv_1

* preset mux, a binary tree of transmission gates from tap 9 + code
xmux0_0a t9 preb0 m1_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 4 kOhm against the string's 14 kOhm
xmux0_0ap t9 prel0 m1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, passes the high taps
xmux0_0b t10 prel0 m1_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_0bp t10 preb0 m1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_1a t11 preb0 m1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_1ap t11 prel0 m1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_1b t12 prel0 m1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_1bp t12 preb0 m1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_2a t13 preb0 m1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_2ap t13 prel0 m1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_2b t14 prel0 m1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_2bp t14 preb0 m1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_3a t15 preb0 m1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_3ap t15 prel0 m1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_3b t16 prel0 m1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_3bp t16 preb0 m1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_4a t17 preb0 m1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_4ap t17 prel0 m1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_4b t18 prel0 m1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_4bp t18 preb0 m1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_5a t19 preb0 m1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_5ap t19 prel0 m1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_5b t20 prel0 m1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_5bp t20 preb0 m1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_6a t21 preb0 m1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_6ap t21 prel0 m1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_6b t22 prel0 m1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_6bp t22 preb0 m1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_7a t23 preb0 m1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_7ap t23 prel0 m1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_7b t24 prel0 m1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux0_7bp t24 preb0 m1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_0a m1_0 preb1 m2_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_0ap m1_0 prel1 m2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_0b m1_1 prel1 m2_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_0bp m1_1 preb1 m2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_1a m1_2 preb1 m2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_1ap m1_2 prel1 m2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_1b m1_3 prel1 m2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_1bp m1_3 preb1 m2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_2a m1_4 preb1 m2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_2ap m1_4 prel1 m2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_2b m1_5 prel1 m2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_2bp m1_5 preb1 m2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_3a m1_6 preb1 m2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_3ap m1_6 prel1 m2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_3b m1_7 prel1 m2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux1_3bp m1_7 preb1 m2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_0a m2_0 preb2 m3_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_0ap m2_0 prel2 m3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_0b m2_1 prel2 m3_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_0bp m2_1 preb2 m3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_1a m2_2 preb2 m3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_1ap m2_2 prel2 m3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_1b m2_3 prel2 m3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux2_1bp m2_3 preb2 m3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux3_0a m3_0 preb3 vsel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux3_0ap m3_0 prel3 vsel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux3_0b m3_1 prel3 vsel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux3_0bp m3_1 preb3 vsel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset amplifier
* Two complementary pairs cover 0.45 to 1.20 V at 1.71 V. The amplifier holds the replica
* below at the tap and drives only the follower gates, so the filter stays outside its loop.
xmbn1 bpa vsel tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt, covers 0.85 to 1.20 V
xmbn2 bpb r tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt, covers 0.85 to 1.20 V
xmbn3 tn gn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 12 uA tail
xmbp3 tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 16 uA tail
xmbp1 bna vsel tp tp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ lvt, bulk at source, covers 0.45 to 0.85 V
xmbp2 bnb r tp tp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ lvt, bulk at source, covers 0.45 to 0.85 V

* amplifier loads
xmla bpa bpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 6 uA diode, long L for matching
xmlb bpb bpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 6 uA diode, long L for matching
xmlc bna bna vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ wide lvt, low Vgs for the output at 0.25 V
xmld bnb bnb vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ wide lvt, low Vgs for the output at 0.25 V

* crossing mirrors
* Cascodes hold each mirror's Vds near its diode's, which sets the offset at the ends of the range.
xmxb nxc bpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ x3 of mlb
xmxc nx gpc nxc vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ cascode
xmxn nx nx vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=3 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ x3 of mld's density
xmyb pxc bnb vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=3 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ x3 of mld
xmyc px gn pxc vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.5 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ cascode
xmyp px px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ x3 of mlb's density

* amplifier output
xmoa gnd_r bpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ x3, 36 uA slews the follower gates
xmop opc px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ x3
xmopc gnd_r gpc opc vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ cascode, this side works at low codes
xmon onc nx vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=3 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ x3
xmonc gnd_r gn onc vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.5 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ cascode, this side works at high codes
xmoc gnd_r bna vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=3 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ x3, no cascode since it works down to 0.25 V
xcg gnd_r vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF, damps the loop through the followers' gate capacitance

* level shift between the follower gates, 5 uA
* The native device runs as a follower with its drain at vdd. As a diode it would sit at
* Vds = Vgs near zero and set the quiescent current several times too high.
xmsn dn_r gnd_r bm vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ native, so the gate stays below vdd at 1.20 V
xmsp gpd_r gpd_r bm bm sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16  $ sets about 100 uA in the followers, gate above 0.15 V at 0.45 V
xmsk gpd_r gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ half unit
xccp gnd_r gpd_r sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.5 pF moves the pmos gates with gnd_r at once

* replica of the output stage
* The amplifier senses this copy, whose drains sit where the followers' do, so vpre matches
* the tap with no load. Finger widths match the followers' because the models are binned.
xmenr dn_r enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own switch, so the output current never moves the replica's drain
xmrn dn_r gnd_r r vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 1/5 of xmfn
xmrp vss gpd_r r r sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9  $ 1/5 of xmfp

* output followers
* A push-pull source follower of about 100 uA drives the pump's switches and the filter.
* A large step drives one follower hard, so C1 charges in one slew.
xmen dn_o enb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  $ cuts the native follower off, it conducts at Vgs = 0
xmfn dn_o gnd_r vpre vss sky130_fd_pr__nfet_03v3_nvt w=84 l=0.5 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38  $ 21 fingers against 20, sources the pump's 6 uA offset sink
xmfp vss gpd_r vpre vpre sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18  $ x5 of the replica, bulk at source
xmnpre vpre enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ grounds vpre when off
xmngn gnd_r enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the native gates low when off
.ends bias
