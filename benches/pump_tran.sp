* Kutiq pump and loop filter design bench

.param vcpv=0.85 tall=0

* Supplies
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddl vddl 0 {vdd}

* Bias block stand-ins
* ideal 20 uA sources take the place of the bias block outputs
ibias1 vddl iref1 20u
ibias2 vddl iref2 20u

* Up and down from pulse sources through kit inverters
* 1 ns overlap as in lock for four cycles, then up is 1 ns longer for four cycles
vupin upin 0 pwl(0 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0 30n 0 30.05n {vdd} 31n {vdd} 31.05n 0 40n 0 40.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0 60n 0 60.05n {vdd} 62n {vdd} 62.05n 0 70n 0 70.05n {vdd} 72n {vdd} 72.05n 0 80n 0 80.05n {vdd} 82n {vdd} 82.05n 0)
+ dc 0
vdnin dnin 0 pwl(0 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0 30n 0 30.05n {vdd} 31n {vdd} 31.05n 0 40n 0 40.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 51n {vdd} 51.05n 0 60n 0 60.05n {vdd} 61n {vdd} 61.05n 0 70n 0 70.05n {vdd} 71n {vdd} 71.05n 0 80n 0 80.05n {vdd} 81n {vdd} 81.05n 0)
+ dc 0
xiu1 upin 0 0 vddl vddl upb sky130_fd_sc_hd__inv_2
xiu2 upb 0 0 vddl vddl up sky130_fd_sc_hd__inv_2
xid1 dnin 0 0 vddl vddl dnb sky130_fd_sc_hd__inv_2
xid2 dnb 0 0 vddl vddl dn sky130_fd_sc_hd__inv_2

* Trim and enable through 1 kOhm
vtrim trim 0 {vdd*tall}
rt0 trim t0 1k
rt1 trim t1 1k
rt2 trim t2 1k
rt3 trim t3 1k
ven ensrc 0 {vdd}
ren ensrc en 1k
rpre1 pre1 0 1k

* Pump current, vcp held through 100 Ohm
* vpre sits at the far end of the window so the open preset switches leak their worst
vhold hold 0 {vcpv}
rhold hold vcp1 100
vpre1 vpre1s 0 {1.7-vcpv}
rvpre1 vpre1s vpre1 1k
cc1 c1x 0 100p
x1 vdd1 0 iref1 t0 t1 t2 t3 up upb dn dnb en pre1 vpre1 vcp1 c1x pump

* Preset into the real filter, vpre through 1 kOhm as the bias buffer
vpre2 vpre2s 0 1.25
rvpre2 vpre2s vpre2 1k
vpen2 pen2s 0 pwl(0 0 5n 0 5.05n {vdd})
rpen2 pen2s pen2 100
ren2 en2 0 1k
rup2 up2 0 1k
rupb2 upb2 vdd2 1k
x2 vdd2 0 iref2 t0 t1 t2 t3 up2 upb2 up2 upb2 en2 pen2 vpre2 vcp2 c1n pump
x3 vcp2 c1n vctrl 0 loop_filter
.ic v(vcp2)=0.45 v(c1n)=0.45 v(vctrl)=0.45

* Filter values on a separate copy
vf1 f1 0 dc 0.1 ac 1
vf2 f2 0 dc 0 ac 1
vf3 f3 0 dc 0.2 ac 1
x4 f1 f2 f3 0 loop_filter

.control
set num_threads=1
set failures = 0

* Filter values
op
let vs = v(vddl)
set vsup = "$&vs"
let r1_kohm = 0.1 / abs(vf2#branch) / 1e3
let r3_kohm = 0.1 / abs(vf3#branch) / 1e3
echo "r1_kohm = $&r1_kohm"
echo "r3_kohm = $&r3_kohm"
set r1v = "$&r1_kohm"
ac lin 1 1e6 1e6
let c1_pf = abs(imag(vf2#branch)) / (2 * pi * 1e6) / 1e-12
let c2_pf = abs(imag(vf1#branch)) / (2 * pi * 1e6) / 1e-12
let c3_pf = abs(imag(vf3#branch)) / (2 * pi * 1e6) / 1e-12
let zero_khz = 1 / (2 * pi * $r1v * c1_pf * 1e-9) / 1e3
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "zero_khz = $&zero_khz"

* Preset settling to 1% of the 0.45 to 1.25 V step
tran 0.5n 800n
let t63 = -1
let tc1 = -1
let tvcp = -1
let tctl = -1
meas tran t63 when v(c1n)=0.9556 rise=1
meas tran tc1 when v(c1n)=1.242 rise=1
meas tran tvcp when v(vcp2)=1.242 cross=last
meas tran tctl when v(vctrl)=1.242 cross=last
if (t63 lt 0) | (tc1 lt 0) | (tvcp lt 0) | (tctl lt 0)
  echo "ERROR: preset settling measure found no crossing"
  let f = $failures + 1
  set failures = "$&f"
else
  let tau_ns = (t63 - 5n) / 1n
  let settle_ns = (max(tc1, max(tvcp, tctl)) - 5n) / 1n
  echo "preset_tau_ns = $&tau_ns"
  echo "preset_settle_ns = $&settle_ns"
end

* Pump current at code 0 and 15 over the Vctrl window
set worst_mm = 0
set worst_leak = 0
set worst_offset = 0
foreach code 0 15
  if $code = 0
    alterparam tall=0
  else
    alterparam tall=1
  end
  foreach level 040 085 130
    if $level = 040
      alterparam vcpv=0.40
    end
    if $level = 085
      alterparam vcpv=0.85
    end
    if $level = 130
      alterparam vcpv=1.30
    end
    reset

    * DC currents and leakage
    alter vupin dc=0
    alter vdnin dc=0
    op
    let idle_ua = -i(vdd1) / 1u
    set idlev = "$&idle_ua"
    alter vupin dc=$vsup
    op
    let up_ua = i(vhold) / 1u
    set upv = "$&up_ua"
    alter vupin dc=0
    alter vdnin dc=$vsup
    op
    let dn_ua = -i(vhold) / 1u
    set dnv = "$&dn_ua"
    alter vupin dc=$vsup
    alter ven dc=0
    op
    let leak_na = i(vhold) / 1n
    alter ven dc=$vsup
    alter vupin dc=0
    alter vdnin dc=0
    let mm = 200 * ($upv - $dnv) / ($upv + $dnv)
    echo "icp_up_c{$code}_v{$level}_ua = $upv"
    echo "icp_dn_c{$code}_v{$level}_ua = $dnv"
    echo "mismatch_c{$code}_v{$level}_pct = $&mm"
    echo "leak_c{$code}_v{$level}_na = $&leak_na"
    if $level = 085
      echo "idd_c{$code}_ua = $idlev"
    end
    let worse = abs(mm) gt abs($worst_mm)
    if worse
      set worst_mm = "$&mm"
    end
    let worse = abs(leak_na) gt abs($worst_leak)
    if worse
      set worst_leak = "$&leak_na"
    end

    * Pulsed charge, lock-like overlap then 1 ns of phase error
    tran 0.05n 100n
    let qbal = -1e30
    let qerr = -1e30
    meas tran qbal integ i(vhold) from=29n to=49n
    meas tran qerr integ i(vhold) from=69n to=89n
    if (qbal lt -1e29) | (qerr lt -1e29)
      echo "ERROR: pulsed charge measure found no window, code $code vcp $level"
      let f = $failures + 1
      set failures = "$&f"
    else
      let pulse_ua = (qerr - qbal) / 2 / 1n / 1u
      let offset_ps = qbal / 2 / ($upv * 1u) / 1p
      echo "icp_pulse_c{$code}_v{$level}_ua = $&pulse_ua"
      echo "offset_c{$code}_v{$level}_ps = $&offset_ps"
      let worse = abs(offset_ps) gt abs($worst_offset)
      if worse
        set worst_offset = "$&offset_ps"
      end
    end
  end
end
echo "mismatch_pct = $worst_mm"
echo "offset_ps = $worst_offset"
echo "leak_na = $worst_leak"
echo "meas_failures = $failures"
.endc

.end
