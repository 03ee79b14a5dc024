* Kutiq first divider cell: CML input stage, CML 2/3 cell, CMOS converter and retiming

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
.ends cml23_latchf

.subckt cml23 vdd vss clkp clkn p0 modin fo modout divin divout ib
xin vdd vss clkp clkn ckp ckn ib cml23_in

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
* drives the tspc23 clock and the retiming flip-flops' clock devices, about 25 fF
xb2n fo edge vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2p fo edge vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Retiming on the rising edge of fo in TSPC flip-flops as in tspc23, because the kit's
* flip-flops, drawn and extracted, stop toggling at 1.23 GHz at ss, 1.71 V, -40 C. The third
* stage holds what the first stage gave before the edge.

* divin: inverting first stage, so divout is divin after the edge
xdf1 dx fo dxa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next to dx
xdf2 dxa divin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdf3 dx divin vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdf4 dy fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, as in tspc23
xdf5 dy dx dyn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdf6 dyn fo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdf7 dq dy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdf8 dq fo dqn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak against the glitch
xdf9 dqn dy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdf10 divout dq vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a wire to the next block
xdf11 divout dq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* modin, the same flip-flop
xmf1 mx fo mxa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ next to mx
xmf2 mxa modin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf3 mx modin vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmf4 my fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, as in tspc23
xmf5 my mx myn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmf6 myn fo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmf7 mq my vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf8 mq fo mqn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak against the glitch
xmf9 mqn my vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmf10 modout mq vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a wire to the next block
xmf11 modout mq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* swallow request: nand(modin, p0) sampled with fo rising into heldb, released on fo falling.
* Release on the falling edge because the second flip-flop samples q1 while fo is high.
xrf1 rx fo rxa vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rx has the whole low phase to rise
xrf2 rxa modin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf3 rxa p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf4 rx modin rxn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xrf5 rxn p0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf6 ry fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge, as in tspc23
xrf7 ry rx ryn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrf8 ryn fo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrf9 heldb ry vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf10 heldb fo rqn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak against the glitch
xrf11 rqn ry vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* clocked inverter, transparent while fo is low; edge is fo's complement
xhl1 hs fo hsa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhl2 hsa heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhl3 hs edge hsn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xhl4 hsn heldb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xhl5 swallowb hs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the 9 um force device of xm2
xhl6 swallowb hs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cml23
