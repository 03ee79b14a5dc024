* Kutiq third-order passive loop filter

.subckt loop_filter vcp c1 vctrl vss

* R1, zero with C1 near 80 kHz
xr1 vcp c1 vss sky130_fd_pr__res_high_po_0p69 l=41.35

* C1 as eight equal plates
xc1a c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc1b c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc1c c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc1d c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc1e c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc1f c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc1g c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc1h c1 vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* C2, pole near 2.7 MHz
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* R3 and C3, pole near 10 MHz
xr3 vcp vctrl vss sky130_fd_pr__res_high_po_0p69 l=41.35
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends loop_filter
