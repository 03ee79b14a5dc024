* Kutiq tri-state PFD with lock-window flag

* Port timing of wide: it is valid from 0.5 ns after a rising ref edge until the
* next rising ref edge, and reports whether an UP or DN pulse passed about 1.5 ns
* during the previous ref cycle. It never changes earlier than 0.2 ns after the
* edge, which is the hold margin for a flip-flop clocked by ref. A long DN pulse
* passes the threshold before the ref edge that ends it, so it is reported in
* the cycle which that edge starts.

.subckt pfd vdd vss ref div up upb dn dnb wide

* input buffers
* ref also clocks the flag register, so div carries an equal dummy gate to keep
* the two inputs loaded alike.
xrefb ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
xrefc refb vss vss vdd vdd refc sky130_fd_sc_hd__inv_1
xdivdummy div vss vss vdd vdd divdummy sky130_fd_sc_hd__inv_1

* phase flip-flops
xffup ref vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffdn div vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* reset path, about 150 ps
* The release waits for a delayed copy of rst0. With both clocks high, the faster flip-flop
* cleared first and ended a bare 0.25 ns reset while the other's master still held a one, which
* then set UP again without a ref edge.
xrstand qu qd vss vss vdd vdd rst0 sky130_fd_sc_hd__nand2_1
xrsthold rst0 vss vss vdd vdd rsthold sky130_fd_sc_hd__clkdlybuf4s25_1
xrstgate rst0 rsthold vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1

* UP drivers
* The complement goes through an always-on pass gate in place of the first
* inverter, so up and upb switch after matched delays.
xupi1 qu vss vss vdd vdd qun sky130_fd_sc_hd__inv_1
xupi2 qun vss vss vdd vdd up sky130_fd_sc_hd__inv_2
* same as the inv_1 pull-down
xmupn qu vdd qut vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
* same as the inv_1 pull-up
xmupp qu vss qut vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupbi qut vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
* matches the timer gate on qun
xupbload qut vss vss vdd vdd upbload sky130_fd_sc_hd__inv_1

* DN drivers
xdni1 qd vss vss vdd vdd qdn sky130_fd_sc_hd__inv_1
xdni2 qdn vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
* same as the inv_1 pull-down
xmdnn qd vdd qdt vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
* same as the inv_1 pull-up
xmdnp qd vss qdt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnbi qdt vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xdnbload qdt vss vss vdd vdd dnbload sky130_fd_sc_hd__inv_1

* pulse timer
* The ramp charges through a poly resistor into gate oxide, which does not
* follow the MIM corner. The resistor corner (+15% at ss_hot, -14% at ff_cold)
* then sets most of the threshold spread.
* actb is an AND of qun and qdn rather than a NOR of qu and qd. The NOR pull-up
* is a series stack, and its slow rising edge kept the ramp charging about
* 0.13 ns after UP had ended.
xactb qun qdn vss vss vdd vdd actb sky130_fd_sc_hd__and2_1
* on resistance small against the resistor
xmrampp rtop actb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* empties the ramp within 0.5 ns
xmrampn ramp actb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 31 kOhm, sets the threshold
xrramp rtop ramp vss sky130_fd_pr__res_high_po_0p35 l=29.5
* about 100 fF, inverted over the whole ramp
xmrampc vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp detector
* We trip near the NMOS threshold instead of mid-supply. The trip point rises
* at ff_cold and falls at ss_hot, which takes back part of the resistor spread.
xmdetn hitb ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak on purpose for the low trip point
xmdetp hitb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhit hitb vss vss vdd vdd hit sky130_fd_sc_hd__inv_1

* set pulse on the timer edge
xhitdly hit vss vss vdd vdd hitd sky130_fd_sc_hd__clkdlybuf4s50_1
xset hitb hitd vss vss vdd vdd set sky130_fd_sc_hd__nor2_1

* clear pulse after the ref edge
* The set pulse (0.27 to 0.49 ns) must outlast the clear (0.13 to 0.20 ns). A
* timer edge that lands inside the clear then leaves the latch set, and a long
* DN pulse still high at the edge is not counted twice.
xclrdly refc vss vss vdd vdd refcd sky130_fd_sc_hd__clkdlybuf4s15_1
xclrinv refcd vss vss vdd vdd refcdb sky130_fd_sc_hd__inv_1
xclr refc refcdb vss vss vdd vdd clrb sky130_fd_sc_hd__nand2_1

* sticky latch and flag register
xsticky sticky clrb set vss vss vdd vdd sticky sky130_fd_sc_hd__a21o_1
xffwide refc sticky vss vss vdd vdd wide sky130_fd_sc_hd__dfxtp_1

.ends pfd
