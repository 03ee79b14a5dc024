* tspc23: TSPC 2/3 divider cell

.subckt tspc23 vdd vss clk p modin fo modout

* Three positive-edge TSPC flip-flops with the next-state logic folded into
* their first stage: q1 <= !q1 | q2, q2 <= !q1 & modin & p, m <= !q1 & modin.
* fo is q1, and a swallow holds it high for a second clk period. modin and p
* are sampled on the clk edge where fo rises, and modout is high for the clk
* period that follows.

* prescaler flop, first stage x1 = nand(q1, q2b)
xm1 x1 clk x1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next to x1, so x1 shares no charge while clk is high
xm2 x1a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ above the clock device
xm3 x1a q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xm2
xm4 x1 q1 x1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xm5 x1n q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* prescaler flop, second stage
xm6 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge has a half period
xm7 y1 x1 y1n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast discharge limits the output glitch
xm8 y1n clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as xm7

* prescaler flop, third stage
xm9 q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one inverter and a nand pair
xm10 q1 clk q1n vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ kept weaker than xm7 against the glitch
xm11 q1n y1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as xm10

* static copies of q1
xm12 q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives fo inverter and two nands
xm13 q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about half the pmos
xm14 fo q1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=6.58 $ drives the next cell's clock, about 20 fF
xm15 fo q1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pmos width

* swallow flop, first stage x2 = nand(q1b, modin, p)
xm16 x2 clk x2a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ x2 has the whole low phase to rise
xm17 x2a q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ above the clock device
xm18 x2a modin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm17
xm19 x2a p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm17
xm20 x2 q1b x2n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xm21 x2n1 modin x2n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xm22 x2n2 p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series

* swallow flop, second and third stages
xm23 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm6
xm24 y2 x2 y2n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xm7
xm25 y2n clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xm8
xm26 q2b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ loads are one nand input pair
xm27 q2b clk q2bn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak against the glitch
xm28 q2bn y2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as xm27

* modulus flop, first stage x3 = nand(q1b, modin)
xm29 x3 clk x3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ modin path has a whole clk period
xm30 x3a q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ above the clock device
xm31 x3a modin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm30
xm32 x3 q1b x3n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xm33 x3n modin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series

* modulus flop, second and third stages
xm34 y3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm6
xm35 y3 x3 y3n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xm7
xm36 y3n clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xm8
xm37 mb y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one inverter load
xm38 mb clk mbn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak against the glitch
xm39 mbn y3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as xm38

* modout to the previous cell
xm40 modout mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two kit flip-flop inputs in cml23 and a wire
xm41 modout mb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about half the pmos

* wire
c1 q1 vss 1f
c2 fo vss 2f
c3 modout vss 3f
.ends
