# Pump bench: charge against phase error and reference spur at the lock point, every trim code
source [file join [file dirname [info script]] lib plant.tcl]

set started [clock milliseconds]
set folder [bench::setup]
set vdd [bench::vdd]
set reference 100e6
set period 10e-9
set integer 24
set target [expr {$integer * $reference}]
set firstEdge 2e-9
set swing 0.4e-9

# Band and gain near the lock voltage, on transistors
lassign [plant::preset_band $target {0.45 0.80 1.15} 14e-9] band lockVolts curve
set kvco [expr {abs([plant::slope_at $curve $lockVolts])}]
bench::note [format "N = %d, band %d, lock at %.3f V, Kvco %.1f MHz/V (QVCO schematic, 14 ns runs)" \
    $integer $band $lockVolts [expr {$kvco / 1e6}]]

# Lag of each reference cycle about the lock point: two cycles to start, two windows of one
# cycle in lock, then a step down across the modulator's swing, a cycle at the lock point and a
# step up. The first cycle after the operating point can still differ by a few fC.
set steps [list 0 0 0 0 -$swing 0 $swing]
set cycles [llength $steps]
set windowA {2}
set windowB {3}
set atLock {2 3 5}
set afterSteps {5}
set stepLow 4
set stepHigh 6

# First guess of the lock point at code 0, which a short run at code 0 then corrects
set firstGuess 0.44e-9

# Filter capacitance on each node (C1, C2, C3), for the sawtooth at the start and the estimate
set filterCapacitance {c1 99.9e-12 vcp 2.98e-12 vctrl 0.8e-12}
set vcpCapacitance [dict get $filterCapacitance vcp]

proc icp_nominal {code} {
    return [expr {(16 + $code) * 5e-6}]
}

proc divider_source {count} {
    global firstEdge period
    set points {0 0}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set edge [format %.6g [expr {$firstEdge + $cycle * $period}]]
        set rise "$edge+lock+d$cycle"
        lappend points "{$rise}" 0 "{$rise+50e-12}" "{vdd}" "{$rise+5e-9}" "{vdd}" "{$rise+5.05e-9}" 0
    }
    return "vdiv_source div_source 0 pwl([join $points { }])"
}

# Start of a cycle's charge window: the end of the reference's previous falling edge. Trap
# leaves the probe current ringing, so a window edge between time points would cut a ring at
# random; the source's breakpoints are time points.
proc cycle_start {cycle} {
    global firstEdge period
    if {$cycle < 1} {
        error "pump bench: cycle $cycle has no charge window"
    }
    return [format %.6g [expr {$firstEdge + ($cycle - 1) * $period + 5.05e-9}]]
}

# Charge of one cycle into the vector name, from the filter's nodes at the window's ends. The
# estimate needs only its ratio to the gain, which the capacitor corner leaves alone. A measure
# that finds no value keeps an old one, so each starts from a mark that is checked.
proc charge_lines {name cycle} {
    global period filterCapacitance
    set from [cycle_start $cycle]
    set to [format %.6g [expr {$from + $period}]]
    set lines {}
    set terms {}
    foreach node {c1 vcp vctrl} {
        foreach end {from to} {
            set vector ${name}_${node}_$end
            lappend lines "let $vector = 1e30" "meas tran $vector find v($node) at=[set $end]" \
                "if $vector > 1e29" "echo ERROR: no v($node) at [set $end]" "end"
        }
        lappend terms "[dict get $filterCapacitance $node] * (${name}_${node}_to - ${name}_${node}_from)"
    }
    lappend lines "let $name = [join $terms { + }]"
    return $lines
}

# The lock point at the next run: the mean, over the runs so far, of each run's lag less its
# charge there over its gain across the swing. The lock point barely moves with the code, and the
# mean keeps one run's error from passing on to the next.
proc estimate_lines {lockCycles low high step} {
    set lines {}
    set names {}
    foreach cycle $lockCycles {
        lappend lines {*}[charge_lines q$cycle $cycle]
        lappend names q$cycle
    }
    lappend lines {*}[charge_lines qlow $low] {*}[charge_lines qhigh $high]
    if {[llength $names] == 0} {
        set names {qlow qhigh}
    }
    lappend lines \
        "let qlock = ([join $names +]) / [llength $names]" \
        "let gain = (qhigh - qlow) / [expr {2 * $step}]" \
        "if gain <= 0" "echo ERROR: the charge does not rise with lag" "end" \
        "let next = \$lockv - qlock / gain" \
        "let sum = \$locksum + next" \
        "let count = \$lockcount + 1" \
        "let mean = sum / count" \
        "set locksum = \"\$&sum\"" \
        "set lockcount = \"\$&count\"" \
        "set lockv = \"\$&mean\""
    return $lines
}

proc deck {} {
    global folder firstEdge period lockVolts cycles steps firstGuess vcpCapacitance swing \
        atLock stepLow stepHigh
    set stop [expr {$firstEdge + $cycles * $period}]
    set params [list tb0=0 tb1=0 tb2=0 tb3=0 lock=$firstGuess vcpstart=$lockVolts]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend params d$cycle=0
    }
    set lines [list \
        [bench::preamble "Kutiq pump bench, charge against lag and spur at the lock point"] \
        [plant::kit_cells $folder] \
        ".param [join $params]" \
        "vdd vdd 0 {vdd}" \
        "vlogic vlogic 0 {vdd}" \
        "* the pump's own supply, for its power" \
        "vdd_pump vdd_pump 0 {vdd}" \
        [plant::tie en 1] [plant::preset_bits 8] \
        [plant::tie pump_en 1] [plant::tie pre_en 0]]
    foreach bit {0 1 2 3} {
        lappend lines [plant::bit t$bit "{vdd*tb$bit}"]
    }
    lappend lines \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq bias" \
        "* receiving diodes of the blocks that are not simulated here" \
        [join [lmap node {ib_ldo ib_div ib_dum ib_bufi ib_bufq} {
            string cat "x${node}_diode $node $node 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        }] \n] \
        "vref_source ref_source 0 pulse(0 {vdd} $firstEdge 50p 50p 4.95n $period)" \
        "xref_driver ref_source 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2" \
        [divider_source $cycles] \
        "xdiv_driver div_source 0 0 vlogic vlogic div sky130_fd_sc_hd__buf_2" \
        "* wire, the pfd's inputs and the logic's input" \
        "cref ref 0 10f" \
        "cdiv div 0 10f" \
        "cwide wide 0 5f" \
        "xpfd vdd 0 ref div up upb dn dnb wide pfd" \
        "xpump vdd_pump 0 ib_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp_pump c1 pump" \
        "* current probe between the pump and the filter" \
        "vprobe vcp_pump vcp 0" \
        "xfilter vcp c1 vctrl 0 loop_filter" \
        ".ic v(vctrl)=$lockVolts v(c1)=$lockVolts v(vcp)={vcpstart} v(vcp_pump)={vcpstart}" \
        "* Plain trap left the probe current ringing for nanoseconds after each pulse, which moved" \
        "* the charge of a cycle by a few fC; a little damping ends the ringing within a few steps." \
        "* At reltol 1e-3 the charge of a code's cycles moved by up to 8 fC from code to code, which" \
        "* read as a lock point wandering by 40 ps and half gains 10% apart. At 2e-4 both settle." \
        ".options xmu=0.45 reltol=2e-4" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set lockv = $firstGuess" \
        "set locksum = 0" \
        "set lockcount = 0"

    # Short run at code 0 for the first lock point: two cycles to start, then a step each way
    set startStop [expr {$firstEdge + 4 * $period}]
    set half [expr {$swing / 2}]
    lappend lines "alterparam d2=-$half" "alterparam d3=$half" "reset" \
        "tran 10p $startStop 0 1n" {*}[estimate_lines {} 2 3 $half] "echo start_lag = \$lockv" "destroy all" \
        "alterparam d2=0" "alterparam d3=0"
    foreach cycle [lsearch -all $steps *] {
        set step [lindex $steps $cycle]
        if {$step != 0} {
            lappend lines "alterparam d$cycle=$step"
        }
    }

    # Every code at the lock point estimated so far, with vcp where the sawtooth of the offset
    # puts it 2 ns before an edge
    set sawtooth [expr {0.28 / $vcpCapacitance}]
    for {set code 0} {$code < 16} {incr code} {
        foreach bit {0 1 2 3} {
            lappend lines "alterparam tb$bit=[expr {($code >> $bit) & 1}]"
        }
        lappend lines \
            "let start = $lockVolts - $sawtooth * [icp_nominal $code] * \$lockv" \
            "set startv = \"\$&start\"" \
            "alterparam lock=\$lockv" \
            "alterparam vcpstart=\$startv" \
            "echo lag_$code = \$lockv" \
            "reset" \
            "tran 10p $stop 0 1n" \
            "wrdata lock_$code.txt v(vctrl) i(vprobe) i(vdd_pump) v(vcp) v(c1)" \
            {*}[estimate_lines $atLock $stepLow $stepHigh $swing] \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

set log [bench::run lock [deck]]
bench::note [format "first lock point at code 0 from a short run: %.1f ps" [expr {[bench::result $log start_lag] * 1e12}]]

# Every code: charge against lag, lock point, scatter, drift and tone
bench::note "schematic; lag of the run, lock point where the charge crosses zero, net charge per edge at the lag of the run, its scatter (standard deviation over two cycles, and the cycle after a step), gain across +-0.4 ns and the least and greatest gain of its two halves"
set spurs {}
set drifts {}
set scatters {}
set halves {}
set locks {}
for {set code 0} {$code < 16} {incr code} {
    set lag [bench::result $log lag_$code]
    set table [measure::read_table [file join $folder lock_$code.txt]]
    set times [measure::column $table time]
    set starts [list {}]
    for {set cycle 1} {$cycle < $cycles} {incr cycle} {
        lappend starts [cycle_start $cycle]
    }
    set charges [concat {{}} [measure::charges $times [measure::column $table i(vprobe)] [lrange $starts 1 end] $period]]
    set points {}
    for {set cycle [lindex $windowA 0]} {$cycle < $cycles} {incr cycle} {
        lappend points [list [expr {$lag + [lindex $steps $cycle]}] [lindex $charges $cycle]]
    }
    set lock [measure::charge_zero $points]
    lassign [measure::charge_curve $points $lock $swing $swing] gain lowHalf highHalf residual
    set steady [lmap cycle [concat $windowA $windowB] {lindex $charges $cycle}]
    set mean [measure::mean $steady]
    set deviation [measure::deviation $steady]
    set afterStep [tcl::mathfunc::max {*}[lmap cycle $afterSteps {expr {abs([lindex $charges $cycle] - $mean)}}]]

    set vctrl [measure::column $table v(vctrl)]
    set startA [lindex $starts [lindex $windowA 0]]
    set startB [lindex $starts [lindex $windowB 0]]
    set endB [expr {$startB + [llength $windowB] * $period}]
    set levelA [measure::average $times $vctrl $startA $startB]
    set levelB [measure::average $times $vctrl $startB $endB]
    set drift [expr {($levelB - $levelA) / ($startB - $startA)}]
    lassign [measure::window $times $vctrl [expr {$startA - 3e-9}] $startB] timesA valuesA
    lassign [measure::window $times $vctrl [expr {$startB - 3e-9}] $endB] timesB valuesB
    set toneA [measure::tone $timesA [measure::detrend $timesA $valuesA] $reference]
    set toneB [measure::tone $timesB [measure::detrend $timesB $valuesB] $reference]
    set power [expr {-$vdd * [measure::average $times [measure::column $table i(vdd_pump)] $startA $endB]}]
    set spur [measure::spur_dbc $toneB $kvco $reference]

    set icp [icp_nominal $code]
    bench::note [format "code %2d: charge %s fC at lags %s ps" $code \
        [join [lmap point [measure::lag_curve $points] {format %.1f [expr {[lindex $point 1] * 1e15}]}] " "] \
        [join [lmap point [measure::lag_curve $points] {format %.0f [expr {[lindex $point 0] * 1e12}]}] " "]]
    bench::note [format "code %2d: lag %.0f ps, lock %.0f ps, %+.2f fC a edge, scatter %.2f fC, after a step %.2f fC, gain %.1f uA (%.0f%% of Icp), half gains %.0f%% to %.0f%%" \
        $code [expr {$lag * 1e12}] [expr {$lock * 1e12}] [expr {$mean * 1e15}] [expr {$deviation * 1e15}] \
        [expr {$afterStep * 1e15}] [expr {$gain * 1e6}] [expr {100 * $gain / $icp}] \
        [expr {100 * $lowHalf / $gain}] [expr {100 * $highHalf / $gain}]]
    bench::note [format "code %2d: Vctrl %.4f V, drift %+.3f uV/ns, tone %.2f uV then %.2f uV, pump %.0f uW" \
        $code $levelB [expr {$drift * 1e-3}] [expr {$toneA * 1e6}] [expr {$toneB * 1e6}] [expr {$power * 1e6}]]
    bench::figure ref_spur_dbc $spur %.2f
    lappend spurs $spur
    lappend drifts [expr {abs($drift)}]
    lappend scatters $afterStep
    lappend halves [expr {100 * $lowHalf / $gain}] [expr {100 * $highHalf / $gain}]
    lappend locks $lock
}
bench::figure ref_spur_worst_dbc [lindex [measure::worst $spurs] 0] %.2f
bench::figure lock_min_ps [expr {[tcl::mathfunc::min {*}$locks] * 1e12}] %.1f
bench::figure lock_max_ps [expr {[tcl::mathfunc::max {*}$locks] * 1e12}] %.1f
bench::figure half_gain_min_pct [lindex [measure::worst $halves -lowest] 0] %.1f
bench::figure half_gain_max_pct [lindex [measure::worst $halves] 0] %.1f
bench::figure charge_scatter_worst_fc [expr {[lindex [measure::worst $scatters] 0] * 1e15}] %.2f
bench::figure vctrl_drift_worst_uv_per_ns [expr {[lindex [measure::worst $drifts] 0] * 1e-3}] %.3f
bench::figure wall_time_s [expr {([clock milliseconds] - $started) / 1000.0}] %.0f
