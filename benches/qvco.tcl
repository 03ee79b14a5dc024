# QVCO bench: quadrature, duty, start-up, swing, range, band overlap and pushing at one corner
source [file join [file dirname [info script]] lib plant.tcl]

set folder [bench::setup]
set vdd [bench::vdd]
set started [clock milliseconds]
set middleBand 8
set curve {0.40 0.55 0.70 0.85 1.00 1.15 1.30}

# Run lengths and reading windows
# The I/Q phase settles with the varactor gates, about 7 ns at ff_cold, so 30 ns from the
# operating point leaves it moving by about 0.05 deg. The settle run takes 4 ps steps,
# because at 8 ps the CMOS edges' timing is off by up to 0.4 deg of I/Q phase.
set settleStop 30e-9
set settleSpan 4e-9
set settleStep 4p
# Band ends sit on the flat ends of the varactor, where the gate bias hardly matters
set endStop 12e-9
set endSpan 2e-9
set curveStop 15e-9
set curveSpan 2.5e-9

proc report_wall_time {} {
    global started
    bench::note [format "wall time %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Quadrature and duty at the middle band, from the operating point
plant::oscillator_session settle [list [list settle $middleBand 0.85 $vdd $settleStop $settleStep]] "" $plant::stateProbes
lassign [plant::two_windows [file join $folder settle.txt] $settleSpan] earlier later
if {[dict get $later frequency] eq "" || [dict get $earlier frequency] eq ""} {
    bench::figure swing_min_v [expr {min([dict get $later swing_i], [dict get $later swing_q])}] %.3f
    bench::note "the middle band does not oscillate"
    report_wall_time
    exit 0
}
bench::figure iq_error_deg [dict get $later iq_error] %.3f
bench::figure iq_change_deg [expr {[dict get $later iq_phase] - [dict get $earlier iq_phase]}] %.4f
if {[bench::sample] > 0} {
    report_wall_time
    exit 0
}
set duty {}
set dutyChange {}
foreach side {duty_i duty_q} {
    lappend duty [expr {abs([dict get $later $side] - 50.0)}]
    lappend dutyChange [expr {abs([dict get $later $side] - [dict get $earlier $side])}]
}
bench::figure duty_error_pct [lindex [measure::worst $duty] 0] %.3f
bench::figure duty_change_pct [lindex [measure::worst $dutyChange] 0] %.4f

# Every other point from the running state: band ends, the middle band along the window, supply moved
set state [plant::running_state [file join $folder settle.txt]]
bench::note [format "running state: vdd_vco %.4f V, pass gate %.4f V, varactor bias %.4f V less %.1f mV of rectification" \
    [dict get $state supply] [dict get $state pass_gate] [dict get $state bias] [expr {1e3 * [dict get $state drop]}]]
set ends {}
for {set band 0} {$band < 16} {incr band} {
    lappend ends [list low$band $band 0.40 $vdd $endStop] [list high$band $band 1.30 $vdd $endStop]
}
set middle {}
foreach vctrl [lrange $curve 1 end-1] {
    lappend middle [list curve$vctrl $middleBand $vctrl $vdd $curveStop]
}
plant::oscillator_session middle $middle [plant::preload $state]
plant::oscillator_session ends $ends [plant::preload $state 0]
set supplies {}
foreach {run step} {supply_low -0.025 supply_high 0.025} {
    set point [list $run $middleBand 0.85 [expr {$vdd + $step}] $curveStop]
    plant::oscillator_session $run [list $point] [plant::preload $state 1 $step]
    lappend supplies $point
}
set points [concat $ends $middle $supplies]

# Reading of each point, with its change from the window before in ppm
set readings [dict create]
set changes {}
foreach point $points {
    lassign $point run band vctrl supply stop
    set span [expr {$stop == $endStop ? $endSpan : $curveSpan}]
    lassign [plant::two_windows [file join $folder $run.txt] $span] earlier later
    dict set readings $run $later
    if {[dict get $later frequency] ne "" && [dict get $earlier frequency] ne ""} {
        lappend changes [expr {1e6 * ([dict get $later frequency] - [dict get $earlier frequency]) / [dict get $later frequency]}]
    }
}

# Swing and start-up at every band end; the lowest and highest bands are printed
set swings {}
set starts {}
set dead 0
for {set band 0} {$band < 16} {incr band} {
    foreach run [list low$band high$band] {
        set reading [dict get $readings $run]
        set swing [expr {min([dict get $reading swing_i], [dict get $reading swing_q])}]
        lappend swings $swing
        set start [plant::start_time [file join $folder $run.txt] $endSpan]
        if {$start ne "" && [dict get $reading frequency] ne ""} {
            lappend starts $start
        } else {
            incr dead
            bench::note "$run does not oscillate"
        }
        if {$band == 0 || $band == 15} {
            bench::note [format "%s: swing I %.3f V, Q %.3f V differential peak to peak, start-up %s" $run \
                [dict get $reading swing_i] [dict get $reading swing_q] \
                [expr {$start eq "" ? "none" : [format "%.2f ns" [expr {$start * 1e9}]]}]]
        }
    }
}
bench::figure swing_min_v [lindex [measure::worst $swings -lowest] 0] %.3f
if {$dead > 0} {
    bench::note "$dead band ends do not oscillate, so range and overlap are not given"
    report_wall_time
    exit 0
}
bench::figure startup_max_ns [expr {[lindex [measure::worst $starts] 0] * 1e9}] %.2f
set absolute [lmap change $changes {expr {abs($change)}}]
bench::figure frequency_change_ppm [lindex [measure::worst $absolute] 0] %.1f

# Range and overlap
set bands {}
set all {}
for {set band 0} {$band < 16} {incr band} {
    set low [dict get $readings low$band frequency]
    set high [dict get $readings high$band frequency]
    lappend bands [list $low $high]
    lappend all $low $high
    bench::note [format "band %2d: %.4f to %.4f GHz" $band [expr {$low / 1e9}] [expr {$high / 1e9}]]
}
bench::figure f_low_ghz [expr {[lindex [measure::worst $all -lowest] 0] / 1e9}] %.4f
bench::figure f_high_ghz [expr {[lindex [measure::worst $all] 0] / 1e9}] %.4f
bench::figure overlap_pct [measure::band_overlap $bands] %.1f

# Local gain along the middle band
set frequencies {}
set names [list 0.40 low$middleBand 1.30 high$middleBand]
foreach vctrl [lrange $curve 1 end-1] {
    lappend names $vctrl curve$vctrl
}
foreach vctrl $curve {
    set run [dict get $names $vctrl]
    lappend frequencies [dict get $readings $run frequency]
}
set slopes {}
foreach v0 [lrange $curve 0 end-1] v1 [lrange $curve 1 end] f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
    set slope [expr {($f1 - $f0) / ($v1 - $v0) / 1e6}]
    lappend slopes $slope
    bench::note [format "band %d, %.3f V: %.1f MHz/V" $middleBand [expr {($v0 + $v1) / 2}] $slope]
}
bench::figure kvco_min_mhz_per_v [lindex [measure::worst $slopes -lowest] 0] %.1f
bench::figure kvco_max_mhz_per_v [lindex [measure::worst $slopes] 0] %.1f

# Pushing through the regulator
set low [dict get $readings supply_low frequency]
set high [dict get $readings supply_high frequency]
bench::figure pushing_mhz_per_v [expr {abs($high - $low) / 0.05 / 1e6}] %.3f
report_wall_time
