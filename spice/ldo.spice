* ldo: QVCO supply regulator, unity-gain follower of vref

.subckt ldo vdd vss en vref ib vdd_vco

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias input and nmos mirrors
* input diode sized for about 0.78 V at 20 uA
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiboff ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8x, 160 uA tail, the pair's thermal noise falls with its gm
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 1x, 20 uA into the pmos bias diode
xnbp vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5x, 10 uA into the pmos cascode bias
xnbpc vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5x, 100 uA minimum load keeps the pass device's gm up at no load
xbleed vdd_vco ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=2.9 as=2.9 pd=21.45 ps=21.45

* pmos bias from vdd
* same density as the top sources
xpbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode puts vbpc about 1.5 V under vdd, top sources keep 0.3 V
xpbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5x of vbp, 10 uA
xpbnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long diode sets vbnc near 1.17 V for the wide-swing mirror
xnbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference filter
* vref carries about 400 nV/rtHz of bandgap noise out to 1 MHz, and a follower passes it
* to the cores unchanged. 4 MOhm and 10 pF put the corner near 4 kHz.
xrf1 vref rf1 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf10 rf9 rf10 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf11 rf10 rf11 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf12 rf11 rf12 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf13 rf12 rf13 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf14 rf13 rf14 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf15 rf14 rf15 vss sky130_fd_pr__res_high_po_0p35 l=250
xrf16 rf15 vfilt vss sky130_fd_pr__res_high_po_0p35 l=250
xcf vfilt vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* start-up
* Through the filter vdd_vco would take hundreds of microseconds to come up. So while the
* timer runs, the pair follows vref directly and the filter capacitor is charged from vref
* itself, whose 110 uA replica feed charges it in about 0.2 us. vref settles within 2 us of
* enable, so when the timer ends the pair moves over to a filter that holds vref, and no
* offset of the regulator is copied into it.
* 1/32 of the vbp diode, about 1 uA
xtsrc tmr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 pF, hand-over 2.1 to 4.5 us after enable over the range, once vref has settled
xtcap tmr vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xtrst tmr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long devices limit the crossover current while tmr ramps slowly
xtinvp runb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtinvn runb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrinvp run runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinvn run runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* runb falls over about 200 ns behind the long devices, so the switches take a sharp copy of
* it: from runb the filter switch closed 30 ns after the input switch opened, and the edge of
* run kicked the floating input up by 2 mV
xfinvp runf run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfinvn runf run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switches
* Once the timer ends, every switch has about zero volts across it, so none leaks into the
* filter. The filter switch is kept small because its turn-on charge lands on the filter.
* Each is a transmission gate: during start-up the nodes sit anywhere from 0.1 to 1.5 V,
* where a pmos alone, its body at vdd, hardly conducts at ss and -40 C.
xswref vref run vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswrefn vref runf vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ conducts below 0.8 V
xswpre vref run vfilt vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswpren vref runf vfilt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts below 0.8 V
xswfilt vfilt runf vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 5 kOhm into the pair's 1.4 pF
xswfiltn vfilt run vin vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* feedback goes to the mirror side so the loop is negative
* 80 uA each near weak inversion for gm, 180 um2 each against flicker
xin1 fa vdd_vco tail vss sky130_fd_pr__nfet_01v8 w=120 l=1.5 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xin2 fb vin tail vss sky130_fd_pr__nfet_01v8 w=120 l=1.5 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48

* folded cascode
* 100 uA sources, l=1 for output resistance
xsa fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9
xsb fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9
xca mir vbpc fa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb pg vbpc fb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna mir vbnc ma vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb pg vbnc mb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide for 0.18 V vdsat under the cascodes
xma ma mir vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb mb mir vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode psr boost
* long and narrow, under 0.2 uA even at full load, to keep the loop gain
xboost pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpgoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device
* 800 um total holds 10 mA with 0.2 V across it at ss, 105 C
xp1 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xp2 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xp3 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xp4 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xp5 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xp6 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xp7 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xp8 vdd_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8

* miller compensation
* about 0.75 kOhm, zero near the light-load output pole. A larger resistor lets the
* wider pair's gain through above 50 MHz.
xrz pg pgc vss sky130_fd_pr__res_high_po_1p41 l=2
* 20 pF. At 40 pF the pass gate slewed so slowly from vdd at ss, 1.71 V, -40 C that vdd_vco
* was still 80 mV low when the band search began; 20 pF halves the load step's settling as
* well, with the same PSR peak.
xcc1 pgc vdd_vco sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* output decoupling
* 4 x 25 pF, low impedance for the cores at 2.4 GHz and above
xcd1 vdd_vco vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcd2 vdd_vco vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcd3 vdd_vco vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcd4 vdd_vco vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112

* off-state pulldown
xoutoff vdd_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ldo
