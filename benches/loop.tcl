# Loop bench: QVCO curve, settling run with fitted oscillator and divider, ten cycles on transistors
source [file join [file dirname [info script]] lib step.tcl]

set folder [bench::setup]
set vdd [bench::vdd]
set reference 100e6

# Frequency word at each corner, {integer fraction}. The ends of 23.4 to 24.6 go where they
# are hardest: N = 24.59 at ss_hot, where the slow oscillator locks highest on its band's
# flattening curve, and N = 23.41 at ff_cold, the one word with integer part 23, where the
# settling run had its longest tail. tt keeps the register default, N = 24.37.
set words {tt {24 24248} ss_hot {24 38666} ff_cold {23 26870}}
if {![dict exists $words [bench::corner]]} {
    error "loop: no frequency word for corner [bench::corner]"
}
lassign [dict get $words [bench::corner]] integer fraction

# another word, for the runs at more words outside CI (make loop-words)
if {[info exists ::env(LOOP_WORD)]} {
    lassign $::env(LOOP_WORD) integer fraction
    if {![string is integer -strict $integer] || ![string is integer -strict $fraction]
        || $integer ni {23 24} || $fraction < 0 || $fraction > 65535} {
        error "loop: LOOP_WORD must be an integer part of 23 or 24 and a 16-bit fraction, not \"$::env(LOOP_WORD)\""
    }
}
set ratio [expr {$integer + $fraction / 65536.0}]
set target [expr {$ratio * $reference}]
set trim 8
set settleStop 7e-6
set settleWindow 2e-6
set release 200e-9
set warmup 30e-9
set cycles 10
set signThreshold 100e-12

# Preset band and its curve on transistors. The search starts at the band that each corner
# locks on, which saves band 8's curve and a neighbour's ends. A stale start only costs
# curves, because the search still moves by measured steps. Other corners start at band 8.
set startBands {tt 9 ss_hot 10 ff_cold 6}
set startBand [expr {[dict exists $startBands [bench::corner]] ? [dict get $startBands [bench::corner]] : 8}]
lassign [plant::preset_band $target {} 15e-9 $startBand] band lockVolts curve
bench::note [format "preset band %d, lock near %.3f V" $band $lockVolts]
foreach {vctrl frequency} $curve {
    bench::note [format "band %d, %.2f V: %.4f GHz" $band $vctrl [expr {$frequency / 1e9}]]
}

# Tracking varactor's gain at the lock voltage, for the settling run's fitted oscillator
set trackingGain [plant::tracking_gain $band $lockVolts]
bench::figure settle_tracking_gain_mhz_per_v [expr {$trackingGain / 1e6}] %.3f
set presetCode [plant::preset_code $curve $target]

proc edges_of {table name} {
    global vdd
    return [measure::crossings [measure::column $table time] [measure::column $table $name] [expr {$vdd / 2.0}] rise]
}

# Whole synthesizer on transistors, in lock: the filter at the transistor lock voltage and a
# reference that keeps the pump at its lock point, then steps it early and late once armed
proc transistor_deck {name vctrl arm stop image} {
    global band trim integer fraction folder presetCode
    return [join [list \
        [plant::top_header "Kutiq loop bench, transistors, $name"] \
        "* sequencer stand-ins; the modulator runs from the start, and the reference is armed at arm" \
        [plant::sequence 2e-9 0 $arm] \
        [plant::logic $fraction $integer $band $trim $image $presetCode] \
        "* the tracking integrator runs from mid-range, as after lock" \
        [plant::top] \
        ".ic v(vctrl)=$vctrl v(xkutiq.vcp)=$vctrl v(xkutiq.c1)=$vctrl v(xkutiq.ip)=0.70 v(xkutiq.in)=0.65 v(vtrack)=0.85" \
        [plant::preload [plant::running_state [file join $folder curve_${band}_settle.txt]] 1 0 xkutiq.] \
        "* the bridges alone would cut trtol to 1. At 5 the run at ss_hot with N = 24.59 stopped on" \
        "* a time step at 79.7 ns, as one at 7 did at 88.7 ns. 40 Newton iterations stopped at the" \
        "* same point, and gmin, rshunt and xmu only moved the stop. reltol 2e-3 put vcp 30 mV off," \
        "* and gear slowed the tank" \
        "* Every TSPC stage holds one node on leakage alone while the clocks sit at their DC" \
        "* levels, so with the extracted 2/3 cell at ff, -40 C this operating point failed direct" \
        "* Newton and dynamic gmin stepping, and the run had not left it when the bench's 100" \
        "* minutes ran out." \
        "* rshunt 1e11 ties each node to ground by 10 pA/V, 10 mV/us on 1 fF, and dynamic gmin" \
        "* stepping then finds the point" \
        ".options xtrtol=2 rshunt=1e11" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 8p $stop" \
        "wrdata $name.txt v(xkutiq.ip,xkutiq.in) v(div) v(ref) v(xkutiq.vcp) v(p0) v(p1) v(p2) v(p3) i(vdd) v(vtrack)" \
        ".endc" \
        ".end"] \n]
}

# The ten cycles run beside the settling run. They start at the pump's lock point at the lock
# voltage, the zero of a charge run of PFD and pump at the trim code, which fell within 12 ps
# of the settling runs' mean lag at the three corners. The aligner's image is built here,
# because its advance comes from that lock point. The reference reaches the detector about
# 400 ps after the image's edge (the cosimulation's 300 ps and the bridge and buffer), so the
# advance is that much more. The steps put div 200 ps ahead of the reference on early cycles,
# so the two edges stay apart.
set blocks::chargeCode $trim
set blocks::chargeVolts $lockVolts
set blocks::chargeLags {-1.0 -0.5 -0.2 0.0 0.2 0.4 0.5 0.6 0.8 1.1 1.5}
set lockCharge [blocks::charge_curve lock_charge]
set lockPoint [measure::charge_zero [lmap lag [dict get $lockCharge phases] charge [dict get $lockCharge charges] {list $lag $charge}]]
bench::figure cycles_pump_lock_point_ps [expr {$lockPoint * 1e12}] %.1f
set phaseStep [expr {$lockPoint + 200e-12}]
bench::figure cycles_step_ps [expr {$phaseStep * 1e12}] %.1f
set image [file join $folder cycles_logic.vvp]
set sources [lmap path {rtl/mash11.sv tb/mash11_cosim.sv benches/behavioural/reference_aligner.v benches/behavioural/cycles_logic.v} {
    file join $bench::root $path
}]
exec iverilog -g2012 -Wall -s cycles_logic \
    -Pcycles_logic.ADVANCE=[expr {round(($lockPoint + 400e-12) * 1e12)}] \
    -Pcycles_logic.STEP=[expr {round($phaseStep * 1e12)}] -o $image {*}$sources

# The tenth checked count needs the eleventh div edge after the armed one, which came 110.3 to
# 110.5 ns after it at the three corners, and the armed edge 1.3 to 1.6 ns after warmup. With
# the extracted 2/3 cell at ff_cold a div edge came 0.17 ns before the end of the warm-up, so
# the armed edge came a whole division later; the run has room for that division
set stop [expr {$warmup + 25e-9 + $cycles * 10e-9}]
bench::start cycles [transistor_deck cycles $lockVolts $warmup $stop $image]

# A failure of the settling run or the step comparison stops the ten cycles with it
try {
    # Settling run: transistor bias, pfd, pump and filter; behavioural oscillator and divider
    proc settle_deck {curve refStart presetCode presetVolts stop output} {
        global folder band trim integer fraction release trackingGain
        return [join [list \
            [bench::preamble "Kutiq loop bench, settling run"] \
            [plant::kit_cells $folder] \
            "vdd vdd 0 {vdd}" \
            "* The detector can wake from the operating point with DN set, which would pair each" \
            "* reference edge with the div edge before it, so a clearing pulse comes first" \
            "vref_source ref_train 0 pulse({vdd} 0 $refStart 50p 50p 4.9n 10n)" \
            "vref_clear ref_train ref_source pwl(0 0 0.1n 0 0.15n {vdd} 0.6n {vdd} 0.65n 0)" \
            "xref_driver ref_source 0 0 vlogic vlogic ref sky130_fd_sc_hd__inv_2" \
            [plant::sequence $release $release] \
            [plant::logic $fraction $integer $band $trim settle $presetCode] \
            "* the tracking integrator held at mid-range through the preset and running from release" \
            [plant::tracking $release] \
            "* the divider's delay only moves the oscillator's phase, which the loop takes up, so it" \
            "* is left out here; the ten cycles measure it" \
            [plant::fitted_loop $curve 0 $trackingGain] \
            "* the preset holds the filter from the start; this only gives the operating point" \
            ".ic v(vctrl)=$presetVolts v(vcp)=$presetVolts v(c1)=$presetVolts" \
            "* trtol stays at the 1 that XSPICE sets: at 7 the pump's charge went wrong and vctrl ran" \
            "* down to 0.08 V within 0.35 us. reltol 2e-3 saves a fifth of the run, and moved the" \
            "* frequency error over 1.5 to 2.5 us by 0.5 ppm and vctrl by 0.1 mV against 1e-3" \
            ".options reltol=2e-3" \
            ".control" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "tran 1n $stop 0 0.5n" \
            "wrdata $output v(div) v(ref) v(vctrl) v(phase) v(c1) v(vcp) v(vtrack)" \
            ".endc" \
            ".end"] \n]
    }

    # The reference is placed 2 ns ahead of the divider's first edge after release, on top of
    # the preset's frequency error. That edge comes from a short run of the same deck up to it,
    # because the preset buffer's own voltage can leave the curve's period at the preset code
    # some percent off, which over the 20 divisions before release moved the edge by most of a
    # reference period at ss_hot with N = 24.05
    if {[lindex $curve end] * $settleStop > 32000} {
        error "loop: the settling run would carry the divider model's 15-bit threshold past its range"
    }
    set presetVolts [expr {0.45 + 0.05 * $presetCode}]
    bench::figure settle_preset_code $presetCode %d
    bench::figure settle_preset_error_mv [expr {($presetVolts - $lockVolts) * 1e3}] %+.1f
    set presetPeriod [expr {double($integer) / [plant::frequency_at $curve $presetVolts]}]
    set firstAfter [expr {ceil(($release + 1e-9) / $presetPeriod) * $presetPeriod}]
    set firstStop [expr {$release + 3 * $presetPeriod}]
    bench::run settle_first [settle_deck $curve [expr {fmod($firstAfter - 2e-9, 10e-9)}] $presetCode $presetVolts $firstStop settle_first.txt]
    set firstEdges [edges_of [measure::read_table [file join $folder settle_first.txt]] v(div)]
    set firstAfter [lindex $firstEdges [lsearch -real -sorted -bisect $firstEdges $release]+1]
    if {$firstAfter eq ""} {
        error "loop: the short settling run gave no div edge within [format %.1f [expr {($firstStop - $release) * 1e9}]] ns of release"
    }
    bench::figure settle_first_div_ns [expr {$firstAfter * 1e9}] %.3f
    set settleRefStart [expr {fmod($firstAfter - 2e-9, 10e-9)}]
    bench::run settle [settle_deck $curve $settleRefStart $presetCode $presetVolts $settleStop settle.txt]
    set table [measure::read_table [file join $folder settle.txt]]
    set divEdges [edges_of $table v(div)]
    set refEdges [edges_of $table v(ref)]

    # From one div edge to the next the fitted oscillator turns exactly the modulus that mash11
    # asked for: the integer up to its first enabled edge, then its sequence. Any other count means
    # the cosimulation lost a threshold update, so the run is void.
    proc division_error {turns edges firstEnabled} {
        global integer fraction
        set moduli [plant::moduli $integer $fraction [llength $edges]]
        for {set index 0} {$index < [llength $edges] - 1} {incr index} {
            set count [expr {[lindex $turns $index+1] - [lindex $turns $index]}]
            set modulus [expr {$index <= $firstEnabled ? $integer : [lindex $moduli [expr {$index - 1 - $firstEnabled}]]}]
            if {abs($count - $modulus) > 0.4} {
                return [format "the settling run's divider turned %.2f cycles for a modulus of %d after its edge at %.4f us" \
                    $count $modulus [expr {[lindex $edges $index] * 1e6}]]
            }
        }
        return ""
    }

    set phaseTimes [measure::column $table time]
    set phaseTurns [measure::column $table v(phase)]
    set turnsAtEdges [lmap edge $divEdges {measure::value_at $phaseTimes $phaseTurns $edge}]
    set firstEnabled [expr {[lsearch -real -sorted -bisect $divEdges $release] + 1}]
    set problem [division_error $turnsAtEdges $divEdges $firstEnabled]

    # An edge within 0.5 ns of release can come before run reaches the modulator
    if {$problem ne "" && [lindex $divEdges $firstEnabled] - $release < 0.5e-9} {
        set problem [division_error $turnsAtEdges $divEdges [expr {$firstEnabled + 1}]]
    }
    if {$problem ne ""} {
        error "loop: $problem"
    }

    # Phase error at release, from the edges that follow it
    set firstDiv [lindex $divEdges [lsearch -real -sorted -bisect $divEdges $release]+1]
    set firstRef [lindex $refEdges [lsearch -real -sorted -bisect $refEdges $release]+1]
    set initialError [expr {$firstDiv - $firstRef}]
    bench::figure settle_initial_error_ns [expr {$initialError * 1e9}] %.3f
    if {abs($initialError) < 1e-9} {
        error "loop: the settling run starts with less than 1 ns of phase error"
    }

    # Frequency and phase of the fitted oscillator over the last window, and over the window
    # before it, so the printed figures show whether the loop has settled
    set times [measure::column $table time]
    set turns [measure::column $table v(phase)]
    lassign [measure::phase_window $times $turns [expr {$settleStop - 2 * $settleWindow}] [expr {$settleStop - $settleWindow}] $target] previousPpm previousWander
    lassign [measure::phase_window $times $turns [expr {$settleStop - $settleWindow}] $settleStop $target] lastPpm lastWander
    bench::figure settle_previous_ppm $previousPpm %+.3f
    bench::figure settle_previous_phase_pp_ps [expr {$previousWander * 1e12}] %.3f
    bench::figure settle_lock_ppm [expr {abs($lastPpm)}] %.3f
    bench::figure settle_phase_pp_ps [expr {$lastWander * 1e12}] %.3f

    # The tracking integrator's output: its step at release and its change over each window
    set vtrack [measure::column $table v(vtrack)]
    set vtrackAt [lmap time [list $release [expr {$release + 0.1e-6}] [expr {$settleStop - 2 * $settleWindow}] [expr {$settleStop - $settleWindow}] $settleStop] {
        measure::value_at $times $vtrack $time
    }]
    lassign $vtrackAt atRelease afterRelease previousStart lastStart atStop
    bench::figure settle_vtrack_release_v $atRelease %.4f
    bench::figure settle_vtrack_release_step_mv [expr {($afterRelease - $atRelease) * 1e3}] %+.3f
    bench::figure settle_vtrack_previous_change_mv [expr {($lastStart - $previousStart) * 1e3}] %+.3f
    bench::figure settle_vtrack_change_mv [expr {($atStop - $lastStart) * 1e3}] %+.3f

    # The pump's lock point: the mean div-to-reference lag over the last window
    set windowDiv [lrange $divEdges [lsearch -real -sorted -bisect $divEdges [expr {$settleStop - $settleWindow}]]+1 end]
    set settleLockPoint [measure::mean [measure::edge_offsets $windowDiv $refEdges 5e-9]]
    bench::figure settle_lock_point_ps [expr {$settleLockPoint * 1e12}] %.1f

    # Model against the settling run on the step response. The model gets this run's blocks: the
    # curve that the behavioural oscillator follows, the filter's netlist values at this corner,
    # the pump's charge at the trim code from a short run at the voltage the preset left, and the
    # pump's own capacitance on vcp at the lock point of that charge.
    # The model starts from the filter's three nodes at the first reference edge. The preset
    # holds C1 and vcp while the pump's pulses ride on vctrl, so C1 sits about 10 mV below it.
    set stepStarted [clock milliseconds]
    set startVolts [lmap node {c1 vcp vctrl} {measure::value_at $times [measure::column $table v($node)] $firstRef}]
    lassign $startVolts startC1 startVcp startVctrl
    bench::note [format "step: C1 %.4f V, vcp %.4f V and vctrl %.4f V at the first reference edge, against %.4f V for preset code %d" \
        $startC1 $startVcp $startVctrl $presetVolts $presetCode]
    set blocks::chargeCode $trim
    set blocks::chargeVolts $startVctrl
    set blocks::chargeLags [step::charge_lags $initialError]
    set stepCharge [blocks::charge_curve]
    set stepFilter [blocks::filter_values]
    set stepLockPoint [measure::charge_zero [lmap lag [dict get $stepCharge phases] charge [dict get $stepCharge charges] {list $lag $charge}]]
    set pumpCapacitance [step::pump_capacitance $trim $startVctrl $stepLockPoint]
    bench::figure step_pump_capacitance_pf [expr {$pumpCapacitance * 1e12}] %.4f
    # The fitted oscillator runs Kt (vtrack - 0.85 V) off its curve, about 2 MHz at ss_hot with
    # vmid 8 mV low, and the model must start from the same curve or it sees another step
    set trackingShift [expr {$trackingGain * ($atRelease - 0.85)}]
    bench::note [format "step: curve moved by %+.3f MHz for vtrack at release" [expr {$trackingShift / 1e6}]]
    set stepCurve [concat {*}[lmap {vctrl frequency} $curve {list $vctrl [expr {$frequency + $trackingShift}]}]]
    set stepParameters [step::write_parameters [file join $folder step_parameters.json] $band $stepCurve $stepCharge $stepFilter $trim $pumpCapacitance]
    set stepLags [step::write_lags [file join $folder step_lags.txt] [step::cycle_lags $divEdges $refEdges $release 10e-9]]

    # The divider counts the integer up to the modulator's first enabled edge and once after it,
    # and the model must do the same, because each division out of step moves the lag by 0.4 ns
    set enabled $firstEnabled
    if {[division_error $turnsAtEdges $divEdges $enabled] ne ""} {
        incr enabled
    }
    set integerCycles [expr {$enabled - [lsearch -real -sorted -bisect $divEdges $release] + 1}]
    bench::note "step: $integerCycles divisions at the integer after release, then the modulator's sequence"
    set stepFigures [step::model_figures $stepParameters $stepLags $band $trim $startVolts $initialError $ratio $fraction $integerCycles]
    foreach name $step::figureNames {
        bench::figure $name [dict get $stepFigures $name] [expr {[string match *_pct $name] && ![string match *_step_* $name] ? "%.2f" : "%.3f"}]
    }
    bench::note "model_step figures come from the phase-domain model, run_step figures from the schematic settling run (fitted oscillator and divider, transistor bias, pfd, pump and filter). model_error_pct is the largest of the RMS difference of the two step responses against the run's own RMS deviation and the relative differences of first overshoot and peak time. model_settle_overshoot_error_pct is the older figure from the 10% settling times and overshoots, which jumps where an overshoot passes 10%"
    bench::figure step_compare_s [expr {([clock milliseconds] - $stepStarted) / 1e3}] %.1f
} on error {message options} {
    bench::stop cycles
    error $message [dict get $options -errorinfo]
}

# Modulus the divider uses for the division that starts at a div edge
proc modulus_at {table time} {
    global vdd
    set times [measure::column $table time]
    set value 16
    foreach bit {p0 p1 p2 p3} weight {1 2 4 8} {
        if {[measure::value_at $times [measure::column $table v($bit)] [expr {$time - 100e-12}]] > $vdd / 2.0} {
            incr value $weight
        }
    }
    return $value
}

bench::finish cycles
set table [measure::read_table [file join $folder cycles.txt]]
set times [measure::column $table time]
set divEdges [edges_of $table v(div)]
set refEdges [edges_of $table v(ref)]
set vcoEdges [measure::crossings $times [measure::column $table v(xkutiq.ip,xkutiq.in)] 0.0 rise]
set vcp [measure::column $table v(xkutiq.vcp)]

# Checked cycles start at the first div edge after arming
set armed [lindex $divEdges [lsearch -real -sorted -bisect $divEdges $warmup]+1]
if {$armed eq ""} {
    error "loop: no div edge after the reference was armed"
}

# Oscillator over the last 10 ns of the warm-up and over the checked cycles
proc frequency_between {edges start stop} {
    set first [lsearch -real -sorted -bisect $edges $start]
    set last [lsearch -real -sorted -bisect $edges $stop]
    return [measure::frequency [lrange $edges $first+1 $last]]
}
bench::figure cycles_warmup_ppm [measure::ppm [frequency_between $vcoEdges [expr {$armed - 10e-9}] $armed] $target] %+.1f

# Divider delay after a tank edge, modulo one period, for the record
set period [expr {1.0 / $target}]
set delays {}
foreach edge $divEdges {
    set index [lsearch -real -sorted -bisect $vcoEdges $edge]
    if {$edge > $warmup - 20e-9 && $edge <= $armed && $index >= 0} {
        lappend delays [expr {fmod($edge - [lindex $vcoEdges $index], $period)}]
    }
}
bench::note [format "divider delay %.1f ps after a tank edge, modulo one period" [expr {[measure::mean $delays] * 1e12}]]

# Each cycle's count against the modulus the modulator asked for, and the pump's charge on vcp
set cycleRows {}
foreach div [lrange $divEdges [lsearch -real -sorted $divEdges $armed]+1 end] {
    set index [lsearch -real -sorted $divEdges $div]
    if {$index + 1 >= [llength $divEdges]} {
        break
    }
    set offsets [measure::edge_offsets [list $div] $refEdges 5e-9]
    set ref [expr {$div - [lindex $offsets 0]}]
    set next [lindex $divEdges $index+1]
    set counted [lindex [measure::cycle_counts $vcoEdges [list $div $next]] 0]
    set earlier [measure::value_at $times $vcp [expr {min($div, $ref) - 200e-12}]]
    set later [measure::value_at $times $vcp [expr {max($div, $ref) + 600e-12}]]
    lappend cycleRows [list $counted [modulus_at $table $div] [expr {$div - $ref}] [expr {$later - $earlier}]]
    if {[llength $cycleRows] == $cycles} {
        break
    }
}
if {[llength $cycleRows] < $cycles} {
    error "loop: the ten-cycle run gave [llength $cycleRows] cycles after arming, fewer than $cycles"
}
set lastDiv [lindex $divEdges [lsearch -real -sorted $divEdges $armed]+$cycles]
bench::figure cycles_frequency_ppm [measure::ppm [frequency_between $vcoEdges $armed $lastDiv] $target] %+.1f

# The pump's correction against the phase error; its zero should sit near the settling run's
# lock point
set phases [lmap row $cycleRows {lindex $row 2}]
set charges [lmap row $cycleRows {lindex $row 3}]
set gain [measure::slope $phases $charges]
bench::figure cycles_gain_mv_per_ns [expr {$gain * 1e3 * 1e-9}] %.2f
bench::figure cycles_lock_point_ps [expr {[measure::zero_of_fit $phases $charges] * 1e12}] %.1f

# A cycle is checked when its count and the sign of its correction were both judged
set errors 0
set checked 0
foreach row $cycleRows {
    lassign $row counted asked phase correction
    set wrong [expr {$counted != $asked}]
    set offset [expr {$phase - $lockPoint}]
    set judged [expr {abs($offset) >= $signThreshold}]
    if {$judged && ($offset > 0) != ($correction > 0)} {
        set wrong 1
    }
    incr errors $wrong
    incr checked $judged
    bench::note [format "cycle: count %d of %d, phase %+.1f ps from the lock point, vcp %+.2f mV%s%s" $counted $asked [expr {$offset * 1e12}] [expr {$correction * 1e3}] [expr {$judged ? "" : ", sign not judged"}] [expr {$wrong ? ", wrong" : ""}]]
}
bench::figure cycles_errors $errors %d
bench::figure cycles_checked $checked %d

# The tracking integrator's output at arming and its change over the checked cycles
set vtrack [measure::column $table v(vtrack)]
set vtrackArmed [measure::value_at $times $vtrack $armed]
bench::figure cycles_vtrack_v $vtrackArmed %.4f
bench::figure cycles_vtrack_change_mv [expr {([measure::value_at $times $vtrack $lastDiv] - $vtrackArmed) * 1e3}] %+.3f

# Power of the analog blocks over the checked cycles
set supply [lmap current [measure::column $table i(vdd)] {expr {-$current}}]
set mean [measure::average $times $supply $armed $lastDiv]
bench::figure power_mw [expr {$mean * $vdd * 1e3}] %.3f
bench::wall_time
