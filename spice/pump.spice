* Kutiq current-steering charge pump with trim, enable and Vctrl preset

.subckt pump vdd vss iref t0 t1 t2 t3 up upb dn dnb en pre_en vpre vcp c1

* Enable, minimum-size inverter
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull the bias lines to the rails so every source and the buffer are off
xoff_n iref enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_p vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_nf ngf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage into the filtered line; empties 40 pF within about 1 us
xoff_pf pgf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage into the filtered line; fills 40 pF within about 1 us

* Reference mirrors
* NMOS unit is 8/4, L=4 for output resistance at 0.35 V of Vds
xref_n iref iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xref_np vbp iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
* PMOS unit is 10/2, flat to 0.4 V of Vsd
xref_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4

* Mirror line filters
* The reference diodes and the bias block's core would set most of the pump's noise, times the
* mirror ratio of 4 to 8, so every source and the offset sink see their gate line through
* 1.86 MOhm and 40 pF, a corner near 2.1 kHz. The resistors' own noise above the corner falls
* with both R and C, which sets the values.
xrn_a iref rn_b vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrn_b rn_b rn_c vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrn_c rn_c rn_d vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrn_d rn_d rn_e vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrn_e rn_e rn_f vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrn_f rn_f rn_g vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrn_g rn_g rn_h vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrn_h rn_h ngf vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xcn_a ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xcn_b ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xcn_c ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xcn_d ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xcn_e ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xcn_f ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xcn_g ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xcn_h ngf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF
xrp_a vbp rp_b vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrp_b rp_b rp_c vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrp_c rp_c rp_d vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrp_d rp_d rp_e vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrp_e rp_e rp_f vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrp_f rp_f rp_g vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrp_g rp_g rp_h vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xrp_h rp_h pgf vss sky130_fd_pr__res_high_po_0p35 l=221  $ eighth of 1.86 MOhm
xcp_a vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources
xcp_b vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources
xcp_c vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources
xcp_d vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources
xcp_e vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources
xcp_f vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources
xcp_g vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources
xcp_h vdd pgf sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ eighth of 40 pF, to vdd like the sources

* The filters would take about 75 us to charge, so pre_en shorts them during the preset.
* Both lines sit near 0.6 V, where an NMOS passes well.
xsn_short iref pre_en ngf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ well under the diode's few kOhm
xsp_short vbp pre_en pgf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ well under the diode's few kOhm

* Trim gate switching
* An off switch leaks into the filtered line, whose 1.86 MOhm turns a nanoampere into 2 mV
* at 105 C. The switches are long for that, the PMOS line's longest, as 1.2 V sits across them.
* inverters at minimum size, because the trim bits are static
xtinv0_p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv0_n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtinv1_p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv1_n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtinv2_p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv2_n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtinv3_p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv3_n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xtn0_on gn0 t0 ngf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, as the trim gate sees its noise
xtn0_off gn0 t0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C
xtn1_on gn1 t1 ngf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, as the trim gate sees its noise
xtn1_off gn1 t1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C
xtn2_on gn2 t2 ngf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, as the trim gate sees its noise
xtn2_off gn2 t2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C
xtn3_on gn3 t3 ngf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, as the trim gate sees its noise
xtn3_off gn3 t3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C

* vbp sits near 0.6 V, which only an NMOS passes; through a PMOS a line switched on from vdd
* crept down for microseconds
xtp0_on gp0 t0 pgf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.2 V across it when off; wide, as the trim gate sees its noise
xtp0_off gp0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C
xtp1_on gp1 t1 pgf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.2 V across it when off; wide, as the trim gate sees its noise
xtp1_off gp1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C
xtp2_on gp2 t2 pgf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.2 V across it when off; wide, as the trim gate sees its noise
xtp2_off gp2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C
xtp3_on gp3 t3 pgf vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.2 V across it when off; wide, as the trim gate sees its noise
xtp3_off gp3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long against leakage at 105 C

* Down sources, 16 + trim units into node sn
xsn_base sn ngf vss vss sky130_fd_pr__nfet_01v8 w=128 l=4 nf=16 ad=19.7 as=19.7 pd=141 ps=141
xsn_t0 sn gn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsn_t1 sn gn1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xsn_t2 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xsn_t3 sn gn3 vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6

* Offset sink, 1/24 of the down sources with the same trim gates, always on into vcp
* The loop then locks with div about 0.4 ns late at every code, and the modulator's +-0.4 ns
* keeps the detector on the up side. Each leg is three L=4 devices in series, which mirror the
* L=4 sources like one device of L=12 without a threshold of their own.
xoff_base_a vcp ngf off_base_b vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xoff_base_b off_base_b ngf off_base_c vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xoff_base_c off_base_c ngf vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xoff_t3_a vcp gn3 off_t3_b vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xoff_t3_b off_t3_b gn3 off_t3_c vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xoff_t3_c off_t3_c gn3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xoff_t2_a vcp gn2 off_t2_b vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_t2_b off_t2_b gn2 off_t2_c vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_t2_c off_t2_c gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_t1_a vcp gn1 off_t1_b vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_t1_b off_t1_b gn1 off_t1_c vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_t1_c off_t1_c gn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_t0_a vcp gn0 off_t0_b vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_t0_b off_t0_b gn0 off_t0_c vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_t0_c off_t0_c gn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Up sources into node sp
xsp_base sp pgf vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=24.6 as=24.6 pd=175 ps=175
xsp_t0 sp gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsp_t1 sp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
xsp_t2 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4
xsp_t3 sp gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=13 as=13 pd=92.6 ps=92.6

* Steering switches
* lvt up switches keep their drop small at vcp = 1.3 V and vdd = 1.71 V
* down switch W=4 is enough because it cascodes the source at high vcp
xsw_up vcp upb sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
xsw_upd dum up sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
xsw_dn vcp dn sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_dnd dum dnb sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dummy buffer
* Two single-stage OTAs in parallel on the same output, so the input range covers 0.4 to 1.3 V at 1.71 V.
xbn_tail bnt iref vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=10.4 as=10.4 pd=74.6 ps=74.6
xbn_in bnd vcp bnt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xbn_fb dum dum bnt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xbn_ld bnd bnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9
xbn_lo dum bnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9

xbp_tail bpt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=13 as=13 pd=92.6 ps=92.6
xbp_in bpd vcp bpt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xbp_fb dum dum bpt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xbp_ld bpd bpd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbp_lo dum bpd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* The buffer gives only 40 to 80 uA, so the dummy node rides on this cap through pulses shorter than a few ns.
xc_dum dum vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Bias line decoupling
* keeps the mirror gates steady when a long pulse rails the dummy node
xc_ref iref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc_vbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Preset switches
* about 200 Ohm beside the 1 kOhm buffer, L=0.35 on the lvt side to hold leakage down
xpre_inv_p pre_enb pre_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_inv_n pre_enb pre_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_cn c1 pre_en vpre vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpre_cp c1 pre_enb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4
xpre_vn vcp pre_en vpre vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre_vp vcp pre_enb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9

.ends pump
