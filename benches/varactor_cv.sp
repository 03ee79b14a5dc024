Kutiq varactor C(V) bench: one side of each main varactor segment and of the tracking varactor at 2.4 GHz

* Each branch copies one side of the core (tap MIM, pfet segments with drains and sources on
* vss, bias resistor) and is driven at its tap from a low impedance, so the reading is the
* capacitance that the tank node sees. The gate-only branch reads segment a without its tap.

* varactor biases as the bias block's string gives them, or others from the command line
.param bias_a=0.90 bias_b=1.35 bias_t=1.10
vba vbias 0 {bias_a}
vbb vbh 0 {bias_b}
vbt vbt 0 {bias_t}

* well voltage, swept
vctl vctrl 0 0.85

* segment a, sized as in the core
va pa 0 dc 0 ac 1
xctapa pa ga sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xmva1 0 ga 0 vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmva2 0 ga 0 vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xrva ga vbias 0 sky130_fd_pr__res_high_po_0p35 l=5.4

* segment b, sized as in the core
vb pb 0 dc 0 ac 1
xctapb pb gb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xmvb1 0 gb 0 vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvb2 0 gb 0 vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xrvb gb vbh 0 sky130_fd_pr__res_high_po_0p35 l=5.4

* segment a's gates alone, at their bias
vg gg 0 dc 0.90 ac 1
xmvg1 0 gg 0 vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45
xmvg2 0 gg 0 vctrl sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=5 ad=4.495 as=4.495 pd=32.45 ps=32.45

* tracking varactor, sized as in the core, its well on the swept node here too
vt pt 0 dc 0 ac 1
xcttp pt gt sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xmtrk1 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk2 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk3 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk4 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk5 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk6 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk7 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk8 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk9 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk10 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk11 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xmtrk12 0 gt 0 vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=7 ad=5.8 as=5.8 pd=42.03 ps=42.03
xrtrk gt vbt 0 sky130_fd_pr__res_high_po_0p35 l=0.6

* a 400 um2 MIM alone, which reads the passive corner's area factor
vm pm 0 dc 0 ac 1
xcm pm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
setplot const
let steps = 29
let mim = vector(1)
let k = 0
while k < steps
  let vc = 0.10 + 0.05*k
  alter vctl dc = $&vc
  ac lin 1 2.4e9 2.4e9
  let ca = -imag(i(va))/(2*pi*2.4e9)*1e15
  let cb = -imag(i(vb))/(2*pi*2.4e9)*1e15
  let cg = -imag(i(vg))/(2*pi*2.4e9)*1e15
  let ct = -imag(i(vt))/(2*pi*2.4e9)*1e15
  let cm = -imag(i(vm))/(2*pi*2.4e9)*1e15
  let const.mim[0] = cm
  echo "cv $&vc $&ca $&cb $&cg $&ct $&cm"
  destroy all
  setplot const
  let k = k + 1
end

echo "mim_ff = $&mim"
echo "cv done"
.endc

.end
