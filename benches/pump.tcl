# Pump bench: charge against phase error and reference spur at the lock point, every trim code
source [file join [file dirname [info script]] lib plant.tcl]

set reference 100e6
set period 10e-9
set integer 24
set firstEdge 2e-9
set swing 0.4e-9
set codes 16

# Lag of each reference cycle about the lock point: two cycles to start, two windows of one
# cycle in lock, then a step down across the modulator's swing, a cycle at the lock point and a
# step up. The first cycle after the operating point can still differ by a few fC.
set steps [list 0 0 0 0 -$swing 0 $swing]
set windowA 2
set windowB 3
set afterStep 5

# First guess of the lock point at code 0, which a short run at code 0 then corrects
set firstGuess 0.44e-9

# Filter capacitance on each node (C1, C2, C3), for the sawtooth at the start and the estimate
set filterCapacitance {c1 99.9e-12 vcp 2.98e-12 vctrl 0.8e-12}

# Curve points measured so far, by band and control voltage
set bandPoints [dict create]

# Codes that share one load of the circuit, and so one start of vcp
set codeGroups {{0 1 2 3} {4 5 6 7} {8 9 10 11} {12 13 14 15}}

proc icp_nominal {code} {
    return [expr {(16 + $code) * 5e-6}]
}

# Drop of vcp below the lock voltage 2 ns before an edge, from the sawtooth of the offset, per
# second of lag at a pump current
proc sawtooth_slope {icp} {
    global filterCapacitance
    return [expr {0.28 / [dict get $filterCapacitance vcp] * $icp}]
}

proc vcp_start {lockVolts icp lag} {
    return [expr {$lockVolts - [sawtooth_slope $icp] * $lag}]
}

# Mean nominal pump current of a group of codes
proc group_icp {group} {
    return [measure::mean [lmap code $group {icp_nominal $code}]]
}

# div's ramps, as pwl points: it rises at each cycle's edge plus the lag and the cycle's step,
# and falls with the reference. The falling edges carry no charge, and falling together they
# share one run of short time steps, which saves an eighth of a code's time points.
proc divider_points {lag cycleSteps high} {
    global firstEdge period
    set points {0 0}
    set cycle 0
    foreach step $cycleSteps {
        set edge [expr {$firstEdge + $cycle * $period}]
        foreach time [list [expr {$edge + $lag + $step}] [expr {$edge + $lag + $step + 50e-12}] \
            [expr {$edge + 5e-9}] [expr {$edge + 5.05e-9}]] level [list 0 $high $high 0] {
            lappend points [format %.6g $time] $level
        }
        incr cycle
    }
    return $points
}

# Control lines that move div's rising edges to the lag held in lockv, with a step in each cycle. An
# altered source keeps the circuit loaded, which a changed parameter would not. ngspice
# substitutes a vector with six digits, which is 0.1 ps at these times.
proc divider_lines {cycleSteps vdd} {
    global firstEdge period
    set lines {"let lag = $lockv"}
    set points {0 0}
    set cycle 0
    foreach step $cycleSteps {
        set edge [expr {$firstEdge + $cycle * $period}]
        lappend lines "let rise$cycle = [format %.6g [expr {$edge + $step}]] + lag"
        foreach offset {0 50e-12} level [list 0 $vdd] suffix {a b} {
            lappend lines "let edge$cycle$suffix = rise$cycle + $offset"
            lappend points "\$&edge$cycle$suffix" $level
        }
        lappend points [format %.6g [expr {$edge + 5e-9}]] $vdd [format %.6g [expr {$edge + 5.05e-9}]] 0
        incr cycle
    }
    lappend lines "alter @vdiv_source\[pwl\] = \[ [join $points] \]"
    return $lines
}

# Trim bits of a code onto the sources of t0 to t3, between runs of one load
proc trim_lines {code vdd} {
    return [lmap bit {0 1 2 3} {
        string cat "alter vt$bit dc = " [expr {(($code >> $bit) & 1) ? $vdd : 0}]
    }]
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

# Stop of a code's run, just past its last charge window
proc run_stop {} {
    global steps period
    return [format %.6g [expr {[cycle_start [expr {[llength $steps] - 1}]] + $period + 0.5e-9}]]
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
    global folder firstEdge period lockVolts firstGuess swing codeGroups vdd steps
    set half [expr {$swing / 2}]
    set lines [list \
        [bench::preamble "Kutiq pump bench, charge against lag and spur at the lock point"] \
        [plant::kit_cells $folder] \
        ".param vcpstart=$lockVolts" \
        "vdd vdd 0 {vdd}" \
        "vlogic vlogic 0 {vdd}" \
        "* the pump's own supply, for its power" \
        "vdd_pump vdd_pump 0 {vdd}" \
        [plant::tie en 1] [plant::preset_bits 8] \
        [plant::tie pump_en 1] [plant::tie pre_en 0]]
    foreach bit {0 1 2 3} {
        lappend lines [plant::bit t$bit 0]
    }
    lappend lines \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        "* receiving diodes of the blocks that are not simulated here" \
        [join [lmap node {ib_ldo ib_div ib_dum ib_bufi ib_bufq} {
            string cat "x${node}_diode $node $node 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        }] \n] \
        "vref_source ref_source 0 pulse(0 {vdd} $firstEdge 50p 50p 4.95n $period)" \
        "xref_driver ref_source 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2" \
        "vdiv_source div_source 0 pwl([join [divider_points $firstGuess [list 0 0 -$half $half] "{vdd}"]])" \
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
        "* KLU gives the same charges as the default solver to 0.1 aC, and solves a third faster." \
        ".options xmu=0.45 reltol=2e-4 klu" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set lockv = $firstGuess" \
        "set locksum = 0" \
        "set lockcount = 0"

    # Short run at code 0 for the first lock point: two cycles to start, then a step each way
    lappend lines "tran 10p [expr {$firstEdge + 4 * $period}] 0 1n" {*}[estimate_lines {} 2 3 $half] \
        "echo start_lag = \$lockv" "destroy all"

    # Every code at the lock point estimated so far. A new load of the circuit costs about 1.7 s,
    # up to half a code's run, so only each group of codes gets one, to start vcp where the
    # sawtooth of the group's mean current puts it. Within a group the trim and div sources are
    # altered, and each run still starts from its own operating point.
    foreach group $codeGroups {
        lappend lines \
            "let start = $lockVolts - [sawtooth_slope [group_icp $group]] * \$lockv" \
            "set startv = \"\$&start\"" \
            "alterparam vcpstart=\$startv" \
            "reset"
        foreach code $group {
            lappend lines {*}[trim_lines $code $vdd] {*}[divider_lines $steps $vdd] \
                "echo lag_$code = \$lockv" \
                "echo vcp_start_$code = \$startv" \
                "tran 10p [run_stop] 0 1n" \
                "wrdata lock_$code.txt v(vctrl) i(vprobe) i(vdd_pump) v(vcp) v(c1)" \
                {*}[estimate_lines {2 3 5} 4 6 $swing] \
                "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Figures of one code's run at its lag: charges of cycles 1 on, lock point, gain and half
# gains, mean charge and scatter in lock, charge after a step, Vctrl's level and drift between
# the two windows, the 100 MHz tone in each, pump power
proc code_figures {table lag vdd} {
    global steps period reference windowA windowB afterStep swing
    set times [measure::column $table time]
    set starts [lmap cycle [lrange [lsearch -all $steps *] 1 end] {cycle_start $cycle}]
    set charges [concat {{}} [measure::charges $times [measure::column $table i(vprobe)] $starts $period]]

    set points {}
    for {set cycle $windowA} {$cycle < [llength $steps]} {incr cycle} {
        lappend points [list [expr {$lag + [lindex $steps $cycle]}] [lindex $charges $cycle]]
    }
    set lock [measure::charge_zero $points]
    lassign [measure::charge_curve $points $lock $swing $swing] gain lowHalf highHalf
    set steady [list [lindex $charges $windowA] [lindex $charges $windowB]]
    set mean [measure::mean $steady]

    set vctrl [measure::column $table v(vctrl)]
    set startA [cycle_start $windowA]
    set startB [cycle_start $windowB]
    set endB [expr {$startB + $period}]
    set levelA [measure::average $times $vctrl $startA $startB]
    set levelB [measure::average $times $vctrl $startB $endB]
    lassign [measure::window $times $vctrl [expr {$startA - 3e-9}] $startB] timesA valuesA
    lassign [measure::window $times $vctrl [expr {$startB - 3e-9}] $endB] timesB valuesB
    return [dict create \
        charges $charges points $points lock $lock gain $gain \
        low_half [expr {$lowHalf / $gain}] high_half [expr {$highHalf / $gain}] \
        mean $mean deviation [measure::deviation $steady] \
        after_step [expr {abs([lindex $charges $afterStep] - $mean)}] \
        level $levelB drift [expr {($levelB - $levelA) / ($startB - $startA)}] \
        tone_a [measure::tone $timesA [measure::detrend $timesA $valuesA] $reference] \
        tone_b [measure::tone $timesB [measure::detrend $timesB $valuesB] $reference] \
        power [expr {-$vdd * [measure::average $times [measure::column $table i(vdd_pump)] $startA $endB]}]]
}

# QVCO frequencies of a band at some of 0.45, 0.80 and 1.15 V on transistors, as
# plant::oscillator_curve runs them: from the band's running state, 0.80 V with the varactor
# lift and the ends without it in a second session, 14 ns, read over the last 2.5 ns
proc measure_points {band volts} {
    global bandPoints
    set folder [bench::env SIGNOFF_DIR]
    plant::settled_frequency $band
    set state [plant::running_state [file join $folder curve_${band}_settle.txt]]
    set middle [lsearch -all -inline -exact $volts 0.80]
    set ends [lsearch -all -inline -not -exact $volts 0.80]
    foreach {session points lift} [list middle $middle 1 ends $ends 0] {
        if {[llength $points] == 0} {
            continue
        }
        set runs [lmap vctrl $points {list curve_${band}_$vctrl $band $vctrl [bench::vdd] 14e-9}]
        plant::oscillator_session curve_${band}_${session}_[join $points _] $runs [plant::preload $state $lift]
    }
    foreach vctrl $volts {
        lassign [plant::two_windows [file join $folder curve_${band}_$vctrl.txt] 2.5e-9] -> figures
        if {[dict get $figures frequency] eq ""} {
            error "pump bench: band $band does not oscillate at $vctrl V"
        }
        dict set bandPoints $band $vctrl [dict get $figures frequency]
    }
}

# Curve {vctrl frequency ...} of a band at the given voltages, each point run once
proc band_curve {band volts} {
    global bandPoints
    foreach vctrl $volts {
        if {$vctrl ni {0.45 0.80 1.15}} {
            error "pump bench: no curve point at $vctrl V"
        }
    }
    set missing [lmap vctrl $volts {
        if {[dict exists $bandPoints $band $vctrl]} continue
        set vctrl
    }]
    if {[llength $missing] > 0} {
        measure_points $band $missing
    }
    return [concat {*}[lmap vctrl $volts {list $vctrl [dict get $bandPoints $band $vctrl]}]]
}

proc band_centre {band} {
    lassign [band_curve $band {0.45 1.15}] -> low -> high
    return [expr {($low + $high) / 2.0}]
}

# Band whose curve holds the target inside 0.5 to 1.2 V, found as plant::preset_band finds it:
# band 8, else a move by the step between its centre and its neighbour's. The curves rise, so
# a band that holds the target needs only the two points about it, and a band measured for its
# centre needs only its ends, run in one session. Returns {band lockVolts curve}.
proc lock_band {target} {
    set band 8
    set tried [list $band]
    while 1 {
        lassign [band_curve $band 0.80] -> middle
        if {$target >= $middle} {
            set curve [band_curve $band {0.80 1.15}]
        } else {
            set curve [band_curve $band {0.45 0.80}]
        }
        set lockVolts [plant::voltage_for $curve $target]
        if {$lockVolts ne "" && $lockVolts >= 0.5 && $lockVolts <= 1.2} {
            return [list $band $lockVolts $curve]
        }
        set centre [band_centre $band]
        set other [expr {$band < 15 ? $band + 1 : $band - 1}]
        set step [expr {([band_centre $other] - $centre) / ($other - $band)}]
        set band [expr {$band + round(($target - $centre) / $step)}]
        if {$band < 0 || $band > 15 || $band in $tried || [llength $tried] > 3} {
            error "pump bench: no band reaches [format %.4f [expr {$target / 1e9}]] GHz inside 0.5 to 1.2 V"
        }
        lappend tried $band
    }
}

# The tests source the procedures above and stop here
if {[info script] ne $::argv0} {
    return
}

set started [clock milliseconds]
set folder [bench::setup]
set vdd [bench::vdd]
set target [expr {$integer * $reference}]

# Band and gain near the lock voltage, on transistors
lassign [lock_band $target] band lockVolts curve
set kvco [expr {abs([plant::slope_at $curve $lockVolts])}]
bench::note [format "N = %d, band %d, lock at %.3f V, Kvco %.1f MHz/V (QVCO schematic, 14 ns runs)" \
    $integer $band $lockVolts [expr {$kvco / 1e6}]]

set log [bench::run lock [deck]]
bench::note [format "first lock point at code 0 from a short run: %.1f ps" [expr {[bench::result $log start_lag] * 1e12}]]

# Every code: charge against lag, lock point, scatter, drift and tone
bench::note "schematic; lag of the run, lock point where the charge crosses zero, net charge per edge at the lag of the run, its scatter (standard deviation over two cycles, and the cycle after a step), gain across +-0.4 ns and the least and greatest gain of its two halves, vcp's start against the code's own sawtooth"
set spurs {}
set drifts {}
set scatters {}
set halves {}
set locks {}
for {set code 0} {$code < $codes} {incr code} {
    set lag [bench::result $log lag_$code]
    set figures [code_figures [measure::read_table [file join $folder lock_$code.txt]] $lag $vdd]
    dict with figures {}
    set spur [measure::spur_dbc $tone_b $kvco $reference]
    set vcpError [expr {[bench::result $log vcp_start_$code] - [vcp_start $lockVolts [icp_nominal $code] $lag]}]
    set curvePoints [measure::lag_curve $points]
    bench::note [format "code %2d: charge %s fC at lags %s ps" $code \
        [join [lmap point $curvePoints {format %.1f [expr {[lindex $point 1] * 1e15}]}] " "] \
        [join [lmap point $curvePoints {format %.0f [expr {[lindex $point 0] * 1e12}]}] " "]]
    bench::note [format "code %2d: lag %.0f ps, lock %.0f ps, %+.2f fC a edge, scatter %.2f fC, after a step %.2f fC, gain %.1f uA (%.0f%% of Icp), half gains %.0f%% to %.0f%%, vcp start %+.2f mV" \
        $code [expr {$lag * 1e12}] [expr {$lock * 1e12}] [expr {$mean * 1e15}] [expr {$deviation * 1e15}] \
        [expr {$after_step * 1e15}] [expr {$gain * 1e6}] [expr {100 * $gain / [icp_nominal $code]}] \
        [expr {100 * $low_half}] [expr {100 * $high_half}] [expr {$vcpError * 1e3}]]
    bench::note [format "code %2d: Vctrl %.4f V, drift %+.3f uV/ns, tone %.2f uV then %.2f uV, pump %.0f uW" \
        $code $level [expr {$drift * 1e-3}] [expr {$tone_a * 1e6}] [expr {$tone_b * 1e6}] [expr {$power * 1e6}]]
    bench::figure ref_spur_dbc $spur %.2f
    lappend spurs $spur
    lappend drifts [expr {abs($drift)}]
    lappend scatters $after_step
    lappend halves [expr {100 * $low_half}] [expr {100 * $high_half}]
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
