* calcnt: calibration counter of fvco/2

* TSPC toggle stage, counting on the rising edge of ck, with keepers so that it
* holds its bit with ck stopped at either level. ckout = nand(q, clrb) clocks the
* next stage, and stays high through a clear so the clear makes no edge.
.subckt calcnt_tspc vdd vss ck clr clrb q ckout

* first stage x = not(qb)
xm1 xa qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up has only the low half period
xm2 x ck xa vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ next to x against charge sharing
xm3 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ x may fall in either clk phase
xm4 x ck xk vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long L so it only beats leakage
xm5 xk y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, as xm4

* second stage
xm6 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge has a half period
xm7 y x yn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast discharge limits the qb glitch
xm8 yn ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xm7
xm9 y qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper while ck is high
xm10 y qb yn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, through xm8 so ck low draws no current
xm11 y clr vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clear, beats xm6 and the keeper

* third stage
xm12 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ loads are two inverters and xm1
xm13 qb ck qbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weaker than xm7 against the glitch
xm14 qbn y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm13
xm15 qb clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear, beats the keeper

* static bit
xm16 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output wire and the nand
xm17 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about half the pmos
xm18 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
xm19 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* next clock
xm20 ckout q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the next stage's clock
xm21 ckout clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds ckout during a clear
xm22 ckout q ckm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xm23 ckm clrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
.ends calcnt_tspc

.subckt calcnt vdd vss clk gate clr q0 q1 q2 q3 q4 q5 q6 q7 ovf

* gate synchroniser
* The input AND is held open until the synchronised gate has fallen, so the
* clock gate below always closes on a whole clk cycle. The only short pulse on
* clka comes when gate rises, while both flops hold 0 and the clock gate is shut.
* clr also resets the synchroniser, so it is asserted only while gate is low.
xclrb clr vss vss vdd vdd clrb sky130_fd_sc_hd__inv_1
xopen gate gsync vss vss vdd vdd open sky130_fd_sc_hd__or2_1
xand clk open vss vss vdd vdd clka sky130_fd_sc_hd__and2_2
xsync1 clka gate clrb vss vss vdd vdd gmeta sky130_fd_sc_hd__dfrtp_1
xsync2 clka gmeta clrb vss vss vdd vdd gsync sky130_fd_sc_hd__dfrtp_1
xicg clka gsync vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* TSPC stages, bits 0 to 2
xbit0 vdd vss gclk clr clrb q0 ck1 calcnt_tspc
xbit1 vdd vss ck1 clr clrb q1 ck2 calcnt_tspc
xbit2 vdd vss ck2 clr clrb q2 ck3 calcnt_tspc

* ripple flip-flops, bits 3 to 7
xbit3 ck3 qn3 clrb vss vss vdd vdd q3 qn3 sky130_fd_sc_hd__dfrbp_1
xbit4 qn3 qn4 clrb vss vss vdd vdd q4 qn4 sky130_fd_sc_hd__dfrbp_1
xbit5 qn4 qn5 clrb vss vss vdd vdd q5 qn5 sky130_fd_sc_hd__dfrbp_1
xbit6 qn5 qn6 clrb vss vss vdd vdd q6 qn6 sky130_fd_sc_hd__dfrbp_1
xbit7 qn6 qn7 clrb vss vss vdd vdd q7 qn7 sky130_fd_sc_hd__dfrbp_1

* overflow toggle
* Not cleared by clr, so that every change of ovf is one wrap of the count.
xovf qn7 ovfn vss vss vdd vdd ovf ovfn sky130_fd_sc_hd__dfxbp_1

* wire
cclka clka vss 4f
cgclk gclk vss 3f
cck1 ck1 vss 2f
cck2 ck2 vss 2f
cck3 ck3 vss 2f
.ends calcnt
