# Known-answer tests of the waveform measurements
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

set pi [expr {acos(-1)}]

# Sampled sine of frequency f, phase in degrees, offset, over a span
proc sine {f degrees span step {offset 0.0} {amplitude 1.0}} {
    set times {}
    set values {}
    set phase [expr {$degrees * acos(-1) / 180.0}]
    for {set index 0} {$index * $step <= $span} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2.0 * acos(-1) * $f * $t + $phase)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Clock with a given high time, as edge lists
proc clock_edges {period high count {start 0.0}} {
    set rising {}
    set falling {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rising [expr {$start + $index * $period}]
        lappend falling [expr {$start + $index * $period + $high}]
    }
    return [list $rising $falling]
}

test frequency-known {2.4 GHz sine gives 2.4 GHz, not twice or half} -body {
    lassign [sine 2.4e9 0 10e-9 2e-12] times values
    set edges [measure::crossings $times $values 0.0 rise]
    near [measure::frequency $edges] 2.4e9 1e6
} -result 1

test crossings-edge-kind {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall] [llength [measure::crossings $times $values 0.5 both]]
} -result {{0.5 2.5} {1.5 3.5} 4}

test crossings-bad-edge {an unknown edge kind fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test frequency-too-few {two edges are not a frequency} -body {
    measure::frequency {1e-9 2e-9}
} -returnCodes error -match glob -result {*too few*}

test iq-quadrature-sign {Q lagging I by 90 degrees reads +90, leading reads -90} -body {
    set period [expr {1 / 2.4e9}]
    lassign [sine 2.4e9 0 5e-9 1e-12] times iValues
    lassign [sine 2.4e9 -90 5e-9 1e-12] times lagging
    lassign [sine 2.4e9 90 5e-9 1e-12] times leading
    set iEdges [measure::crossings $times $iValues 0 rise]
    set lag [measure::mean [measure::phases $iEdges [measure::crossings $times $lagging 0 rise] $period]]
    set lead [measure::mean [measure::phases $iEdges [measure::crossings $times $leading 0 rise] $period]]
    list [near $lag 90 0.2] [near $lead -90 0.2]
} -result {1 1}

test iq-error-known {Q at 93 degrees gives 3 degrees of error} -body {
    set period [expr {1 / 2.4e9}]
    lassign [sine 2.4e9 0 5e-9 1e-12] times iValues
    lassign [sine 2.4e9 -93 5e-9 1e-12] times qValues
    set error [measure::iq_error [measure::crossings $times $iValues 0 rise] [measure::crossings $times $qValues 0 rise] $period]
    near $error 3.0 0.2
} -result 1

test iq-error-leading {Q leading I by 90 degrees is a 180 degree error} -body {
    set period [expr {1 / 2.4e9}]
    lassign [sine 2.4e9 0 5e-9 1e-12] times iValues
    lassign [sine 2.4e9 90 5e-9 1e-12] times qValues
    set error [measure::iq_error [measure::crossings $times $iValues 0 rise] [measure::crossings $times $qValues 0 rise] $period]
    near $error 180.0 0.2
} -result 1

test iq-error-both-sides {87 and 93 degrees both read 3 degrees} -body {
    set period [expr {1 / 2.4e9}]
    lassign [sine 2.4e9 0 5e-9 1e-12] times iValues
    lassign [sine 2.4e9 -87 5e-9 1e-12] times early
    lassign [sine 2.4e9 -93 5e-9 1e-12] times late
    set iEdges [measure::crossings $times $iValues 0 rise]
    list [near [measure::iq_error $iEdges [measure::crossings $times $early 0 rise] $period] 3.0 0.2] \
        [near [measure::iq_error $iEdges [measure::crossings $times $late 0 rise] $period] 3.0 0.2]
} -result {1 1}

test swing-known {two 0.6 V sides in antiphase swing 2.4 V peak to peak} -body {
    lassign [sine 2.4e9 0 5e-9 1e-12 0.7 0.6] times plus
    lassign [sine 2.4e9 180 5e-9 1e-12 0.7 0.6] times minus
    near [measure::swing $times $plus $minus 1e-9 5e-9] 2.4 0.01
} -result 1

test swing-common-mode {a common-mode tone gives no swing} -body {
    lassign [sine 2.4e9 0 5e-9 1e-12 0.7 0.6] times plus
    near [measure::swing $times $plus $plus 1e-9 5e-9] 0.0 1e-9
} -result 1

test swing-uneven {sides of unequal length fail} -body {
    measure::swing {0 1 2} {0 1 2} {0 1} 0 2
} -returnCodes error -match glob -result {*differ in length*}

test first-reach-known {a ramp of 1 V/ns reaches 0.3 V at 0.3 ns, and its magnitude counts} -body {
    set times {0 0.1e-9 0.2e-9 0.3e-9 0.4e-9}
    list [near [measure::first_reach $times {0 0.1 0.2 0.3 0.4} 0.3] 0.3e-9 1e-15] [near [measure::first_reach $times {0 -0.1 -0.2 -0.3 -0.4} 0.3] 0.3e-9 1e-15]
} -result {1 1}

test first-reach-never {a tank that dies out never reaches the level} -body {
    measure::first_reach {0 1e-9 2e-9} {0.05 0.01 0.0} 0.3
} -result {}

test first-reach-garbled {an empty record fails} -body {
    measure::first_reach {} {} 0.3
} -returnCodes error -match glob -result {*two or more samples*}

test duty-known {a 40% clock reads 40, not 60} -body {
    lassign [clock_edges 1e-9 0.4e-9 20] rising falling
    near [measure::duty $rising $falling] 40.0 1e-6
} -result 1

test duty-missing {no falling edge fails} -body {
    measure::duty {1 2 3} {}
} -returnCodes error -match glob -result {*too few*}

test ppm-sign {a fast clock gives a positive ppm error} -body {
    list [near [measure::ppm 2.437024e9 2.437e9] 9.848 0.01] [near [measure::ppm 2.436976e9 2.437e9] -9.848 0.01]
} -result {1 1}

test worst-both-orders {the worst is found wherever it stands} -body {
    list [measure::worst {1 5 3}] [measure::worst {5 1 3}] [measure::worst {3 1 5}] [measure::worst {1 5 3} -lowest] [measure::worst {5 3 1} -lowest]
} -result {{5 1} {5 0} {5 2} {1 0} {1 2}}

test peak-to-peak-known {peak-to-peak of a sine is twice its amplitude} -body {
    lassign [sine 1e6 0 3e-6 1e-9 0.3 0.02] times values
    near [measure::peak_to_peak $values] 0.04 1e-5
} -result 1

test tone-amplitude {a 2 mV tone at 100 MHz on 0.85 V reads 2 mV} -body {
    lassign [sine 100e6 30 200e-9 50e-12 0.85 0.002] times values
    near [measure::tone $times $values 100e6] 0.002 1e-6
} -result 1

test tone-other-frequency {a tone at 200 MHz is not seen at 100 MHz} -body {
    lassign [sine 200e6 0 200e-9 50e-12 0 0.002] times values
    expr {[measure::tone $times $values 100e6] < 1e-6}
} -result 1

test tone-uneven-steps {uneven time steps still give the amplitude} -body {
    set times {}
    set values {}
    set t 0.0
    set index 0
    while {$t <= 100e-9} {
        lappend times $t
        lappend values [expr {0.001 * cos(2.0 * acos(-1) * 100e6 * $t)}]
        set t [expr {$t + (($index % 3) + 1) * 10e-12}]
        incr index
    }
    near [measure::tone $times $values 100e6] 0.001 2e-6
} -result 1

test tone-short {a record shorter than one period fails} -body {
    measure::tone {0 1e-9 2e-9} {0 0 0} 100e6
} -returnCodes error -match glob -result {*shorter than one period*}

test spur-known {1 mV at 100 MHz with 50 MHz/V gives -72 dBc} -body {
    near [measure::spur_dbc 0.001 50e6 100e6] -72.04 0.01
} -result 1

test cycle-counts-known {counts of fast edges between slow edges} -body {
    set fast {}
    for {set index 0} {$index < 100} {incr index} {
        lappend fast [expr {$index * 1.0 + 0.5}]
    }
    measure::cycle_counts $fast {0 24 47 72 98}
} -result {24 23 25 26}

test value-at-known {interpolated value between samples} -body {
    measure::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-at-outside {a time outside the record fails} -body {
    measure::value_at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {*outside*}

test slope-known {slope of a line, sign kept} -body {
    list [measure::slope {0.4 0.85 1.3} {2.40e9 2.42e9 2.44e9}] [measure::slope {0.4 0.85 1.3} {2.44e9 2.42e9 2.40e9}]
} -match glob -result {44444444.44* -44444444.44*}

test read-table-good {a wrdata table is read by column name} -setup {
    set path [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n" good.txt]
} -body {
    set table [measure::read_table $path]
    list [measure::column $table v(a)] [measure::column $table v(b)]
} -result {{1 3 5} {2 4 6}} -cleanup {
    removeFile good.txt
}

test read-table-missing {a missing file fails} -body {
    measure::read_table /nonexistent/wave.txt
} -returnCodes error -match glob -result {*no waveform file*}

test read-table-garbled {a value that is no number fails} -setup {
    set path [makeFile "time v(a)\n0 1\n1e-9 x3\n2e-9 5\n" garbled.txt]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {*no number*} -cleanup {
    removeFile garbled.txt
}

test read-table-short-row {a row with a value missing fails} -setup {
    set path [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3\n2e-9 5 6\n" short.txt]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {*has 2 values*}

test column-missing {asking for a column it lacks fails} -body {
    measure::column [dict create time {0 1}] v(x)
} -returnCodes error -match glob -result {*no column*}

test overlap-known {bands 24 MHz apart tuning 36 MHz overlap by 50%} -body {
    near [measure::band_overlap {{2.400e9 2.436e9} {2.424e9 2.460e9} {2.448e9 2.484e9}}] 50.0 1e-6
} -result 1

test overlap-worst-any-order {the least overlap is found wherever the pair stands, and in either band order} -body {
    set narrow {{2.400e9 2.436e9} {2.424e9 2.460e9} {2.454e9 2.490e9}}
    set reversed [lreverse $narrow]
    set shuffled [list [lindex $narrow 2] [lindex $narrow 0] [lindex $narrow 1]]
    set first {{2.400e9 2.436e9} {2.430e9 2.466e9} {2.454e9 2.490e9}}
    list [format %.2f [measure::band_overlap $narrow]] [format %.2f [measure::band_overlap $reversed]] [format %.2f [measure::band_overlap $shuffled]] [format %.2f [measure::band_overlap $first]]
} -result {20.00 20.00 20.00 20.00}

test overlap-gap {bands with a gap give a negative overlap} -body {
    expr {[measure::band_overlap {{2.400e9 2.410e9} {2.430e9 2.440e9}}] < 0}
} -result 1

test overlap-garbled {a band that is not a pair fails} -body {
    measure::band_overlap {{2.4e9 2.43e9} {2.45e9}}
} -returnCodes error -match glob -result {*pair*}

test average-known {a 40% duty pulse of 10 mA averages 4 mA, not 6 or 10} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 1e-11}]
        lappend times $t
        lappend values [expr {fmod($t, 1e-9) < 0.4e-9 ? 0.01 : 0.0}]
    }
    near [measure::average $times $values 0 1e-8] 0.004 2e-4
} -result 1

test average-empty {a window that ends before it starts fails} -body {
    measure::average {0 1 2} {1 1 1} 2 1
} -returnCodes error -match glob -result {*ends after*}

test detrend-tone {a drifting node still gives its tone once the trend is removed} -body {
    lassign [sine 100e6 0 100e-9 20e-12 0 0.001] times values
    set drifting [lmap time $times value $values {expr {$value + 0.85 + 2e4 * $time}}]
    set raw [measure::tone $times $drifting 100e6]
    set flat [measure::tone $times [measure::detrend $times $drifting] 100e6]
    list [expr {abs($raw - 0.001) > 5e-5}] [near $flat 0.001 3e-5]
} -result {1 1}

test zero-of-fit-known {a line through (0.5 ns, 0) crosses there, whatever its slope sign} -body {
    list [format %.3e [measure::zero_of_fit {0.1e-9 0.3e-9 0.7e-9 0.9e-9} {-0.008 -0.004 0.004 0.008}]] [format %.3e [measure::zero_of_fit {0.9e-9 0.1e-9 0.7e-9 0.3e-9} {-0.008 0.008 -0.004 0.004}]]
} -result {5.000e-10 5.000e-10}

test zero-of-fit-flat {a flat fit fails} -body {
    measure::zero_of_fit {1 2 3} {1 1 1}
} -returnCodes error -match glob -result {*flat*}

# Phase in cycles of a clock at target times (1 + ppm), with a sine of time wander on top
proc phase_ramp {target ppm span step {wander 0.0} {wanderFrequency 1e6}} {
    set times {}
    set turns {}
    for {set index 0} {$index * $step <= $span} {incr index} {
        set t [expr {$index * $step}]
        set shift [expr {$wander * sin(2.0 * acos(-1) * $wanderFrequency * $t)}]
        lappend times $t
        lappend turns [expr {$target * (1.0 + $ppm * 1e-6) * ($t + $shift)}]
    }
    return [list $times $turns]
}

test phase-window-fast {a clock 10 ppm fast reads +10 ppm, and its 2 us window drifts 20 ps} -body {
    lassign [phase_ramp 2.437e9 10 6e-6 1e-9] times turns
    lassign [measure::phase_window $times $turns 4e-6 6e-6 2.437e9] ppm wander
    list [near $ppm 10 0.01] [near $wander 20e-12 0.1e-12]
} -result {1 1}

test phase-window-slow {a slow clock keeps its sign} -body {
    lassign [phase_ramp 2.437e9 -7 6e-6 1e-9] times turns
    lassign [measure::phase_window $times $turns 4e-6 6e-6 2.437e9] ppm wander
    near $ppm -7 0.01
} -result 1

test phase-window-wander {a 15 ps sine of wander on an exact clock reads 30 ps peak to peak, not 15 or 60} -body {
    lassign [phase_ramp 2.437e9 0 6e-6 1e-9 15e-12 1e6] times turns
    lassign [measure::phase_window $times $turns 4e-6 6e-6 2.437e9] ppm wander
    near $wander 30e-12 0.5e-12
} -result 1

test phase-window-outside {a window past the record fails} -body {
    lassign [phase_ramp 2.437e9 0 6e-6 1e-9] times turns
    measure::phase_window $times $turns 8e-6 10e-6 2.437e9
} -returnCodes error -match glob -result {*fewer than two samples*}

test phase-window-target {a target of zero fails} -body {
    measure::phase_window {0 1e-9 2e-9} {0 2 4} 0 2e-9 0
} -returnCodes error -match glob -result {*positive target*}

test edge-offsets-signs {a late and an early edge keep their signs and sizes} -body {
    set offsets [measure::edge_offsets {10.3e-9 20.0e-9 29.8e-9} {10e-9 20e-9 30e-9} 5e-9]
    list [near [lindex $offsets 0] 0.3e-9 1e-15] [near [lindex $offsets 1] 0 1e-15] [near [lindex $offsets 2] -0.2e-9 1e-15]
} -result {1 1 1}

test edge-offsets-nearest {each edge pairs with its nearest partner, in either list order} -body {
    set forward [measure::edge_offsets {12e-9} {10e-9 13e-9} 5e-9]
    set backward [measure::edge_offsets {12e-9} {13e-9 10e-9} 5e-9]
    list [near [lindex $forward 0] -1e-9 1e-15] [near [lindex $backward 0] -1e-9 1e-15]
} -result {1 1}

test edge-offsets-limit {a partner beyond the limit leaves the edge out} -body {
    set offsets [measure::edge_offsets {10e-9 26e-9} {10.5e-9 20e-9} 5e-9]
    list [llength $offsets] [near [lindex $offsets 0] -0.5e-9 1e-15]
} -result {1 1}

test edge-offsets-empty {an empty list fails} -body {
    measure::edge_offsets {} {10e-9} 5e-9
} -returnCodes error -match glob -result {*both lists*}

test edge-offsets-none {no pair inside the limit fails} -body {
    measure::edge_offsets {10e-9} {30e-9} 5e-9
} -returnCodes error -match glob -result {*no edge pairs*}
# Pump current of reference cycles: an offset sink throughout and an up pulse of a given width
# and height 1 ns after each cycle's start, sampled every 2 ps
proc pump_cycles {count period offset pulses} {
    set times {}
    set values {}
    set samples [expr {int(round($count * $period / 2e-12))}]
    for {set index 0} {$index <= $samples} {incr index} {
        set t [expr {$index * 2e-12}]
        set cycle [expr {int($t / $period)}]
        set inside [expr {$t - $cycle * $period}]
        set value [expr {-$offset}]
        if {$cycle < [llength $pulses]} {
            lassign [lindex $pulses $cycle] width height
            if {$inside >= 1e-9 && $inside < 1e-9 + $width} {
                set value [expr {$value + $height}]
            }
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

test integral-known {5 uA for 10 ns is 50 fC, on steps that miss both ends} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 0.37e-9}]
        lappend values 5e-6
    }
    near [measure::integral $times $values 1e-9 11e-9] 50e-15 1e-20
} -result 1

test integral-ramp {a ramp cut inside one step is split where it is cut} -body {
    near [measure::integral {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
} -result 1

test integral-outside {a window past the record fails} -body {
    measure::integral {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the record*}

test charges-per-cycle {charges of each cycle keep their order and sign} -body {
    lassign [pump_cycles 4 10e-9 5e-6 {{0.5e-9 100e-6} {0.7e-9 100e-6} {0.2e-9 100e-6}}] times values
    set charges [measure::charges $times $values {0.5e-12 10.0005e-9 20.0005e-9} 10e-9]
    lmap charge $charges expected {0 20e-15 -30e-15} {near $charge $expected 0.5e-15}
} -result {1 1 1}

test deviation-known {the sample deviation of 1, 2, 3 is 1} -body {
    near [measure::deviation {1 2 3}] 1.0 1e-12
} -result 1

test deviation-one {one value has no deviation} -body {
    measure::deviation {1}
} -returnCodes error -match glob -result {*two or more*}

test lag-curve-average {equal lags are averaged and the curve is sorted, in either order} -body {
    list [measure::lag_curve {{0.3 3} {0.1 1} {0.3 5}}] [measure::lag_curve {{0.3 5} {0.3 3} {0.1 1}}]
} -result {{{0.1 1.0} {0.3 4.0}} {{0.1 1.0} {0.3 4.0}}}

test charge-zero-known {a line of 100 uA through zero at 0.45 ns reads 0.45 ns, not its mirror} -body {
    set points [lmap lag {0.05e-9 0.45e-9 0.85e-9} {list $lag [expr {100e-6 * ($lag - 0.45e-9)}]}]
    list [near [measure::charge_zero $points] 0.45e-9 1e-15] [near [measure::charge_zero [lreverse $points]] 0.45e-9 1e-15]
} -result {1 1}

test charge-zero-falling {a charge that falls with lag has no rising zero} -body {
    measure::charge_zero {{0.1e-9 1e-15} {0.5e-9 -1e-15}}
} -returnCodes error -match glob -result {*never rises*}

test charge-zero-twice {two rising zeros fail rather than pick one} -body {
    measure::charge_zero {{0.1 -1} {0.2 1} {0.3 -1} {0.4 1}}
} -returnCodes error -match glob -result {*2 times*}

test charge-curve-linear {a straight line gives its gain, equal halves and no distance} -body {
    set points [lmap lag {0.05e-9 0.45e-9 0.85e-9} {list $lag [expr {100e-6 * ($lag - 0.45e-9)}]}]
    lassign [measure::charge_curve $points 0.45e-9 0.4e-9 0.4e-9] gain low high residual
    list [near $gain 100e-6 1e-9] [near $low 100e-6 1e-9] [near $high 100e-6 1e-9] [near $residual 0 1e-15]
} -result {1 1 1 1}

test charge-curve-dead-zone {a flat lower half shows as the least half gain, whichever side is flat} -body {
    set flatLow {{0.05e-9 0} {0.45e-9 0} {0.85e-9 40e-15}}
    set flatHigh {{0.05e-9 -40e-15} {0.45e-9 0} {0.85e-9 0}}
    lassign [measure::charge_curve $flatLow 0.45e-9 0.4e-9 0.4e-9] gain low high
    set first [list [near $gain 50e-6 1e-9] [near $low 0 1e-9] [near $high 100e-6 1e-9]]
    lassign [measure::charge_curve $flatHigh 0.45e-9 0.4e-9 0.4e-9] gain low high
    concat $first [list [near $low 0 1e-9] [near $high 100e-6 1e-9]]
} -result {1 1 1 1 1}

test charge-curve-short {lags that do not reach across the swing fail} -body {
    measure::charge_curve {{0.4e-9 -1e-15} {0.45e-9 0} {0.5e-9 1e-15}} 0.45e-9 0.4e-9 0.1e-9
} -returnCodes error -match glob -result {*do not cover*}

test charge-curve-garbled {a point that is no pair fails} -body {
    measure::charge_curve {{0.05e-9 -1e-15} {0.45e-9} {0.85e-9 1e-15}} 0.45e-9 0.4e-9 0.4e-9
} -returnCodes error -match glob -result {*pair*}

test tracking-slope-known {20 MHz over 1.0 V and 10 MHz over 0.5 V both give 20 MHz/V} -body {
    list [near [measure::tracking_slope 0.35 2.39e9 1.35 2.41e9] 20e6 1] \
        [near [measure::tracking_slope 0.6 2.39e9 1.1 2.40e9] 20e6 1]
} -result {1 1}

test tracking-slope-sign {a frequency that falls as vtrack rises fails} -body {
    measure::tracking_slope 0.35 2.41e9 1.35 2.39e9
} -returnCodes error -match glob -result {*not positive*}

test tracking-slope-order {points given high end first fail rather than flip the sign} -body {
    measure::tracking_slope 1.35 2.41e9 0.35 2.39e9
} -returnCodes error -match glob -result {*vtrack rising*}

test tracking-slope-missing {an empty frequency fails} -body {
    measure::tracking_slope 0.35 "" 1.35 2.41e9
} -returnCodes error -match glob -result {*no number*}

cleanupTests
