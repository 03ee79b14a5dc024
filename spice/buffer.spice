* Kutiq clock output buffer, tank to CMOS

.subckt buffer vdd vss en inp inn outp outn ib
* takes the 20 uA bias, which the self-biased stages do not need
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* header and footer, wide so the first stage loses little drive to them
xhead railp enb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xfoot railn en vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* Park the two sides in opposite states when off, to avoid a fight in the cross-coupled pair.
xoffp firstp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn firstn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coupling caps, about 6x the first stage's input
xccp inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 10 kOhm feedback sets each input at its own trip point, and with the coupling cap keeps the
* corner near 80 MHz so the input settles in about 2 ns
xrfp gatep firstp vss sky130_fd_pr__res_high_po_0p35 l=10
xrfn gaten firstn vss sky130_fd_pr__res_high_po_0p35 l=10

* first stage, sized for gain at 2.46 GHz within the tank load. The first two stages are
* four times the minimum for drive, because the second stage's threshold mismatch against
* the first stage's slow edge sets much of the I/Q skew. Their NMOS are low-threshold: at
* ss, 1.71 V, -40 C the two thresholds of a standard inverter add up to nearly the supply,
* and the buffer stopped below 0.25 V a side. The second stage matches the first, so its trip
* point follows the first stage's bias.
xs1np firstp gatep railn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs1pp firstp gatep railp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xs1nn firstn gaten railn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs1pn firstn gaten railp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* second stage
xs2np secondp firstp vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xs2pp secondp firstp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xs2nn secondn firstn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xs2pn secondn firstn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* cross-coupled pair holds the two sides in antiphase, a quarter of the second stage
xxnp secondn secondp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxpp secondn secondp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xxnn secondp secondn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxpn secondp secondn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* output stage for 50 fF of clock distribution. The PMOS is 21 um because the high time
* shrinks at cold and grows at hot, and this width puts the two ends about equally far from 50%.
xs3np outn secondp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs3pp outn secondp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=4 ad=3.045 as=4.5675 pd=22.16 ps=33.24
xs3nn outp secondn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs3pn outp secondn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=4 ad=3.045 as=4.5675 pd=22.16 ps=33.24

cwgp gatep vss 2f
cwgn gaten vss 2f
cwsp secondp vss 3f
cwsn secondn vss 3f
.ends buffer
