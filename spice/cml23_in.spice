* Kutiq divider input stage: CML pair on a tank node pair, AC coupled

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

.ends cml23_in
