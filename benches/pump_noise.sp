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

* Up held on, the state whose noise reaches the filter for the longest
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq bias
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

* KLU gives wrong noise
.options sparse

.control
set num_threads=1
op
print i(vprobe) v(ib_pump) v(xpump.ngf) v(xpump.vbp) v(xpump.pgf) v(xpump.gn3) v(xpump.gp3) v(xpump.gn0) v(xpump.gp0)
noise v(inoise) vprobe lin 1 1e4 1e4 1
display
.endc
.end
