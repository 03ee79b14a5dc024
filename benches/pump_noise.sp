* Kutiq pump output current noise by device group, bias block and pump at trim code 8

* Supply and static bits
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpump_en pump_en 0 {vdd}
vpre_en pre_en 0 0
vpre0 pre0 0 0
vpre1 pre1 0 0
vpre2 pre2 0 0
vpre3 pre3 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

* Up held on, since the offset sink makes the up pulse the long one in lock
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias
* receiving diodes of the blocks left out
xib_ldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_dum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpump vdd 0 ib_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp c1 pump
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* vcp held at mid window, its current turned into a voltage for .noise
vprobe vcp 0 dc 0.85 ac 1
hprobe inoise 0 vprobe 1

* Known answer for the noise arithmetic: 10 kOhm gives sqrt(4kT/R), 1.29 pA/rtHz at 27 C
rcheck icheck 0 10k
vcheck icheck 0 dc 0 ac 1
hcheck ocheck 0 vcheck 1

* KLU gives wrong noise
.options sparse

.control
set num_threads=1
set n = msky130_fd_pr__nfet_01v8
set p = msky130_fd_pr__pfet_01v8
set nl = msky130_fd_pr__nfet_01v8_lvt
set pl = msky130_fd_pr__pfet_01v8_lvt

* Check of the arithmetic below on the fixture, against its own temperature
op
let kelvin = @rcheck[temp] + 273.15
noise v(ocheck) vcheck lin 1 100k 100k 1
let acc = 0
foreach dev rcheck
  set name = "onoise_$dev"
  let acc = acc + {$name}^2
end
let expected = sqrt(4 * 1.380649e-23 * kelvin / 10k)
let check_pct = 100 * (sqrt(acc) / expected - 1)
let total_pct = 100 * (onoise_spectrum / expected - 1)
echo "noise_check_pct = $&check_pct"
echo "noise_total_check_pct = $&total_pct"
if (abs(check_pct) gt 2) | (abs(total_pct) gt 2)
  echo "Error: the fixture's noise is off its known value"
end
destroy all

* Operating point, and the filtered lines' offset from their diodes, which leakage into
* 1.86 MOhm sets
op
let supply = v(vdd)
set vsup = "$&supply"
let icp_ua = i(vprobe) / 1u
let drop_n_mv = (v(ib_pump) - v(xpump.ngf)) / 1m
let drop_p_mv = (v(xpump.pgf) - v(xpump.vbp)) / 1m
echo "up_current_ua = $&icp_ua"
echo "line_drop_n_mv = $&drop_n_mv"
echo "line_drop_p_mv = $&drop_p_mv"

* Output current noise in pA/rtHz, in total and by group. What the pump's own devices leave
* of the total is the bias block's.
foreach level 1 0
  if $level = 1
    set state = up
  else
    set state = idle
    alter vup dc = 0
    alter vupb dc = $vsup
  end
  foreach frequency 10k 100k 1meg
    noise v(inoise) vprobe lin 1 $frequency $frequency 1
    let total = onoise_spectrum^2
    let own = 0
    let acc = 0
    foreach dev xref_n.$n xref_np.$n xref_p.$p
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "mirror_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xsn_short.$n xsp_short.$n
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    foreach dev xrn_a.x0.rbody xrn_a.x0.rhead xrn_b.x0.rbody xrn_b.x0.rhead xrn_c.x0.rbody xrn_c.x0.rhead xrn_d.x0.rbody xrn_d.x0.rhead xrn_e.x0.rbody xrn_e.x0.rhead xrn_f.x0.rbody xrn_f.x0.rhead xrn_g.x0.rbody xrn_g.x0.rhead xrn_h.x0.rbody xrn_h.x0.rhead xrp_a.x0.rbody xrp_a.x0.rhead xrp_b.x0.rbody xrp_b.x0.rhead xrp_c.x0.rbody xrp_c.x0.rhead xrp_d.x0.rbody xrp_d.x0.rhead xrp_e.x0.rbody xrp_e.x0.rhead xrp_f.x0.rbody xrp_f.x0.rhead xrp_g.x0.rbody xrp_g.x0.rhead xrp_h.x0.rbody xrp_h.x0.rhead
      set name = "onoise_r.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "filter_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xtn0_on.$n xtn1_on.$n xtn2_on.$n xtn3_on.$n xtn0_off.$n xtn1_off.$n xtn2_off.$n xtn3_off.$n xtp0_on.$n xtp1_on.$n xtp2_on.$n xtp3_on.$n xtp0_off.$p xtp1_off.$p xtp2_off.$p xtp3_off.$p
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "trim_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xsp_base.$p xsp_t0.$p xsp_t1.$p xsp_t2.$p xsp_t3.$p
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "up_sources_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xsn_base.$n xsn_t0.$n xsn_t1.$n xsn_t2.$n xsn_t3.$n
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "down_sources_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xoff_base_a.$n xoff_base_b.$n xoff_base_c.$n xoff_t0_a.$n xoff_t0_b.$n xoff_t0_c.$n xoff_t1_a.$n xoff_t1_b.$n xoff_t1_c.$n xoff_t2_a.$n xoff_t2_b.$n xoff_t2_c.$n xoff_t3_a.$n xoff_t3_b.$n xoff_t3_c.$n
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "offset_sink_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xsw_up.$pl xsw_upd.$pl xsw_dn.$n xsw_dnd.$n
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "switches_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xbn_tail.$n xbn_in.$nl xbn_fb.$nl xbn_ld.$pl xbn_lo.$pl xbp_tail.$p xbp_in.$pl xbp_fb.$pl xbp_ld.$nl xbp_lo.$nl
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "buffer_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let acc = 0
    foreach dev xen_n.$n xen_p.$p xoff_n.$n xoff_p.$p xoff_nf.$n xoff_pf.$p xtinv0_n.$n xtinv0_p.$p xtinv1_n.$n xtinv1_p.$p xtinv2_n.$n xtinv2_p.$p xtinv3_n.$n xtinv3_p.$p xpre_inv_n.$n xpre_inv_p.$p xpre_cn.$n xpre_cp.$pl xpre_vn.$n xpre_vp.$pl
      set name = "onoise.m.xpump.$dev"
      let acc = acc + {$name}^2
    end
    let pa = sqrt(acc) / 1p
    echo "logic_{$state}_{$frequency}_pa = $&pa"
    let own = own + acc
    let pa = sqrt(total) / 1p
    echo "pump_{$state}_{$frequency}_pa = $&pa"
    let rest = total - own
    if rest lt 0
      echo "ERROR: the groups add up to more than the total"
      let rest = 0
    end
    let pa = sqrt(rest) / 1p
    echo "bias_{$state}_{$frequency}_pa = $&pa"
    destroy all
  end
end
.endc
.end
