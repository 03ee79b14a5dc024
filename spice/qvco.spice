* Kutiq quadrature LC VCO

* One core of the pair. Each branch stacks coupling pfet, switching pfet, tank
* node, switching nfet and coupling nfet with no tail device ("High performance
* QVCO design with series coupling in CMOS technology", section 2). cp and cn
* are the coupling gates of the p and n branches.
.subckt qvco_core vdd_vco vss vctrl vtrack vbias sw0 sw1 sw2 sw3 b0 b1 b2 b3 p n cp cn

* switching pairs
* 60 um lvt for start-up at ss and -40 C on the 1.35 V stack
xmnp p n snp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48
xmnn n p snn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48
* 3x the nfet for hole mobility, and lvt pfet length is at least 0.35
xmpp p n spp vdd_vco sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=36 ad=26.1 as=26.1 pd=190.4 ps=190.4
xmpn n p spn vdd_vco sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=36 ad=26.1 as=26.1 pd=190.4 ps=190.4

* series coupling
* 2.5x the switch, so gm/gds in triode gives Gmc/Gm of 0.46
xmcnp snp cp vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=158.7 ps=158.7
xmcnn snn cn vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=158.7 ps=158.7
* 1.7x the switch for Gmc/Gm of 0.44
xmcpp spp cp vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4
xmcpn spn cn vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4

* source degeneration
* two MIMs in opposite sense so their bottom-plate loads match, 0.58 pF in all
xcdeg1 snp snn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdeg2 snn snp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* tracking varactor
* The tank has no room for the 3.7% of reach that the tracking path needs, so this one
* only carries the port. Drain and source sit on vss, so the pfet never inverts.
xcttp p tp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcttn n tn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 6 um2 of gate, about 0.3% of the carrier each way
xmtrkp vss tp vss vtrack sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtrkn vss tn vss vtrack sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrtrkp tp vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrtrkn tn vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4

* fixed tank capacitance
* 54 fF puts band 8 back at 2.40 GHz at vctrl 0.85 V beside the tracking varactor
xcfixp p vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xcfixn n vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* varactors tapped through MIM
* tap twice the varactor maximum, about 2 band steps over the window
xctapp p gp sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
xctapn n gn sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
* accumulation mode, nwell on vctrl, 36 um2 of gate
xmvarp vctrl gp vctrl vctrl sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
xmvarn vctrl gn vctrl vctrl sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
* 5 kOhm keeps the gate time constant near 5 ns. A larger value lets the two
* cores settle apart after a kick and shows up as a slow I/Q error.
xrvarp gp vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4
xrvarn gn vbias vss sky130_fd_pr__res_high_po_0p35 l=5.4

* band bank
* a set bit opens its switch, so the frequency rises with the code
* 50 fF unit for a 1% step, switches scaled with their capacitor
xcb0p p pb0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb0n n nb0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsb0a pb0 sw0 nb0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb0b nb0 sw0 pb0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 40 kOhm bias on each plate, high against the tank
xrb0p pb0 b0 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb0n nb0 b0 vss sky130_fd_pr__res_high_po_0p35 l=43

xcb1p p pb1 sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xcb1n n nb1 sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xsb1a pb1 sw1 nb1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb1b nb1 sw1 pb1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrb1p pb1 b1 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb1n nb1 b1 vss sky130_fd_pr__res_high_po_0p35 l=43

xcb2p p pb2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2n n nb2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsb2a pb2 sw2 nb2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb2b nb2 sw2 pb2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrb2p pb2 b2 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb2n nb2 b2 vss sky130_fd_pr__res_high_po_0p35 l=43

xcb3p p pb3 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xcb3n n nb3 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xsb3a pb3 sw3 nb3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xsb3b nb3 sw3 pb3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
xrb3p pb3 b3 vss sky130_fd_pr__res_high_po_0p35 l=43
xrb3n nb3 b3 vss sky130_fd_pr__res_high_po_0p35 l=43

.ends qvco_core

.subckt qvco vdd vdd_vco vss vctrl vtrack b0 b1 b2 b3 ip in qp qn

* I core coupled from Q, Q core from inverted I, so Q lags I
xcorei vdd_vco vss vctrl vtrack vbias sw0 sw1 sw2 sw3 b0 b1 b2 b3 ip in qp qn qvco_core
xcoreq vdd_vco vss vctrl vtrack vbias sw0 sw1 sw2 sw3 b0 b1 b2 b3 qp qn in ip qvco_core

* bank switch gates
xinv0 b0 vss vss vdd vdd sw0 sky130_fd_sc_hd__inv_1
xinv1 b1 vss vss vdd vdd sw1 sky130_fd_sc_hd__inv_1
xinv2 b2 vss vss vdd vdd sw2 sky130_fd_sc_hd__inv_1
xinv3 b3 vss vss vdd vdd sw3 sky130_fd_sc_hd__inv_1

* varactor gate bias
* 1.04 V from the regulated supply centres the C(V) step in the vctrl window
xrbias1 vdd_vco vbias vss sky130_fd_pr__res_high_po_0p35 l=32
xrbias2 vbias vss vss sky130_fd_pr__res_high_po_0p35 l=108
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends qvco
