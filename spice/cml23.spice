* Kutiq first divider cell: CML input stage, CML 2/3 cell, CMOS converter and retiming

* CML input stage on a tank node pair, AC coupled
.subckt cml23_in vdd vss inp inn outp outn ib
* 20 uA bias input, long L for mirror accuracy
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input gate bias: a pair device over a wide diode, so the tail keeps about 0.5 V of headroom
xrbias vdd vbias vss sky130_fd_pr__res_high_po_0p35 l=30
* narrow replica of the pair device
xrep1 vbias vbias rep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wide so it sits near threshold
xrep2 rep rep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling
xcdec vbias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* coupling caps, 8x the pair's gate load
xccp inp gatep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn inn gaten sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 40 kOhm puts the coupling corner near 70 MHz
xrbp gatep vbias vss sky130_fd_pr__res_high_po_0p35 l=40
xrbn gaten vbias vss sky130_fd_pr__res_high_po_0p35 l=40

* input pair, 4 um keeps the tank load near 8 fF a side
xinp outn gatep tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn outp gaten tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 400 uA tail, 20x the bias device
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* loads: 1 kOhm for 0.4 V swing. The shared resistor, twice as wide, drops the common mode
* so the latch clock pairs stay saturated at fast and 1.89 V, yet leaves the latch tails
* 0.25 V at slow, 1.71 V and -40 C.
xrshift vdd top vss sky130_fd_pr__res_high_po_1p41 l=1
xrlp top outp vss sky130_fd_pr__res_high_po_0p69 l=1
xrln top outn vss sky130_fd_pr__res_high_po_0p69 l=1

cwgp gatep vss 2f
cwgn gaten vss 2f
.ends cml23_in

* CML latch, transparent while ck is high
.subckt cml23_latch vdd vss ck ckb dp dn qp qn ib
xckt track ck tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckh hold ckb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3 um switches fully at 0.4 V swing
xdp qn dp track vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn qp dn track vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* loop gain above one at ss, 105 C with low passives, where the load is lowest
xhp qn qp hold vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhn qp qn hold vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 200 uA tail, 10x the bias device
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 2 kOhm for 0.4 V swing
xrp vdd qp vss sky130_fd_pr__res_high_po_0p69 l=3
xrn vdd qn vss sky130_fd_pr__res_high_po_0p69 l=3
cwp qp vss 2f
cwn qn vss 2f
.ends cml23_latch

* CML latch with a force input that drives the stored bit to 0 while force is high
.subckt cml23_latchf vdd vss ck ckb dp dn force qp qn ib
xckt track ck tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckh hold ckb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp qn dp track vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn qp dn track vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3x the data device, so it wins when both gates are high
xforce qp force track vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xhp qn qp hold vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhn qp qn hold vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrp vdd qp vss sky130_fd_pr__res_high_po_0p69 l=3
xrn vdd qn vss sky130_fd_pr__res_high_po_0p69 l=3
cwp qp vss 2f
cwn qn vss 2f
.ends cml23_latchf

.subckt cml23 vdd vss clkp clkn p0 modin fo modout divin divout ib
xin vdd vss clkp clkn ckp ckn ib cml23_in
cwckp ckp vss 5f
cwckn ckn vss 5f

* state: first flip-flop gives the output, second one holds the extra cycle
* D1 = NOR(Q1, Q2), D2 = Q1 AND swallow
xm1 vdd vss ckn ckp q1n q1p q2p m1p m1n ib cml23_latchf
xs1 vdd vss ckp ckn m1p m1n q1p q1n ib cml23_latch
xm2 vdd vss ckn ckp q1p q1n swallowb m2p m2n ib cml23_latchf
xs2 vdd vss ckp ckn m2p m2n q2p q2n ib cml23_latch

* CMOS converter, a differential pair on both latch outputs with a mirror load
* 120 uA, 6x the bias device, slews amp for divide by 2 above 4 GHz at ss_hot
xcvt cvtail ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* 4 um switches fully on the latches' 0.4 V swing
xcvinp cvmir q1p cvtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvinn amp q1n cvtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide for a low Vgs, so the pair keeps its drain headroom at slow and cold
xcvmd cvmir cvmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvmo amp cvmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* restores amp to the rails
xb1n edge amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p edge amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the tspc23 clock and four kit clock pins
xb2n fo edge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p fo edge vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwfo fo vss 5f

* retiming of divin and modin on the rising edge of fo
xdiv fo divin vss vss vdd vdd divout sky130_fd_sc_hd__dfxtp_1
xmod fo modin vss vss vdd vdd modout sky130_fd_sc_hd__dfxtp_1

* swallow request: sampled with fo rising, released on fo falling
* Release on the falling edge because the second flip-flop samples Q1 while fo is high.
xnand modin p0 vss vss vdd vdd requestb sky130_fd_sc_hd__nand2_1
xreq fo requestb vss vss vdd vdd heldb sky130_fd_sc_hd__dfxtp_1
xhold heldb fo vss vss vdd vdd swallowb sky130_fd_sc_hd__dlxtn_1
cwsw swallowb vss 3f
.ends cml23
