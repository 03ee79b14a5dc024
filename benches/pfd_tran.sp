Kutiq PFD transient: pulse widths, reset delay, alignment and the wide flag

* supplies
* The PFD has a separate source so that its current can be measured alone.
vdut vdd 0 {vdd}
vbench vddb 0 {vdd}

* reference through a kit inverter, rising edges at 5 ns + k x 10 ns
* A 4.95 ns width stopped the run at 130 ns with a time step too small, so the
* width is 4.9 ns.
vrefsrc refsrc 0 pulse({vdd} 0 5n 50p 50p 4.9n 10n)
xrefdrv refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2

* divider output
* Phase error of cycle k (positive when div lags ref):
* k 0-3: 0, k 4-5: +0.5 ns, k 6-7: -0.5 ns, k 8-9: +1 ns, k 10-11: -1 ns,
* k 12-13: -4 ns, k 14-15: +4 ns, k 20: +4 ns alone, k 25: -4 ns alone,
* k 31-42: +1.0 to +2.1 ns in 0.1 ns steps, every other cycle 0.
vdivsrc divsrc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 15n {vdd} 15.05n 0 17n 0
+ 17.05n {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 35n {vdd} 35.05n 0 37n 0 37.05n {vdd}
+ 45.5n {vdd} 45.55n 0 47.5n 0 47.55n {vdd} 55.5n {vdd} 55.55n 0 57.5n 0 57.55n {vdd}
+ 64.5n {vdd} 64.55n 0 66.5n 0 66.55n {vdd} 74.5n {vdd} 74.55n 0 76.5n 0 76.55n {vdd}
+ 86n {vdd} 86.05n 0 88n 0 88.05n {vdd} 96n {vdd} 96.05n 0 98n 0 98.05n {vdd} 104n {vdd}
+ 104.05n 0 106n 0 106.05n {vdd} 114n {vdd} 114.05n 0 116n 0 116.05n {vdd} 121n {vdd}
+ 121.05n 0 123n 0 123.05n {vdd} 131n {vdd} 131.05n 0 133n 0 133.05n {vdd} 149n {vdd}
+ 149.05n 0 151n 0 151.05n {vdd} 159n {vdd} 159.05n 0 161n 0 161.05n {vdd} 165n {vdd}
+ 165.05n 0 167n 0 167.05n {vdd} 175n {vdd} 175.05n 0 177n 0 177.05n {vdd} 185n {vdd}
+ 185.05n 0 187n 0 187.05n {vdd} 195n {vdd} 195.05n 0 197n 0 197.05n {vdd} 209n {vdd}
+ 209.05n 0 211n 0 211.05n {vdd} 215n {vdd} 215.05n 0 217n 0 217.05n {vdd} 225n {vdd}
+ 225.05n 0 227n 0 227.05n {vdd} 235n {vdd} 235.05n 0 237n 0 237.05n {vdd} 245n {vdd}
+ 245.05n 0 247n 0 247.05n {vdd} 251n {vdd} 251.05n 0 253n 0 253.05n {vdd} 265n {vdd}
+ 265.05n 0 267n 0 267.05n {vdd} 275n {vdd} 275.05n 0 277n 0 277.05n {vdd} 285n {vdd}
+ 285.05n 0 287n 0 287.05n {vdd} 295n {vdd} 295.05n 0 297n 0 297.05n {vdd} 305n {vdd}
+ 305.05n 0 307n 0 307.05n {vdd} 316n {vdd} 316.05n 0 318n 0 318.05n {vdd} 326.1n {vdd}
+ 326.15n 0 328.1n 0 328.15n {vdd} 336.2n {vdd} 336.25n 0 338.2n 0 338.25n {vdd}
+ 346.3n {vdd} 346.35n 0 348.3n 0 348.35n {vdd} 356.4n {vdd} 356.45n 0 358.4n 0
+ 358.45n {vdd} 366.5n {vdd} 366.55n 0 368.5n 0 368.55n {vdd} 376.6n {vdd} 376.65n 0
+ 378.6n 0 378.65n {vdd} 386.7n {vdd} 386.75n 0 388.7n 0 388.75n {vdd} 396.8n {vdd}
+ 396.85n 0 398.8n 0 398.85n {vdd} 406.9n {vdd} 406.95n 0 408.9n 0 408.95n {vdd}
+ 417n {vdd} 417.05n 0 419n 0 419.05n {vdd} 427.1n {vdd} 427.15n 0 429.1n 0 429.15n {vdd}
+ 435n {vdd} 435.05n 0 437n 0 437.05n {vdd} 445n {vdd} 445.05n 0 447n 0 447.05n {vdd}
+ 455n {vdd} 455.05n 0 457n 0 457.05n {vdd})
xdivdrv divsrc 0 0 vddb vddb div sky130_fd_sc_hd__inv_2

xdut vdd 0 ref div up upb dn dnb wide pfd

* pump switch gates (estimate)
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

* logic stand-in, clocked by ref through a small clock tree
xlogclk ref 0 0 vddb vddb refclk sky130_fd_sc_hd__buf_1
xlogic refclk wide 0 0 vddb vddb seen sky130_fd_sc_hd__dfxtp_1
* wire
cwide wide 0 5f

.tran 20p 452n

* pulse widths at zero error and at 0.5 ns either way
.meas tran up_zero trig v(up) val='vdd/2' td=34n rise=1 targ v(up) val='vdd/2' td=34n fall=1
.meas tran dn_zero trig v(dn) val='vdd/2' td=34n rise=1 targ v(dn) val='vdd/2' td=34n fall=1
.meas tran up_lag trig v(up) val='vdd/2' td=54n rise=1 targ v(up) val='vdd/2' td=54n fall=1
.meas tran dn_lag trig v(dn) val='vdd/2' td=54n rise=1 targ v(dn) val='vdd/2' td=54n fall=1
.meas tran up_lead trig v(up) val='vdd/2' td=73n rise=1 targ v(up) val='vdd/2' td=73n fall=1
.meas tran dn_lead trig v(dn) val='vdd/2' td=73n rise=1 targ v(dn) val='vdd/2' td=73n fall=1
.meas tran reset_delay_up_ns param='up_zero*1e9'
.meas tran reset_delay_dn_ns param='dn_zero*1e9'
.meas tran up_width_lag_ns param='up_lag*1e9'
.meas tran dn_width_lag_ns param='dn_lag*1e9'
.meas tran up_width_lead_ns param='up_lead*1e9'
.meas tran dn_width_lead_ns param='dn_lead*1e9'

* alignment of the complementary outputs
.meas tran up_rise trig v(up) val='vdd/2' td=54n rise=1 targ v(upb) val='vdd/2' td=54n fall=1
.meas tran up_fall trig v(up) val='vdd/2' td=54n fall=1 targ v(upb) val='vdd/2' td=54n rise=1
.meas tran dn_rise trig v(dn) val='vdd/2' td=73n rise=1 targ v(dnb) val='vdd/2' td=73n fall=1
.meas tran dn_fall trig v(dn) val='vdd/2' td=73n fall=1 targ v(dnb) val='vdd/2' td=73n rise=1
.meas tran up_rise_skew_ps param='up_rise*1e12'
.meas tran up_fall_skew_ps param='up_fall*1e12'
.meas tran dn_rise_skew_ps param='dn_rise*1e12'
.meas tran dn_fall_skew_ps param='dn_fall*1e12'

* flag as the logic sees it, two cycles after the event
.meas tran seen_lag1 max v(seen) from=106n to=124.5n
.meas tran seen_lead1 max v(seen) from=116n to=134.5n
.meas tran seen_lead4 min v(seen) from=136n to=154.5n
.meas tran seen_lag4 min v(seen) from=166n to=184.5n
.meas tran wide_lag1 param='seen_lag1 > vdd/2 ? 1 : 0'
.meas tran wide_lead1 param='seen_lead1 > vdd/2 ? 1 : 0'
.meas tran wide_lead4 param='seen_lead4 > vdd/2 ? 1 : 0'
.meas tran wide_lag4 param='seen_lag4 > vdd/2 ? 1 : 0'

* flag delay after the ref edge that samples the +4 ns event of cycle 14
.meas tran wide_rise trig v(ref) val='vdd/2' td=154n rise=1 targ v(wide) val='vdd/2' td=154n rise=1
.meas tran wide_delay_ns param='wide_rise*1e9'

* single wide cycles, reported once and only once
.meas tran seen_single_lag min v(seen) from=226n to=234.5n
.meas tran seen_before_lag max v(seen) from=186n to=224.5n
.meas tran seen_after_lag max v(seen) from=236n to=254.5n
.meas tran seen_single_lead min v(seen) from=266n to=274.5n
.meas tran seen_after_lead max v(seen) from=276n to=324.5n
.meas tran wide_single_lag param='seen_single_lag > vdd/2 ? 1 : 0'
.meas tran wide_single_lead param='seen_single_lead > vdd/2 ? 1 : 0'
.meas tran wide_extra_cycles param='(seen_before_lag > vdd/2 ? 1 : 0) + (seen_after_lag > vdd/2 ? 1 : 0) + (seen_after_lead > vdd/2 ? 1 : 0)'

* threshold from the sweep, as the smallest flagged phase error
* The count of flagged cycles among the twelve gives the threshold to 0.1 ns.
* 2.2 means none was flagged and 1.0 means all were.
.meas tran seen_sweep00 find v(seen) at=340n
.meas tran seen_sweep01 find v(seen) at=350n
.meas tran seen_sweep02 find v(seen) at=360n
.meas tran seen_sweep03 find v(seen) at=370n
.meas tran seen_sweep04 find v(seen) at=380n
.meas tran seen_sweep05 find v(seen) at=390n
.meas tran seen_sweep06 find v(seen) at=400n
.meas tran seen_sweep07 find v(seen) at=410n
.meas tran seen_sweep08 find v(seen) at=420n
.meas tran seen_sweep09 find v(seen) at=430n
.meas tran seen_sweep10 find v(seen) at=440n
.meas tran seen_sweep11 find v(seen) at=450n
.meas tran wide_sweep_count param='(seen_sweep00 > vdd/2 ? 1 : 0) + (seen_sweep01 > vdd/2 ? 1 : 0) + (seen_sweep02 > vdd/2 ? 1 : 0) + (seen_sweep03 > vdd/2 ? 1 : 0) + (seen_sweep04 > vdd/2 ? 1 : 0) + (seen_sweep05 > vdd/2 ? 1 : 0) + (seen_sweep06 > vdd/2 ? 1 : 0) + (seen_sweep07 > vdd/2 ? 1 : 0) + (seen_sweep08 > vdd/2 ? 1 : 0) + (seen_sweep09 > vdd/2 ? 1 : 0) + (seen_sweep10 > vdd/2 ? 1 : 0) + (seen_sweep11 > vdd/2 ? 1 : 0)'
.meas tran wide_threshold_phase_ns param='2.2 - 0.1*wide_sweep_count'
.meas tran wide_threshold_up_ns param='wide_threshold_phase_ns + reset_delay_up_ns'

* power at lock, cycles 2 and 3
.meas tran idut avg i(vdut) from=25n to=45n
.meas tran power_uw param='-idut*vdd*1e6'

.end
