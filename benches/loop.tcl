# Loop bench: QVCO curve, settling run with fitted oscillator and divider, ten cycles on transistors
source [file join [file dirname [info script]] lib plant.tcl]

set folder [bench::setup]
set vdd [bench::vdd]
set reference 100e6
set integer 24
set fraction 24248
set ratio [expr {$integer + $fraction / 65536.0}]
set target [expr {$ratio * $reference}]
set trim 8
set settleStop 9e-6
set settleWindow 2e-6
set warmup 15e-9
set cycles 10
set signThreshold 100e-12

# Preset band and its curve on transistors
lassign [plant::preset_band $target] band lockVolts curve
bench::note [format "preset band %d, lock near %.3f V" $band $lockVolts]
foreach {vctrl frequency} $curve {
    bench::note [format "band %d, %.2f V: %.4f GHz" $band $vctrl [expr {$frequency / 1e9}]]
}

# Whole synthesizer on transistors; the reference follows the divider until it is armed
proc transistor_deck {name vctrl arm stop} {
    global folder band trim integer fraction
    return [join [list \
        [plant::top_header "Kutiq loop bench, transistors, $name"] \
        "* sequencer stand-ins; the modulator runs from the start, and the reference is armed at arm" \
        [plant::sequence 2e-9 0 $arm] \
        [plant::logic $fraction $integer $band $trim cycles] \
        [plant::top] \
        ".ic v(vctrl)=$vctrl v(xkutiq.vcp)=$vctrl v(xkutiq.c1)=$vctrl v(xkutiq.ip)=0.70 v(xkutiq.in)=0.65" \
        "* the bridges alone would cut trtol to 1" \
        ".options xtrtol=7" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 8p $stop" \
        "wrdata $name.txt v(xkutiq.ip,xkutiq.in) v(div) v(ref) v(xkutiq.vcp) v(p0) v(p1) v(p2) v(p3) i(vdd)" \
        ".endc" \
        ".end"] \n]
}

proc edges_of {table name} {
    global vdd
    return [measure::crossings [measure::column $table time] [measure::column $table $name] [expr {$vdd / 2.0}] rise]
}

# Modulus the divider uses for the division that starts at a div edge
proc modulus_at {table time {suffix ""}} {
    global vdd
    set times [measure::column $table time]
    set value 16
    foreach bit {p0 p1 p2 p3} weight {1 2 4 8} {
        if {[measure::value_at $times [measure::column $table v($bit$suffix)] [expr {$time - 100e-12}]] > $vdd / 2.0} {
            incr value $weight
        }
    }
    return $value
}

# Ten reference cycles on transistors, started in lock with the reference just ahead of the divider
set stop [expr {$warmup + 15e-9 + ($cycles + 0.5) * 10e-9}]
bench::run cycles [transistor_deck cycles $lockVolts $warmup $stop]
set table [measure::read_table [file join $folder cycles.txt]]
set times [measure::column $table time]
set divEdges [edges_of $table v(div)]
set refEdges [edges_of $table v(ref)]
set vcoEdges [measure::crossings $times [measure::column $table v(xkutiq.ip,xkutiq.in)] 0.0 rise]
set vcp [measure::column $table v(xkutiq.vcp)]

# The reference follows the divider until the first div edge after arming, then runs free
set armed [lindex $divEdges [lsearch -real -sorted -bisect $divEdges $warmup]+1]
if {$armed eq ""} {
    error "loop: no div edge after the reference was armed"
}
set refEdges [lrange $refEdges [lsearch -real -sorted -bisect $refEdges [expr {$armed + 1e-9}]]+1 end]
if {[llength $refEdges] < $cycles} {
    error "loop: the reference gave [llength $refEdges] free-running edges, fewer than $cycles"
}

# Oscillator and divider over the warm-up, for the fitted settling run
set before [lrange $vcoEdges 0 [lsearch -real -sorted -bisect $vcoEdges $armed]]
set before [lrange $before [lsearch -real -sorted -bisect $before [expr {$warmup - 10e-9}]] end]
set openFrequency [measure::frequency $before]
bench::figure cycles_warmup_ppm [measure::ppm $openFrequency $target] %.1f
set period [expr {1.0 / $openFrequency}]
set delays {}
foreach edge $divEdges {
    set index [lsearch -real -sorted -bisect $vcoEdges $edge]
    if {$edge > $warmup - 10e-9 && $edge <= $armed && $index >= 0} {
        lappend delays [expr {fmod($edge - [lindex $vcoEdges $index], $period)}]
    }
}
set dividerDelay [measure::mean $delays]
bench::note [format "divider delay %.1f ps after a tank edge, modulo one period" [expr {$dividerDelay * 1e12}]]

# Each cycle's count against the modulus the modulator asked for, and the pump's charge on vcp
set cycleRows {}
foreach ref $refEdges {
    set index [lsearch -real -sorted -bisect $divEdges [expr {$ref + 5e-9}]]
    if {$index < 0 || $index + 1 >= [llength $divEdges]} {
        continue
    }
    set div [lindex $divEdges $index]
    if {abs($div - $ref) > 5e-9} {
        continue
    }
    set next [lindex $divEdges $index+1]
    set counted [lindex [measure::cycle_counts $vcoEdges [list $div $next]] 0]
    set earlier [measure::value_at $times $vcp [expr {min($div, $ref) - 200e-12}]]
    set later [measure::value_at $times $vcp [expr {max($div, $ref) + 600e-12}]]
    lappend cycleRows [list $counted [modulus_at $table $div] [expr {$div - $ref}] [expr {$later - $earlier}]]
    if {[llength $cycleRows] == $cycles} {
        break
    }
}

# The pump corrects toward its lock point, the phase error at which its charge is zero,
# which its own switch charge moves away from zero, so each sign is judged against that point
set phases [lmap row $cycleRows {lindex $row 2}]
set charges [lmap row $cycleRows {lindex $row 3}]
set gain [measure::slope $phases $charges]
set lockPoint [measure::zero_of_fit $phases $charges]
bench::figure cycles_gain_mv_per_ns [expr {$gain * 1e3 * 1e-9}] %.2f
bench::figure cycles_lock_point_ps [expr {$lockPoint * 1e12}] %.1f

# A sign is judged only where the fitted correction stands clear of twice the scatter about
# the fit, because vcp also carries the switches' charge, which varies from edge to edge
set residuals [lmap phase $phases charge $charges {expr {$charge - $gain * ($phase - $lockPoint)}}]
set scatter [expr {sqrt([measure::mean [lmap residual $residuals {expr {$residual ** 2}}]])}]
if {$gain > 0} {
    set signThreshold [expr {max($signThreshold, 2.0 * $scatter / $gain)}]
}
bench::figure cycles_sign_threshold_ps [expr {$signThreshold * 1e12}] %.1f
set errors 0
set checked 0
set signs 0
foreach row $cycleRows {
    lassign $row counted asked phase correction
    set wrong [expr {$counted != $asked}]
    set offset [expr {$phase - $lockPoint}]
    if {abs($offset) >= $signThreshold} {
        incr signs
        if {($offset > 0) != ($correction > 0) || $gain <= 0} {
            set wrong 1
        }
    }
    incr errors $wrong
    incr checked
    bench::note [format "cycle %d: count %d of %d, phase %+.1f ps, vcp %+.2f mV%s" $checked $counted $asked [expr {$phase * 1e12}] [expr {$correction * 1e3}] [expr {$wrong ? ", wrong" : ""}]]
}
bench::figure cycles_errors $errors %d
bench::figure cycles_checked $checked %d
bench::figure cycles_signs_checked $signs %d

# Power of the analog blocks over the checked cycles
set supply [lmap current [measure::column $table i(vdd)] {expr {-$current}}]
set mean [measure::average $times $supply [lindex $refEdges 0] [lindex $times end]]
bench::figure power_mw [expr {$mean * $vdd * 1e3}] %.3f

# Settling run: transistor bias, pfd, pump and filter; behavioural oscillator and divider
proc settle_deck {curve refStart release} {
    global folder band trim integer fraction dividerDelay settleStop
    return [join [list \
        [bench::preamble "Kutiq loop bench, settling run"] \
        [plant::kit_cells $folder] \
        "vdd vdd 0 {vdd}" \
        "vref_source ref_source 0 pulse({vdd} 0 $refStart 50p 50p 4.9n 10n)" \
        "xref_driver ref_source 0 0 vlogic vlogic ref sky130_fd_sc_hd__inv_2" \
        [plant::sequence $release $release] \
        [plant::logic $fraction $integer $band $trim settle] \
        [plant::fitted_loop $curve $dividerDelay] \
        "* the preset holds the filter from the start; this only gives the operating point" \
        ".ic v(vctrl)=0.85 v(vcp)=0.85 v(c1)=0.85" \
        "* trtol stays at the 1 that XSPICE sets: at 7 the long run rejected steps that Icarus had" \
        "* already passed (time reversal) and lost lock" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 1n $settleStop 0 0.5n" \
        "wrdata settle.txt v(div) v(ref) v(vctrl) v(phase)" \
        ".endc" \
        ".end"] \n]
}

# The preset holds Vctrl at 0.85 V, where the divider's edges can be foretold; the reference
# is placed 2 ns ahead of the first div edge after release, on top of the preset's frequency error
set release 200e-9
if {[lindex $curve end] * $settleStop > 32000} {
    error "loop: the settling run would carry the divider model's 15-bit threshold past its range"
}
set presetFrequency [lindex $curve [expr {[lsearch -real $curve 0.85] + 1}]]
set presetPeriod [expr {24.0 / $presetFrequency}]
set firstAfter [expr {ceil(($release + 1e-9) / $presetPeriod) * $presetPeriod}]
set settleRefStart [expr {fmod($firstAfter - 2e-9, 10e-9)}]
bench::run settle [settle_deck $curve $settleRefStart $release]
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
