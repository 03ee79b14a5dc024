* Kutiq top level, every analog block on transistors

.subckt kutiq vdd vss ref en ldo_en buf_en pre0 pre1 pre2 pre3 pre_en pump_en
+ b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 gate clr
+ clk_i_p clk_i_n clk_q_p clk_q_n div wide q0 q1 q2 q3 q4 q5 q6 q7 ovf vctrl vtrack
+ track_run track_mid

* bias and regulator
xbias vdd vss en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias
xldo vdd vss ldo_en vref ib_ldo vdd_vco ldo

* oscillator, coils outside the cell
xvco vdd vdd_vco vss vctrl vtrack b0 b1 b2 b3 ip in qp qn vvar_a vvar_b vvar_t qvco
xcoil_i ip in vss coil q={coil_q}
xcoil_q qp qn vss coil q={coil_q}

* outputs
xbuffer_i vdd vss buf_en ip in clk_i_p clk_i_n ib_bufi buffer
xbuffer_q vdd vss buf_en qp qn clk_q_p clk_q_n ib_bufq buffer

* divider on I, its input-stage twin on Q
xdivider vdd vss ip in p0 p1 p2 p3 ib_div div fvco2 divider
xdummy vdd vss qp qn dummy_p dummy_n ib_dum cml23_in
* wire, as the 2/3 cell's inputs load the I-side stage
cdummy_p dummy_p vss 6f
cdummy_n dummy_n vss 6f

* loop
xpfd vdd vss ref div up upb dn dnb wide pfd
xpump vdd vss ib_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp c1 pump
xfilter vcp c1 vctrl vss loop_filter

* tracking integrator, against the preset buffer's output held at the calibrated code
xtrack vdd vss ib_track vctrl vpre vmid track_run track_mid vtrack track

* calibration counter
xcalcnt vdd vss fvco2 gate clr q0 q1 q2 q3 q4 q5 q6 q7 ovf calcnt
.ends kutiq
