* Kutiq model bench, filter values
.include "/tmp/model_scratch/tt/header.spice"
.include "/tmp/model_scratch/tt/cells.spice"
xfilter vcp c1 vctrl 0 loop_filter
vvcp vcp 0 dc 0.95 ac 0
vc1 c1 0 dc 0.85 ac 0
vvctrl vctrl 0 dc 0.85 ac 0
.control
set num_threads=1
op
let r1_current = i(vc1)
let r3_current = i(vvctrl)
print r1_current
print r3_current
alter @vvcp[acmag] = 1
alter @vc1[acmag] = 0
alter @vvctrl[acmag] = 0
ac lin 1 1e6 1e6
let vcp_admittance = imag(i(vvcp))
print vcp_admittance
alter @vvcp[acmag] = 0
alter @vc1[acmag] = 1
alter @vvctrl[acmag] = 0
ac lin 1 1e6 1e6
let c1_admittance = imag(i(vc1))
print c1_admittance
alter @vvcp[acmag] = 0
alter @vc1[acmag] = 0
alter @vvctrl[acmag] = 1
ac lin 1 1e6 1e6
let vctrl_admittance = imag(i(vvctrl))
print vctrl_admittance
.endc
.end