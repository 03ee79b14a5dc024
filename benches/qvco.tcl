# QVCO bench: quadrature, duty, start-up, swing, range, band overlap and pushing at one corner
source [file join [file dirname [info script]] lib plant.tcl]

set folder [bench::setup]
set vdd [bench::vdd]
set started [clock milliseconds]
set middleBand 8
set curve {0.40 0.55 0.70 0.85 1.00 1.15 1.30}

# Run lengths and reading windows
# From the operating point the tank's start-up pulls the regulator and the varactor bias off,
# and they come back with a time constant near 80 ns. So one state run at the middle of
# band 8 (plant::state_run) leaves a node state from which every other point starts. The I/Q
# phase settles with the varactor gates, about 7 ns at ff_cold, so a mismatch sample's run from the
# operating point stays 30 ns. Quadrature and duty runs take 4 ps steps, because at 8 ps the
# CMOS edges' timing is off by up to 0.4 deg of I/Q phase.
set stateSpan 10e-9
set settleStop 30e-9
set settleSpan 4e-9
set settleStep 4p
set quadratureStop 12e-9
# Every other point runs twice from the state: a first run that finds the varactor bias
# nodes' offsets, then the reading run with them removed
set firstStop 6e-9
set endStop 8e-9
set endSpan 2.5e-9
set curveStop 12e-9
set curveSpan 4e-9
set startStop 8e-9
set startSpan 2e-9

proc report_wall_time {} {
    global started
    bench::note [format "wall time %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc dead_middle {reading} {
    bench::figure swing_min_v [expr {min([dict get $reading swing_i], [dict get $reading swing_q])}] %.3f
    bench::note "the middle band does not oscillate"
    report_wall_time
    exit 0
}

# Change of each figure from the window before, frequency in ppm
proc changes {earlier later} {
    set result [dict create]
    foreach key {iq_phase duty_i duty_q swing_i swing_q} {
        if {[dict exists $later $key] && [dict exists $earlier $key]} {
            dict set result $key [expr {[dict get $later $key] - [dict get $earlier $key]}]
        }
    }
    if {[dict get $later frequency] ne "" && [dict get $earlier frequency] ne ""} {
        dict set result frequency [measure::ppm [dict get $later frequency] [dict get $earlier frequency]]
    }
    return $result
}

# A point from the state, in two runs, with the varactor bias nodes aimed at the state's
# operating point (the control node at its source, the bias and the gates at the divider's
# value) and the bank plates at their bits' level
proc settled_point {state point vbias {supplyStep 0}} {
    global firstStop
    lassign $point run band vctrl supply
    set targets [plant::plate_targets $band $supply]
    foreach node $plant::biasNodes {
        dict set targets $node [expr {$node eq "vctrl" ? $vctrl : $vbias}]
    }
    set first [list ${run}_first $band $vctrl $supply $firstStop]
    plant::oscillator_session ${run}_first [list $first] "" [lmap node [dict keys $targets] {string cat v( $node )}] \
        [plant::restart $state $band $vctrl $supplyStep]
    set recentred [plant::recentre ${run}_first $band $vctrl $targets]
    plant::oscillator_session $run [list $point] "" {} [plant::restart $recentred $band $vctrl]
}

# A mismatch sample: quadrature from the operating point. That start is the sample's hardest
# step. With --seed 7, sample 8 stopped on a time step at 1.38 ns at the regulator's input
# pair, also with 40 Newton iterations or trtol 2, and ran through with trap damped to
# xmu 0.45. On other samples that damping moved the I/Q error by up to 0.05 deg, so only a
# run that stops is run again with it.
if {[bench::sample] > 0} {
    set point [list [list settle $middleBand 0.85 $vdd $settleStop $settleStep]]
    if {[catch {plant::oscillator_session settle $point} message options]} {
        if {![string match -nocase "*timestep too small*" $message]} {
            error $message [dict get $options -errorinfo]
        }
        bench::note "the plain run stopped on a time step; run again at xmu 0.45"
        plant::oscillator_session settle $point ".options xmu=0.45"
    }
    lassign [plant::two_windows [file join $folder settle.txt] $settleSpan] earlier later
    if {[dict get $later frequency] eq "" || [dict get $earlier frequency] eq ""} {
        dead_middle $later
    }
    bench::figure iq_error_deg [dict get $later iq_error] %.3f
    bench::figure iq_change_deg [expr {[dict get $later iq_phase] - [dict get $earlier iq_phase]}] %.4f
    report_wall_time
    exit 0
}

# KLU in place of SPARSE cuts a run by 15 to 20%. Its rounding moves the state run's tank
# phase at 400 ns, and the points from it move about as much as from another snapshot, so the
# mismatch samples keep SPARSE and their from-rest readings.
set plant::sessionOptions [list ".options klu"]

# State run at the middle of band 8, read over its last two windows
set stateParts [plant::state_run state $middleBand 0.85 [list plant::state_part $middleBand 0.85 $plant::stateProbes]]
lassign [plant::two_windows [file join $folder state.txt] $stateSpan] earlier later
if {[dict get $later frequency] eq "" || [dict get $earlier frequency] eq ""} {
    dead_middle $later
}
set table [measure::read_table [file join $folder state.txt]]
set times [measure::column $table time]
set window [list [expr {[lindex $times end] - $stateSpan}] [lindex $times end]]
bench::note [format "state run: %.5f GHz over its last %.0f ns, %+.1f ppm from the %.0f ns before; vdd_vco %.4f V, pass gate %.4f V, varactor bias %.4f V" \
    [expr {[dict get $later frequency] / 1e9}] [expr {$stateSpan * 1e9}] \
    [measure::ppm [dict get $later frequency] [dict get $earlier frequency]] [expr {$stateSpan * 1e9}] \
    {*}[lmap probe $plant::stateProbes {measure::average $times [measure::column $table $probe] {*}$window}]]
set state [plant::snapshot state $middleBand 0.85]
set vbias [lindex [measure::column [measure::read_table [file join $folder [lindex $stateParts 0].txt]] v(xvco.vbias)] 0]

# Quadrature and duty at the middle band, from the state
plant::oscillator_session settle [list [list settle $middleBand 0.85 $vdd $quadratureStop $settleStep]] "" {} \
    [plant::restart $state $middleBand 0.85]
lassign [plant::two_windows [file join $folder settle.txt] $settleSpan] earlier later
if {[dict get $later frequency] eq "" || [dict get $earlier frequency] eq ""} {
    dead_middle $later
}
bench::figure iq_error_deg [dict get $later iq_error] %.3f
bench::figure iq_change_deg [expr {[dict get $later iq_phase] - [dict get $earlier iq_phase]}] %.4f
set duty {}
set dutyChange {}
foreach side {duty_i duty_q} {
    lappend duty [expr {abs([dict get $later $side] - 50.0)}]
    lappend dutyChange [expr {abs([dict get $later $side] - [dict get $earlier $side])}]
}
bench::figure duty_error_pct [lindex [measure::worst $duty] 0] %.3f
bench::figure duty_change_pct [lindex [measure::worst $dutyChange] 0] %.4f

# Every other point from the state: band ends, the middle band along the window, supply moved
set ends {}
for {set band 0} {$band < 16} {incr band} {
    lappend ends [list low$band $band 0.40 $vdd $endStop] [list high$band $band 1.30 $vdd $endStop]
}
set middle {}
foreach vctrl [lrange $curve 1 end-1] {
    lappend middle [list curve$vctrl $middleBand $vctrl $vdd $curveStop]
}
foreach point [concat $ends $middle] {
    settled_point $state $point $vbias
}
set supplies {}
foreach {run step} {supply_low -0.025 supply_high 0.025} {
    set point [list $run $middleBand 0.85 [expr {$vdd + $step}] $curveStop]
    settled_point $state $point $vbias $step
    lappend supplies $point
}
set points [concat $ends $middle $supplies]

# Start-up from rest at the outer band ends, in one session from the operating point
set startups {}
foreach band {0 15} {
    foreach {end vctrl} {low 0.40 high 1.30} {
        lappend startups [list start_$end$band $band $vctrl $vdd $startStop]
    }
}
plant::oscillator_session startup $startups

# Reading of each point over its last window, and its change from the window before
set readings [dict create]
set earlierReadings [dict create]
set changes [dict create]
foreach point $points {
    lassign $point run band vctrl supply stop
    set span [expr {$stop == $endStop ? $endSpan : $curveSpan}]
    lassign [plant::two_windows [file join $folder $run.txt] $span] earlier later
    dict set readings $run $later
    dict set earlierReadings $run $earlier
    dict set changes $run [changes $earlier $later]
}

# Swing at every band end, and start-up from rest at the outer ones
set swings {}
set swingChanges {}
set starts {}
set dead 0
for {set band 0} {$band < 16} {incr band} {
    foreach run [list low$band high$band] {
        set reading [dict get $readings $run]
        lappend swings [expr {min([dict get $reading swing_i], [dict get $reading swing_q])}]
        foreach side {swing_i swing_q} {
            lappend swingChanges [expr {abs([dict get $changes $run $side])}]
        }
        if {[dict get $reading frequency] eq ""} {
            incr dead
            bench::note "$run does not oscillate"
        }
        if {$band == 0 || $band == 15} {
            set start [plant::start_time [file join $folder start_$run.txt] $startSpan]
            if {$start eq ""} {
                incr dead
                bench::note "$run does not start from rest"
            } else {
                lappend starts $start
            }
            bench::note [format "%s: swing I %.3f V, Q %.3f V differential peak to peak, start-up from rest %s" $run \
                [dict get $reading swing_i] [dict get $reading swing_q] \
                [expr {$start eq "" ? "none" : [format "%.2f ns" [expr {$start * 1e9}]]}]]
        }
    }
}
bench::figure swing_min_v [lindex [measure::worst $swings -lowest] 0] %.3f
bench::figure swing_change_mv [expr {1e3 * [lindex [measure::worst $swingChanges] 0]}] %.2f
if {$dead > 0} {
    bench::note "$dead band ends do not oscillate, so range and overlap are not given"
    report_wall_time
    exit 0
}
bench::figure startup_max_ns [expr {[lindex [measure::worst $starts] 0] * 1e9}] %.2f
set absolute {}
dict for {run change} $changes {
    if {![dict exists $change frequency]} {
        error "qvco: $run gives no frequency in one of its windows"
    }
    lappend absolute [expr {abs([dict get $change frequency])}]
}
bench::figure frequency_change_ppm [lindex [measure::worst $absolute] 0] %.2f

# Range and overlap, from the last windows and, for their change, from the windows before
proc band_figures {readings} {
    set bands {}
    set all {}
    for {set band 0} {$band < 16} {incr band} {
        set pair [list [dict get $readings low$band frequency] [dict get $readings high$band frequency]]
        lappend bands $pair
        lappend all {*}$pair
    }
    return [list [lindex [measure::worst $all -lowest] 0] [lindex [measure::worst $all] 0] [measure::band_overlap $bands]]
}
lassign [band_figures $readings] low high overlap
lassign [band_figures $earlierReadings] lowBefore highBefore overlapBefore
for {set band 0} {$band < 16} {incr band} {
    bench::note [format "band %2d: %.4f to %.4f GHz, %+.2f and %+.2f ppm from the window before" $band \
        [expr {[dict get $readings low$band frequency] / 1e9}] [expr {[dict get $readings high$band frequency] / 1e9}] \
        [dict get $changes low$band frequency] [dict get $changes high$band frequency]]
}
bench::figure f_low_ghz [expr {$low / 1e9}] %.4f
bench::figure f_low_change_ppm [measure::ppm $low $lowBefore] %.2f
bench::figure f_high_ghz [expr {$high / 1e9}] %.4f
bench::figure f_high_change_ppm [measure::ppm $high $highBefore] %.2f
bench::figure overlap_pct $overlap %.1f
bench::figure overlap_change_pct [expr {$overlap - $overlapBefore}] %.3f

# Local gain along the middle band
set names [list 0.40 low$middleBand 1.30 high$middleBand]
foreach vctrl [lrange $curve 1 end-1] {
    lappend names $vctrl curve$vctrl
}
proc gains {readings curve names} {
    set frequencies [lmap vctrl $curve {dict get $readings [dict get $names $vctrl] frequency}]
    set slopes {}
    foreach v0 [lrange $curve 0 end-1] v1 [lrange $curve 1 end] f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        lappend slopes [expr {($f1 - $f0) / ($v1 - $v0) / 1e6}]
    }
    return $slopes
}
set slopes [gains $readings $curve $names]
set slopesBefore [gains $earlierReadings $curve $names]
set slopeChanges {}
foreach v0 [lrange $curve 0 end-1] v1 [lrange $curve 1 end] slope $slopes before $slopesBefore {
    lappend slopeChanges [expr {abs($slope - $before)}]
    bench::note [format "band %d, %.3f V: %.1f MHz/V, %+.2f MHz/V from the windows before" $middleBand [expr {($v0 + $v1) / 2}] $slope [expr {$slope - $before}]]
}
bench::figure kvco_min_mhz_per_v [lindex [measure::worst $slopes -lowest] 0] %.1f
bench::figure kvco_max_mhz_per_v [lindex [measure::worst $slopes] 0] %.1f
bench::figure kvco_change_mhz_per_v [lindex [measure::worst $slopeChanges] 0] %.2f

# Pushing through the regulator
proc pushing {readings} {
    return [expr {abs([dict get $readings supply_high frequency] - [dict get $readings supply_low frequency]) / 0.05 / 1e6}]
}
set push [pushing $readings]
bench::figure pushing_mhz_per_v $push %.3f
bench::figure pushing_change_mhz_per_v [expr {$push - [pushing $earlierReadings]}] %.3f
report_wall_time
