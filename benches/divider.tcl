# Divider speed: cml23 loaded by a tspc23, fmax search in /2 and /3

set started [clock milliseconds]
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Writes one deck. The tank is 0.3 V a side at 0.68 V behind 100 Ohm, below the
# QVCO's nominal swing so the search keeps some margin on the input stage. The cell's
# current comes from the bias block, which follows the resistor corner as on the chip.
proc write_deck {name freq p0 settle edges cycles {extra {}}} {
    global dir vdd env
    set tin [expr {1.0 / $freq}]
    set stop [expr {($settle + $cycles + 4) * $tin}]
    set step [expr {$tin / 50}]
    set td [expr {$settle * $tin}]
    set f [open [file join $dir $name.sp] w]
    puts $f "divider speed, $name
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vdd vdd 0 $vdd
vddb vddb 0 $vdd
vbias_en bias_en 0 $vdd
ren bias_en en 200
vpre3 pre3 0 $vdd
xbias vddb 0 en 0 0 0 pre3 vref vpre ib_ldo ib_pump ib ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias
xd_ldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref vref 0 0.2p
cwpre vpre 0 0.2p
cwib ib 0 20f
vsp sp 0 sin(0.68 0.3 $freq 0 0 0)
vsn sn 0 sin(0.68 0.3 $freq 0 0 180)
rsp sp clkp 100
rsn sn clkn 100
vp0 p0s 0 [expr {$p0 * $vdd}]
rp0 p0s p0 200
vmod mods 0 $vdd
rmod mods modin 200
rdin vss_tie divin 200
vtie vss_tie 0 0
x1 vdd 0 clkp clkn p0 modin fo modout divin divout ib cml23
cwfo fo 0 5f
x2 vdd 0 fo 0 vdd fo2 modout2 tspc23
cwfo2 fo2 0 5f
cwmod2 modout2 0 3f
.options method=trap
.tran $step $stop
.control
run
echo sim_done = 1
meas tran t0 when v(fo)=[expr {$vdd / 2}] rise=1 td=$td
meas tran t1 when v(fo)=[expr {$vdd / 2}] rise=2 td=$td
meas tran tn when v(fo)=[expr {$vdd / 2}] rise=[expr {$edges + 1}] td=$td
meas tran fo_max max v(fo) from=$td to=$stop
meas tran fo_min min v(fo) from=$td to=$stop
$extra
.endc
.end"
    close $f
    return [file join $dir $name.sp]
}

# Runs ngspice and returns the measured figures. An ngspice error or an unfinished
# run stops the bench, but a measure that found no edge only fails the step.
proc simulate {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "ngspice failed on $deck: $message"
        exit 1
    }
    set text [read [set f [open $log]]][close $f]
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line] && ![regexp {measure} $line]} {
            puts stderr "$deck: $line"
            exit 1
        }
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    if {![dict exists $result sim_done]} {
        puts stderr "$deck: the transient did not finish"
        exit 1
    }
    return $result
}

# Counts output edges against input edges. The first output period and the sum of
# twelve must both match the modulus, and fo must reach both rails for the tspc23.
proc divides {freq modulus} {
    global vdd
    set count 12
    set name [format "div%d_%.0fmhz" $modulus [expr {$freq / 1e6}]]
    set deck [write_deck $name $freq [expr {$modulus == 3}] 16 $count [expr {$count * $modulus}]]
    set r [simulate $deck]
    foreach key {t0 t1 tn fo_max fo_min} {
        if {![dict exists $r $key]} { return 0 }
    }
    set tin [expr {1.0 / $freq}]
    set first [expr {([dict get $r t1] - [dict get $r t0]) / $tin}]
    set total [expr {([dict get $r tn] - [dict get $r t0]) / $tin}]
    if {abs($first - $modulus) > 0.5} { return 0 }
    if {abs($total - $count * $modulus) > 0.5} { return 0 }
    if {[dict get $r fo_max] < 0.9 * $vdd || [dict get $r fo_min] > 0.1 * $vdd} { return 0 }
    return 1
}

# Clock-to-fo delay at 2.4 GHz, divide by 2. The clock edge is found through the
# first latch pair's output, so a delay above one input period is still read right.
proc delay {} {
    set tin [expr {1 / 2.4e9}]
    set lines "let vclk = v(clkp) - v(clkn)
let vq1 = v(x1.q1p) - v(x1.q1n)
let tqstart = t1 - 2 * $tin
meas tran tq when vq1=0 rise=1 td=tqstart
let tckstart = tq - $tin
meas tran tck when vclk=0 rise=1 td=tckstart
let delay = t1 - tck
print delay"
    set r [simulate [write_deck delay_2400mhz 2.4e9 0 16 2 4 $lines]]
    if {![dict exists $r delay]} {
        puts stderr "delay: no clock-to-fo edge pair found at 2.4 GHz"
        exit 1
    }
    return [dict get $r delay]
}

# Bisection from 2 to 6 GHz, six steps
proc fmax {modulus} {
    set low 2.0e9
    set high 6.0e9
    if {![divides $low $modulus]} { return 0.0 }
    for {set i 0} {$i < 6} {incr i} {
        set mid [expr {($low + $high) / 2}]
        if {[divides $mid $modulus]} { set low $mid } else { set high $mid }
    }
    return $low
}

set f2 [fmax 2]
set f3 [fmax 3]
set d [delay]
puts [format "fmax_ghz = %.4f" [expr {min($f2, $f3) / 1e9}]]
puts [format "fmax_div2_ghz = %.4f" [expr {$f2 / 1e9}]]
puts [format "fmax_div3_ghz = %.4f" [expr {$f3 / 1e9}]]
puts [format "delay_ps = %.1f" [expr {$d * 1e12}]]
puts [format "wall_time_min = %.2f" [expr {([clock milliseconds] - $started) / 60000.0}]]
