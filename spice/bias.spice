* Kutiq bias: Banba bandgap, reference string and preset buffer

.subckt bias vdd vss en sel_lo sel_hi vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq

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
* The kick pulls gp down until vref passes the inverter threshold, about 0.65 of
* its final value. Below that the pnp are nearly off and the amplifier has no gain.
xinv_st vref vss vss vdd vdd kick sky130_fd_sc_hd__inv_1
xmsu1 gp kick sk vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long L limits the kick
xmsu2 sk en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ kick only while enabled

* reference string, 27 units: taps at 9, 17 and 25 give 0.45, 0.85 and 1.25 V
xms vref gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.82 l=4 nf=1 ad=5.458 as=5.458 pd=38.22 ps=38.22  $ unit scaled to 0.94 for vref = 1.35 V
xrs1 vref rs26 vss sky130_fd_pr__res_high_po_0p69 l=10.15  $ unit, 5.3 kOhm, one length so ratios hold
xrs2 rs26 tap_hi vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs3 tap_hi rs24 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs4 rs24 rs23 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs5 rs23 rs22 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs6 rs22 rs21 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs7 rs21 rs20 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs8 rs20 rs19 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs9 rs19 rs18 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs10 rs18 tap_mid vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs11 tap_mid rs16 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs12 rs16 rs15 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs13 rs15 rs14 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs14 rs14 rs13 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs15 rs13 rs12 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs16 rs12 rs11 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs17 rs11 rs10 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs18 rs10 tap_lo vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs19 tap_lo rs8 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs20 rs8 rs7 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs21 rs7 rs6 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs22 rs6 rs5 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs23 rs5 rs4 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs24 rs4 rs3 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs25 rs3 rs2 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs26 rs2 rs1 vss sky130_fd_pr__res_high_po_0p69 l=10.15
xrs27 rs1 vss vss sky130_fd_pr__res_high_po_0p69 l=10.15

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

* preset select, sel_lo wins if both are set
xinv_lo sel_lo vss vss vdd vdd sel_lo_b sky130_fd_sc_hd__inv_1
xnor_mid sel_lo sel_hi vss vss vdd vdd mid sky130_fd_sc_hd__nor2_1
xinv_mid mid vss vss vdd vdd mid_b sky130_fd_sc_hd__inv_1
xinv_hi sel_hi vss vss vdd vdd sel_hi_b sky130_fd_sc_hd__inv_1
xnor_hi sel_hi_b sel_lo vss vss vdd vdd hi sky130_fd_sc_hd__nor2_1
xinv_hib hi vss vss vdd vdd hi_b sky130_fd_sc_hd__inv_1
xmtn_lo tap_lo sel_lo vsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ min size, gate load only
xmtp_lo tap_lo sel_lo_b vsel vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, gate load only
xmtn_mid tap_mid mid vsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ min size, gate load only
xmtp_mid tap_mid mid_b vsel vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, gate load only
xmtn_hi tap_hi hi vsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ min size, gate load only
xmtp_hi tap_hi hi_b vsel vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt min L, gate load only

* preset buffer
* Two complementary pairs feed one class-A output, because no single pair covers
* 0.45 to 1.25 V at 1.71 V. The 100 pF load sets the dominant pole.

* buffer nmos pair
xmbn1 bpa vsel tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt, covers 0.85 to 1.25 V
xmbn2 bpb vpre tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt, covers 0.85 to 1.25 V
xmbn3 tn gn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 12 uA tail

* buffer pmos pair
xmbp3 tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 16 uA tail
xmbp1 bna vsel tp tp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ lvt, bulk at source, covers 0.45 to 0.85 V
xmbp2 bnb vpre tp tp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ lvt, bulk at source, covers 0.45 to 0.85 V

* buffer loads
xmla bpa bpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 6 uA diode
xmlb bpb bpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 6 uA diode
xmlc bna bna vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ lvt keeps the pmos pair drains low
xmld bnb bnb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ lvt keeps the pmos pair drains low

* buffer crossing mirrors
xmxb nx bpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ x5 of mlb
xmxn nx nx vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=3 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ lvt, low Vdsat
xmyb px bnb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ x8 of mld
xmyp px px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 64 uA diode

* buffer output
xmoa vpre bpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ x5, L=3 for output offset
xmop vpre px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ x8, L=3 for output offset
xmon vpre nx vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=3 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ x5, L=3 for output offset
xmoc vpre bna vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ x8, L=3 for output offset
xco vpre vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4 pF holds phase margin with the switch open
xmnpre vpre enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ grounds vpre when off
.ends bias

