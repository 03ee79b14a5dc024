* Kutiq quadrature LC VCO

* One core of the pair. Each branch stacks coupling pfet, switching pfet, tank
* node, switching nfet and coupling nfet with no tail device ("High performance
* QVCO design with series coupling in CMOS technology", section 2). cp and cn
* are the coupling gates of the p and n branches.
*
* Every wide device is split into instances of at most 40 um. The kit's model
* gives each instance one 50 Ohm body network, so a single 300 um instance puts
* its junctions and its channel behind 50 Ohm and costs the tank half its Q.
.subckt qvco_core vdd_vco vss vctrl vtrack vbias vbh vbt sw0 sw1 sw2 sw3 b0 b1 b2 b3 p n cp cn

* switching pairs
* 60 um lvt, so the stack starts within the supply's 1.51 V ceiling at slow and cold
xmnp1 p n snp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmnp2 p n snp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmnn1 n p snn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmnn2 n p snn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
* 3x the nfet for hole mobility, and lvt pfet length is at least 0.35
xmpp1 p n spp vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpp2 p n spp vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpp3 p n spp vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpp4 p n spp vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpp5 p n spp vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpn1 n p spn vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpn2 n p spn vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpn3 n p spn vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpn4 n p spn vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03
xmpn5 n p spn vdd_vco sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=7 ad=5.22 as=5.22 pd=38.03 ps=38.03

* series coupling
* 2.5x the switch, so gm/gds in triode gives Gmc/Gm of 0.46
xmcnp1 snp cp vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcnp2 snp cp vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcnp3 snp cp vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcnp4 snp cp vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcnn1 snn cn vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcnn2 snn cn vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcnn3 snn cn vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcnn4 snn cn vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.15 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
* 1.7x the switch for Gmc/Gm of 0.44
xmcpp1 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpp2 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpp3 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpp4 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpp5 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpp6 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpp7 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpp8 spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn1 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn2 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn3 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn4 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn5 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn6 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn7 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82
xmcpn8 spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=37.5 l=0.35 nf=8 ad=5.438 as=5.438 pd=39.82 ps=39.82

* source degeneration
* Two MIMs in opposite sense so their bottom-plate loads match, 0.58 pF in all.
* A larger value shorts the coupling's differential drive at the sources.
xcdeg1 snp snn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdeg2 snn snp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* main varactor, two segments tapped through MIM
* The drains and sources sit on vss, so the pfet never inverts. With them on the
* well it inverted at the top of the window when fast and hot, and the curve folded.
* Segment a is biased at 0.90 V and segment b at 1.35 V, so their C(V) steps are
* staggered and the gain stays within 32 to 63 MHz/V near the window centre.
* tap twice the segment's maximum, about 0.8 band steps a segment
xctapp p gp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xctapn n gn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* 31 um2 of gate a side
xmvarp1 vss gp vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvarp2 vss gp vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvarn1 vss gn vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvarn2 vss gn vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
* 5 kOhm keeps the gate time constant near 4 ns. A larger value lets the two
* cores settle apart after a kick and shows up as a slow I/Q error.
xrvarp gp vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrvarn gn vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcthp p hp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcthn n hn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xmvahp1 vss hp vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvahp2 vss hp vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvahn1 vss hn vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvahn2 vss hn vss vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xrvahp hp vbh vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrvahn hn vbh vss sky130_fd_pr__res_high_po_0p35 l=5.4

* tracking varactor
* Same kind as the main one, on vtrack, 240 um2 of gate behind a 4 pF tap.
* A larger one reaches further but slows the settling of the I/Q phase after a
* kick, because its capacitance moves with the swing.
xcttp p tp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcttn n tn sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xmtrkp1 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp2 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp3 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp4 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp5 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp6 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp7 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp8 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp9 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp10 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp11 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkp12 vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn1 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn2 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn3 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn4 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn5 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn6 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn7 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn8 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn9 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn10 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn11 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrkn12 vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
* 0.56 kOhm against 6 pF, so the gates settle in about 3 ns
xrtrkp tp vbt vss sky130_fd_pr__res_high_po_0p35 l=0.6
xrtrkn tn vbt vss sky130_fd_pr__res_high_po_0p35 l=0.6

* band bank
* a set bit opens its switch, so the frequency rises with the code
* 115 fF unit for a 1.3% step, switches scaled with their capacitor
xcb0p p pb0 sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
xcb0n n nb0 sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
xsb0a pb0 sw0 nb0 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=3 ad=2.03 as=2.03 pd=14.87 ps=14.87
xsb0b nb0 sw0 pb0 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=3 ad=2.03 as=2.03 pd=14.87 ps=14.87
* 40 kOhm bias on each plate, high against the tank
xrb0p pb0 b0 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb0n nb0 b0 vss sky130_fd_pr__res_high_po_0p35 l=43

xcb1p p pb1 sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xcb1n n nb1 sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xsb1a pb1 sw1 nb1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.06 as=4.06 pd=29.74 ps=29.74
xsb1b nb1 sw1 pb1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.06 as=4.06 pd=29.74 ps=29.74
xrb1p pb1 b1 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb1n nb1 b1 vss sky130_fd_pr__res_high_po_0p35 l=43

xcb2p p pb2 sky130_fd_pr__cap_mim_m3_1 w=15.17 l=15.17
xcb2n n nb2 sky130_fd_pr__cap_mim_m3_1 w=15.17 l=15.17
xsb2a1 pb2 sw2 nb2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.06 as=4.06 pd=29.74 ps=29.74
xsb2a2 pb2 sw2 nb2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.06 as=4.06 pd=29.74 ps=29.74
xsb2b1 nb2 sw2 pb2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.06 as=4.06 pd=29.74 ps=29.74
xsb2b2 nb2 sw2 pb2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=6 ad=4.06 as=4.06 pd=29.74 ps=29.74
xrb2p pb2 b2 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb2n nb2 b2 vss sky130_fd_pr__res_high_po_0p35 l=43

xcb3p p pb3 sky130_fd_pr__cap_mim_m3_1 w=21.45 l=21.45
xcb3n n nb3 sky130_fd_pr__cap_mim_m3_1 w=21.45 l=21.45
xsb3a1 pb3 sw3 nb3 vss sky130_fd_pr__nfet_01v8 w=37.333 l=0.15 nf=7 ad=5.413 as=5.413 pd=39.363 ps=39.363
xsb3a2 pb3 sw3 nb3 vss sky130_fd_pr__nfet_01v8 w=37.333 l=0.15 nf=7 ad=5.413 as=5.413 pd=39.363 ps=39.363
xsb3a3 pb3 sw3 nb3 vss sky130_fd_pr__nfet_01v8 w=37.333 l=0.15 nf=7 ad=5.413 as=5.413 pd=39.363 ps=39.363
xsb3b1 nb3 sw3 pb3 vss sky130_fd_pr__nfet_01v8 w=37.333 l=0.15 nf=7 ad=5.413 as=5.413 pd=39.363 ps=39.363
xsb3b2 nb3 sw3 pb3 vss sky130_fd_pr__nfet_01v8 w=37.333 l=0.15 nf=7 ad=5.413 as=5.413 pd=39.363 ps=39.363
xsb3b3 nb3 sw3 pb3 vss sky130_fd_pr__nfet_01v8 w=37.333 l=0.15 nf=7 ad=5.413 as=5.413 pd=39.363 ps=39.363
xrb3p pb3 b3 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb3n nb3 b3 vss sky130_fd_pr__res_high_po_0p35 l=43

.ends qvco_core

.subckt qvco vdd vdd_vco vss vctrl vtrack b0 b1 b2 b3 ip in qp qn vvar_a vvar_b vvar_t

* I core coupled from Q, Q core from inverted I, so Q lags I
xcorei vdd_vco vss vctrl vtrack vbias vbh vbt sw0 sw1 sw2 sw3 b0 b1 b2 b3 ip in qp qn qvco_core
xcoreq vdd_vco vss vctrl vtrack vbias vbh vbt sw0 sw1 sw2 sw3 b0 b1 b2 b3 qp qn in ip qvco_core

* bank switch gates
xinv0 b0 vss vss vdd vdd sw0 sky130_fd_sc_hd__inv_1
xinv1 b1 vss vss vdd vdd sw1 sky130_fd_sc_hd__inv_1
xinv2 b2 vss vss vdd vdd sw2 sky130_fd_sc_hd__inv_1
xinv3 b3 vss vss vdd vdd sw3 sky130_fd_sc_hd__inv_1

* varactor biases
* The levels come from the bias block's bandgap string, never from vdd_vco. Each is
* filtered again here, because the swing's rectified charge on the gates would otherwise
* pull a long wire from the bias block.
xrfa vvar_a vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcfa vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrfb vvar_b vbh vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcfb vbh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrft vvar_t vbt vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcft vbt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends qvco
