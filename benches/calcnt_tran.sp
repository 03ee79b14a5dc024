calcnt transient: 300 clk cycles at 1.5 GHz counted through the gate, then held with the gate closed

.param f=1.5g ncycles=300 tedge=40p
.param tclk={1/f}
* gate edges fall midway between clk rising edges
.param topen={1n + 10.5*tclk} tclose={topen + ncycles*tclk}
.param tstop={tclose + 85n}

* supplies, the clock driver on its own so that vdd carries calcnt alone
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clk: 40 ps edges through 100 Ohm into two kit inverters, as the first cell's output
vclk clks 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clks clkin 100
xdrv1 clkin 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_2
xdrv2 clkb 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_4
* wire, and the first tspc23 clock pin sharing this net
cwclk clk 0 20f

* gate and clr from the control logic, 50 ps edges through 200 Ohm
vgate gates 0 pwl(0 0 {topen} 0 {topen + 50p} {vdd} {tclose} {vdd} {tclose + 50p} 0)
rgate gates gate 200
vclr clrs 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rclr clrs clr 200

x1 vdd 0 clk gate clr q0 q1 q2 q3 q4 q5 q6 q7 ovf calcnt

* wire, and a kit gate input on every output
cw0 q0 0 5f
cw1 q1 0 5f
cw2 q2 0 5f
cw3 q3 0 5f
cw4 q4 0 5f
cw5 q5 0 5f
cw6 q6 0 5f
cw7 q7 0 5f
cwovf ovf 0 5f

.options method=trap
.tran {tclk/50} {tstop} 0 {tclk/50}

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* a failed meas keeps its old value, so every one starts from this marker
let bad = -1e30
let failed = 0

* cycles the gate was open, from the clock's own edges
let tc1 = bad
let tc2 = bad
let tg1 = bad
let tg2 = bad
meas tran tc1 when v(clk)=half rise=20
meas tran tc2 when v(clk)=half rise=120
meas tran tg1 when v(gate)=half rise=1
meas tran tg2 when v(gate)=half fall=1
foreach name tc1 tc2 tg1 tg2
  let value = $name
  if value < -1e29
    echo "ERROR: meas $name found nothing"
    let failed = 1
  end
end
if failed
  quit 1
end
let period = (tc2 - tc1)/100
let ncycles = floor((tg2 - tg1)/period + 0.5)

* count read 30 ns after the gate closes, and again 50 ns later
let tread = tg2 + 30n
let thold = tg2 + 80n
let count = 0
let held = 0
let weight = 1
foreach bit q0 q1 q2 q3 q4 q5 q6 q7
  let vread = bad
  let vhold = bad
  meas tran vread find v($bit) at=$&tread
  meas tran vhold find v($bit) at=$&thold
  if (vread < -1e29) or (vhold < -1e29)
    echo "ERROR: $bit not read"
    let failed = 1
  end
  let count = count + weight*(vread gt half)
  let held = held + weight*(vhold gt half)
  let weight = 2*weight
end
let count_expected = ncycles - 256*floor(ncycles/256)
print ncycles count count_expected held

* edges after the clear
let npts = length(time)
let after = time[1,npts-1] gt 3.5n
let ovfhigh = v(ovf) gt half
let ovf_toggles = floor(mean(abs(ovfhigh[1,npts-1] - ovfhigh[0,npts-2])*after)*(npts-1) + 0.5)
let gclkhigh = v(x1.gclk) gt half
let gclk_pulses = floor(mean(((gclkhigh[1,npts-1] - gclkhigh[0,npts-2]) gt 0.5)*after)*(npts-1) + 0.5)
print ovf_toggles gclk_pulses
let count_ok = (count eq count_expected) and (held eq count_expected) and (ovf_toggles eq floor(ncycles/256)) and (gclk_pulses eq ncycles)
let count_error = count - count_expected
let held_error = held - count_expected
let clock_ghz = 1e-9 / period
print count_ok count_error held_error clock_ghz

* supply while counting, and with the gate closed and clk still running
let ton = tg1 + 10n
let toff = tg2 - 10n
let tlock = tg2 + 40n
let icount = bad
let ilock = bad
meas tran icount avg i(vdd) from=$&ton to=$&toff
meas tran ilock avg i(vdd) from=$&tlock to=$&thold
if (icount < -1e29) or (ilock < -1e29) or failed
  echo "ERROR: a read of the count or the supply found nothing"
  quit 1
end
let count_power_uw = -icount*v(vdd)[0]*1e6
let lock_current_na = -ilock*1e9
print count_power_uw lock_current_na
.endc
.end
