# Known-answer tests of the model bench's measurement procs
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib blocks.tcl]

# Tank edges of a 400 ps oscillator whose period drifts, shifted by a known time after each kick
proc drifting_edges {kickTimes shifts} {
    set edges {}
    set time 1e-9
    set period 400e-12
    set offset 0.0
    set kick 0
    while {$time < [lindex $kickTimes end] + 8 * 400e-12} {
        while {$kick < [llength $kickTimes] && [lindex $kickTimes $kick] < $time} {
            set offset [expr {$offset + [lindex $shifts $kick]}]
            incr kick
        }
        lappend edges [expr {$time + $offset}]
        set period [expr {$period * (1 + 2e-4)}]
        set time [expr {$time + $period}]
    }
    return $edges
}

test step-fit-known {a known shift on a drifting line is found, and its sign kept} -body {
    set numbers {-3 -2 -1 0 1 2 3 4}
    set times [lmap n $numbers {expr {1e-9 + 400e-12 * $n + 0.05e-12 * $n * $n + ($n > 0.5 ? 1.5e-12 : 0)}}]
    lassign [blocks::step_fit $numbers $times 0.5] shift period
    set timesLate [lmap n $numbers {expr {1e-9 + 400e-12 * $n + 0.05e-12 * $n * $n - ($n > 0.5 ? 1.5e-12 : 0)}}]
    lassign [blocks::step_fit $numbers $timesLate 0.5] shiftLate
    list [format %.3f [expr {$shift * 1e12}]] [format %.3f [expr {$shiftLate * 1e12}]] [format %.2f [expr {$period * 1e12}]]
} -result {1.500 -1.500 400.05}

test step-fit-too-few {fewer than six edges fail} -body {
    blocks::step_fit {-1 0 1 2} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {*six or more*}

test isf-points-known {kicks that delay the tank give a negative shift per coulomb, and the kick phase is kept} -body {
    set period 400e-12
    set kickTimes [lmap index {0 1 2 3} {expr {3e-9 + $index * 6.25 * $period + 0.1 * $period}}]
    set shifts {1e-12 -2e-12 0.5e-12 0}
    set edges [drifting_edges $kickTimes $shifts]
    set points [blocks::isf_points $edges $kickTimes 40e-15]
    set phases {}
    set values {}
    foreach {phase value} $points {
        lappend phases [format %.2f [expr {$phase / (2 * acos(-1))}]]
        lappend values [format %.2f [expr {$value * 40e-15 / (2 * acos(-1) * 1e-12 / 400e-12)}]]
    }
    list $values [lindex $phases 0]
} -result {{-1.00 2.00 -0.50 0.00} 0.10}

test isf-points-few-edges {a record too short for the kicks fails} -body {
    blocks::isf_points {1e-9 1.4e-9 1.8e-9} {1.5e-9} 40e-15
} -returnCodes error -match glob -result {*too few*}

test pulse-width {the pulse that rises next to the time is measured} -body {
    format %.0f [expr {1e12 * [blocks::pulse_width {5e-9 10.1e-9 20e-9} {5.2e-9 10.45e-9 20.3e-9} 10e-9]}]
} -result 350

test pulse-width-missing {no pulse near the time fails} -body {
    blocks::pulse_width {5e-9} {5.2e-9} 10e-9
} -returnCodes error -match glob -result {*no pulse*}

test json-garbled {a value that is no finite number is refused} -body {
    list [catch {blocks::json_number nan}] [catch {blocks::json_number abc}] [blocks::json_list {1 2.5e-3}]
} -result {1 1 {[1, 0.0025]}}

test startup-error-json {the table goes out as the model's time_s and relative, in order, and other keys stay out} -body {
    blocks::startup_error_json {startup 2.3e-6 times {2.55e-6 3e-6 11e-6} errors {-0.016 -0.0024 0.0003}}
} -result {{"time_s": [2.55e-06, 3e-06, 1.1e-05], "relative": [-0.016, -0.0024, 0.0003]}}

test startup-error-json-bad {a missing key, a lone point, unequal lengths or a garbled value fail} -body {
    lmap table {
        {times {2.55e-6 3e-6}}
        {times {} errors {}}
        {times {2.55e-6} errors {-0.016}}
        {times {2.55e-6 3e-6} errors {-0.016}}
        {times {2.55e-6 3e-6} errors {-0.016 nan}}
    } {catch {blocks::startup_error_json $table}}
} -result {1 1 1 1 1}

test edge-sources-lag {div follows ref by the asked lag in each cycle, either way} -body {
    set ::env(SIGNOFF_VDD) 1.8
    lassign [blocks::edge_sources {0.5e-9 -0.3e-9}] ref div
    list [format %.2f [expr {([lindex $div 2] - [lindex $ref 2]) * 1e9}]] [format %.2f [expr {([lindex $div 10] - [lindex $ref 10]) * 1e9}]]
} -result {0.50 -0.30}

test coil-noise {the coil's series loss at Q 10 gives 4kT/Rp across a 4 nH tank at 2.4 GHz} -body {
    set ::env(SIGNOFF_COIL_Q) 10
    set ::env(SIGNOFF_TEMP) 27
    set found [blocks::coil_noise 2.4e9 4e-9 2.4e9 40e-15 1e30]
    set series [expr {2 * acos(-1) * 2.4e9 * 4e-9 / 10}]
    set parallel [expr {$series * (1 + 100)}]
    format %.3f [expr {$found / (4 * 1.380649e-23 * 300.15 / $parallel)}]
} -result 1.000

test single-value {the named column of a one-row table is read} -setup {
    set path [file join [tcltest::temporaryDirectory] single.txt]
    bench::write $path " frequency        onoise_spectrum\n 1.00000000e+06  4.07137200e-12\n"
} -body {
    blocks::single_value $path onoise_spectrum
} -cleanup {
    file delete $path
} -result 4.07137200e-12

test single-value-garbled {a cut value, a missing column or a missing file fails} -setup {
    set path [file join [tcltest::temporaryDirectory] garbled.txt]
    bench::write $path " frequency        onoise_spectrum\n 1.00000000e+06  4.0713Note:\n"
} -body {
    list [catch {blocks::single_value $path onoise_spectrum}] [catch {blocks::single_value $path inoise_spectrum}] \
        [catch {blocks::single_value [file join [tcltest::temporaryDirectory] none.txt] onoise_spectrum}]
} -cleanup {
    file delete $path
} -result {1 1 1}

test noise-lines {the decades of a grid share one sweep, and the carrier gets its own point} -body {
    blocks::noise_lines tank_noise vhold_ip tank_1 {1e4 1e6 1e7 2.4e9}
} -result {{noise v(tank_noise) vhold_ip dec 1 1e4 1e7} {setplot previous} {wrdata tank_1_sweep.txt onoise_spectrum} {noise v(tank_noise) vhold_ip lin 1 2.4e9 2.4e9} {wrdata tank_1_3.txt onoise_spectrum}}

test noise-values {densities come back squared, in the grid's order, from the sweep and the single point} -setup {
    set ::env(SIGNOFF_DIR) [tcltest::temporaryDirectory]
    set sweep [file join $::env(SIGNOFF_DIR) grid_sweep.txt]
    set single [file join $::env(SIGNOFF_DIR) grid_3.txt]
    bench::write $sweep " frequency        onoise_spectrum\n 1.00000000e+04  3.0e-12\n 1.00000001e+05  9.0e-12\n 9.99999999e+05  2.0e-12\n 1.00000000e+07  1.0e-12\n"
    bench::write $single " frequency        onoise_spectrum\n 2.40000000e+09  5.0e-12\n"
} -body {
    set values [blocks::noise_values grid {1e4 1e6 1e7 2.4e9}]
    set missing [catch {blocks::noise_values grid {1e4 1e8}} message]
    list [lmap value $values {format %.3g $value}] $missing $message
} -cleanup {
    file delete $sweep $single
} -result {{9e-24 4e-24 1e-24 2.5e-23} 1 {blocks: the noise sweep grid holds no point at 1e8 Hz}}

test oscillator-restart {the model's oscillator keeps its supply probe, and a restarted one has no kick} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set plain [blocks::oscillator 8 0.85]
    set restarted [blocks::oscillator 8 0.85 0]
    list [regexp -all {vpush vdd_ldo vdd_vco} $restarted] [regexp -all {\.ic } $plain] [regexp -all {\.ic } $restarted]
} -result {1 1 0}

# Divider run waveforms: a 2.4 GHz square clock, and div rising at the given times with 20 ps
# edges, sampled every 5 ps
proc divider_run {divRises stop} {
    set times {}
    set div {}
    set clock {}
    set period [expr {1.0 / 2.4e9}]
    for {set index 0} {$index * 5e-12 <= $stop} {incr index} {
        set time [expr {$index * 5e-12}]
        lappend times $time
        set phase [expr {fmod($time, $period) / $period}]
        lappend clock [expr {$phase < 0.5 ? 0.35 : -0.35}]
        set level 0.0
        foreach rise $divRises {
            if {$time >= $rise && $time < $rise + 4e-9} {
                set level [expr {min(1.8, 1.8 * ($time - $rise + 10e-12) / 20e-12)}]
            }
        }
        lappend div [expr {max(0.0, $level)}]
    }
    return [list $times $div $clock]
}

test divider-edges-known {a start-up edge is left out, and the delay after the clock edge is kept} -body {
    set period [expr {1.0 / 2.4e9}]
    set rises [list 1.0e-9 [expr {14 * $period + 60e-12}] [expr {38 * $period + 60e-12}] [expr {62 * $period + 60e-12}]]
    lassign [divider_run $rises 27e-9] times div clock
    lassign [blocks::divider_edges $times $div $clock 2.4e9 0.9] delays slews
    list [llength $delays] [lmap delay $delays {expr {abs($delay - 60e-12) < 4e-12}}] \
        [expr {abs([lindex $slews 0] - 90e9) < 5e9}]
} -result {3 {1 1 1} 1}

test divider-edges-regular-start {a first edge that begins a whole division is kept} -body {
    set period [expr {1.0 / 2.4e9}]
    lassign [divider_run [list [expr {25 * $period + 80e-12}] [expr {49 * $period + 80e-12}]] 27e-9] times div clock
    lassign [blocks::divider_edges $times $div $clock 2.4e9 0.9] delays
    list [llength $delays] [expr {abs([lindex $delays 0] - 80e-12) < 4e-12}]
} -result {2 1}

test divider-edges-wrong-ratio {a divider that divides by 23 fails} -body {
    set period [expr {1.0 / 2.4e9}]
    lassign [divider_run [list [expr {10 * $period}] [expr {33 * $period}] [expr {56 * $period}]] 27e-9] times div clock
    blocks::divider_edges $times $div $clock 2.4e9 0.9
} -returnCodes error -match glob -result {*no two div edges lie 24 clock periods apart (spans 23.00 2*}

test divider-edges-wrong-later {a later division of 23 fails the ratio} -body {
    set period [expr {1.0 / 2.4e9}]
    lassign [divider_run [list [expr {5 * $period}] [expr {29 * $period}] [expr {52 * $period}]] 27e-9] times div clock
    blocks::divider_edges $times $div $clock 2.4e9 0.9
} -returnCodes error -match glob -result {*divides by 23.5*}

test divider-edges-too-few {a run with one edge fails} -body {
    lassign [divider_run {16e-9} 27e-9] times div clock
    blocks::divider_edges $times $div $clock 2.4e9 0.9
} -returnCodes error -match glob -result {*gave 1 edges*}

cleanupTests
