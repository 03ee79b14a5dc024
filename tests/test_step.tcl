# Known-answer tests of the loop bench's step comparison procs
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib step.tcl]

# Reference edges every 10 ns from 3 ns, and div edges behind them by the given lags
proc lagged_edges {lags} {
    set refs {}
    set divs {}
    set index 0
    foreach lag $lags {
        set ref [expr {3e-9 + $index * 10e-9}]
        lappend refs $ref
        lappend divs [expr {$ref + $lag}]
        incr index
    }
    return [list $divs $refs]
}

proc rounded {pairs} {
    lmap value $pairs {format %.3f [expr {$value * 1e9}]}
}

test cycle-lags-known {late div reads positive, early div negative, each at its reference edge} -body {
    lassign [lagged_edges {2.0e-9 1.2e-9 -0.4e-9 -0.1e-9}] divs refs
    rounded [step::cycle_lags $divs $refs 0.0 10e-9]
} -result {3.000 2.000 13.000 1.200 23.000 -0.400 33.000 -0.100}

test cycle-lags-start {edges at or before the start are left out, for either list} -body {
    lassign [lagged_edges {2.0e-9 1.2e-9 -0.4e-9 -0.1e-9}] divs refs
    list [rounded [step::cycle_lags $divs $refs 12.5e-9 10e-9]] [rounded [step::cycle_lags $divs $refs 22.0e-9 10e-9]]
} -result {{13.000 1.200 23.000 -0.400 33.000 -0.100} {23.000 -0.400 33.000 -0.100}}

test cycle-lags-early-first {a div edge ahead of its reference edge by more than half a period still pairs in order} -body {
    lassign [lagged_edges {-7e-9 -6e-9 -5e-9}] divs refs
    rounded [step::cycle_lags $divs $refs -5e-9 10e-9]
} -result {3.000 -7.000 13.000 -6.000 23.000 -5.000}

test cycle-lags-last-div-missing {the run may end between the last reference edge and its div edge} -body {
    lassign [lagged_edges {1e-9 1e-9 1e-9}] divs refs
    rounded [step::cycle_lags [lrange $divs 0 end-1] $refs 0.0 10e-9]
} -result {3.000 1.000 13.000 1.000}

test cycle-lags-stalled {a divider that stops fails} -body {
    lassign [lagged_edges {1e-9 1e-9 1e-9 1e-9 1e-9}] divs refs
    step::cycle_lags [lrange $divs 0 1] $refs 0.0 10e-9
} -returnCodes error -match glob -result {*5 reference edges but 2 div edges*}

test cycle-lags-slip {a lag of a whole period fails as a slipped cycle} -body {
    lassign [lagged_edges {1e-9 4e-9 10.5e-9}] divs refs
    step::cycle_lags $divs $refs 0.0 10e-9
} -returnCodes error -match glob -result {*slipped cycle*}

test cycle-lags-empty {no edges after the start fails} -body {
    step::cycle_lags {1e-9 2e-9} {1e-9 2e-9} 5e-9 10e-9
} -returnCodes error -match glob -result {*fewer than two*}

test charge-lags-late {a late start carries the lags past it, and keeps zero and the base} -body {
    step::charge_lags 1.845e-9
} -result {-1.0 -0.5 -0.2 0.0 0.2 0.4 0.5 0.6 0.8 1.1 1.5 2.25 3.00}

test charge-lags-early {an early start carries them the other way, and no further than -2.5 ns} -body {
    list [step::charge_lags -1.845e-9] [step::charge_lags -6e-9]
} -result {{-2.50 -1.75 -1.0 -0.5 -0.2 0.0 0.2 0.4 0.5 0.6 0.8 1.1 1.5} {-2.50 -1.75 -1.0 -0.5 -0.2 0.0 0.2 0.4 0.5 0.6 0.8 1.1 1.5}}

test charge-lags-inside {a start inside the base needs no more lags} -body {
    step::charge_lags 1.0e-9
} -result {-1.0 -0.5 -0.2 0.0 0.2 0.4 0.5 0.6 0.8 1.1 1.5}

set printed {# a note
model_step_settle_us = 1.2345
model_step_overshoot_pct = 21.000
model_step_peak_us = 0.6000
run_step_settle_us = 1.5000
run_step_overshoot_pct = 25.000
run_step_peak_us = 0.6500
model_response_difference_pct = 12.40
model_overshoot_difference_pct = 16.00
model_peak_difference_pct = 7.69
model_error_pct = 16.00
model_settle_overshoot_error_pct = 17.70
model_curve_difference_pct = 4.25}

test read-figures-known {every figure is read under its own name} -body {
    set figures [step::read_figures $printed]
    list [dict get $figures model_step_settle_us] [dict get $figures run_step_overshoot_pct] [dict get $figures model_error_pct] \
        [dict get $figures run_step_peak_us] [dict get $figures model_settle_overshoot_error_pct] \
        [dict get $figures model_curve_difference_pct]
} -result {1.2345 25.000 16.00 0.6500 17.70 4.25}

test read-figures-worst-part {model_error_pct must be the largest of its three parts, whichever it is} -body {
    set responseFirst [string map {"response_difference_pct = 12.40" "response_difference_pct = 18.30" \
        "model_error_pct = 16.00" "model_error_pct = 18.30"} $printed]
    set peakFirst [string map {"peak_difference_pct = 7.69" "peak_difference_pct = 19.05" \
        "model_error_pct = 16.00" "model_error_pct = 19.05"} $printed]
    list [dict get [step::read_figures $responseFirst] model_error_pct] [dict get [step::read_figures $peakFirst] model_error_pct]
} -result {18.30 19.05}

test read-figures-not-worst {a model_error_pct below or above the largest part fails} -body {
    list [catch {step::read_figures [string map {"model_error_pct = 16.00" "model_error_pct = 12.40"} $printed]} message] $message \
        [catch {step::read_figures [string map {"model_error_pct = 16.00" "model_error_pct = 17.70"} $printed]}]
} -result {1 {step: the model printed model_error_pct = 12.40, but the largest of its parts is 16.00} 1}

test read-figures-missing {a figure the model did not print fails} -body {
    step::read_figures [string map {"model_error_pct = 16.00" ""} $printed]
} -returnCodes error -match glob -result {*printed no model_error_pct*}

test read-figures-garbled {a figure that is no number fails} -body {
    list [catch {step::read_figures [string map {"model_error_pct = 16.00" "model_error_pct = nan"} $printed]} message] $message \
        [catch {step::read_figures [string map {"= 1.5000" "= 1.5.0"} $printed]}]
} -result {1 {step: the model printed model_error_pct = nan, which is no number} 1}

test read-figures-twice {a figure printed twice fails} -body {
    step::read_figures "$printed\nmodel_error_pct = 3.0"
} -returnCodes error -match glob -result {*twice*}

# Probe current of a node of capacitance and conductance under the probe sine, with a
# switching pulse each 10 ns that carries no part of the sine
proc probe_table {capacitance conductance {stop 0}} {
    set frequency $step::probeFrequency
    set amplitude $step::probeAmplitude
    set start $step::probeWarmup
    if {$stop == 0} {
        set stop [expr {$start + $step::probePeriods / $frequency + 5e-9}]
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set times {}
    set currents {}
    for {set index 0} {$index * 20e-12 <= $stop} {incr index} {
        set time [expr {$index * 20e-12}]
        set phase [expr {$time > $start ? $omega * ($time - $start) : 0.0}]
        set current [expr {-$capacitance * $amplitude * $omega * cos($phase) - $conductance * $amplitude * sin($phase)}]
        if {$index % 500 < 25} {
            set current [expr {$current + 40e-6}]
        }
        lappend times $time
        lappend currents $current
    }
    return [dict create time $times i(vprobe) $currents]
}

test quadrature-known {a cosine and a sine of known amplitudes come back apart, and a harmonic drops out} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {100e-9 + $index * 0.1e-9}]
        set phase [expr {2 * acos(-1) * 5e6 * ($time - 100e-9)}]
        lappend times $time
        lappend values [expr {3.0 * cos($phase) - 0.5 * sin($phase) + 2.0 * cos(20 * $phase) + 7.0}]
    }
    lmap value [step::quadrature $times $values 5e6 100e-9 2] {format %.3f $value}
} -result {3.000 -0.500}

test quadrature-short {a record shorter than the periods asked for fails} -body {
    step::quadrature {0 1e-7 2e-7} {0 1 0} 5e6 0 2
} -returnCodes error -match glob -result {*does not hold 2 periods*}

test probe-capacitance-known {0.25 pF and 2 uS on vcp read back as 0.25 pF} -body {
    format %.4f [expr {[step::probe_capacitance [probe_table 0.25e-12 2e-6]] * 1e12}]
} -result 0.2500

test probe-capacitance-sign {a probe current of the wrong sign fails} -body {
    step::probe_capacitance [probe_table -0.25e-12 0]
} -returnCodes error -match glob -result {*not positive*}

test probe-capacitance-short {a run that stopped early fails} -body {
    step::probe_capacitance [probe_table 0.25e-12 0 200e-9]
} -returnCodes error -match glob -result {*does not hold*}

test probe-capacitance-missing {a run without the probe's current fails} -body {
    step::probe_capacitance [dict create time {0 1e-9}]
} -returnCodes error -match glob -result {*no column i(vprobe)*}

test write-lags-known {lags are written one reference cycle a line, time then lag} -setup {
    set path [makeFile {} step_lags.txt]
} -body {
    step::write_lags $path {3e-9 2e-9 13e-9 -1.5e-9}
    bench::read $path
} -cleanup {
    removeFile step_lags.txt
} -result "3.000000e-09 2.000000e-09\n1.300000e-08 -1.500000e-09\n"

# A plant near the design: band 8 at 47 MHz/V about 2.4 GHz, the design filter and a pump of
# 120 uA each way; the run's lag falls from 2 ns as exp(-t / 0.5 us) cos(2 pi f t), and
# with f of zero does not overshoot
proc synthetic_step {folder sign {ringing 0.6e6}} {
    set ::env(SIGNOFF_CORNER) tt
    set curve {}
    foreach vctrl {0.40 0.55 0.70 0.85 1.00 1.15 1.30} {
        lappend curve $vctrl [expr {2.4e9 + 47e6 * ($vctrl - 0.85)}]
    }
    set phases {-1e-9 -0.5e-9 0.0 0.5e-9 1e-9 1.5e-9 2.25e-9}
    set charge [dict create phases $phases charges [lmap lag $phases {expr {$sign * 120e-6 * $lag - 5e-14}}] \
        up_width 0.2e-9 down_width 0.2e-9]
    set filter [dict create r1 20e3 c1 100e-12 c2 3e-12 r3 20e3 c3 0.8e-12]
    set parameters [step::write_parameters [file join $folder step_parameters.json] 8 $curve $charge $filter 8 0.25e-12]
    set lags {}
    for {set index 0} {$index < 300} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend lags [expr {1e-6 + $time}] [expr {2e-9 * exp(-$time / 0.5e-6) * cos(2 * acos(-1) * $ringing * $time)}]
    }
    set lagsPath [step::write_lags [file join $folder step_lags.txt] $lags]
    return [step::model_figures $parameters $lagsPath 8 8 {0.84 0.85 0.85} 2e-9 [expr {2.4e9 / 1e8}] 0 2]
}

# The first lobe of the synthetic run peaks where tan(wt) = -1/(w tau), at 0.704 us, by
# exp(-t / tau) |cos(wt)| = 21.6% of the step; the 16-cycle smoothing and the lobe's
# centroid take it to about 20.7% at 0.733 us
test model-figures-known {the run's overshoot and peak time of a damped cosine come back through the model command} -setup {
    set folder [makeDirectory step_synthetic]
} -body {
    set figures [synthetic_step $folder 1 0.6e6]
    list [expr {abs([dict get $figures run_step_overshoot_pct] / 21.6 - 1) < 0.06}] \
        [expr {abs([dict get $figures run_step_peak_us] / 0.704 - 1) < 0.06}] \
        [expr {[dict get $figures model_step_settle_us] > 0}] [expr {[dict get $figures model_curve_difference_pct] >= 0}] \
        [expr {[dict get $figures model_error_pct] >= [dict get $figures model_response_difference_pct]}]
} -cleanup {
    removeDirectory step_synthetic
} -result {1 1 1 1 1}

# A plain exponential overshoots only by its tail under the mean of its last fifth, about
# 0.25% of the step, so the overshoot's difference is taken against the 5% hysteresis and the
# peak time's difference is weighed by 0.25 / 5
test model-figures-no-overshoot {a run inside the hysteresis compares its overshoot against the hysteresis and weighs its peak time down} -setup {
    set folder [makeDirectory step_exponential]
} -body {
    set figures [synthetic_step $folder 1 0]
    set model [dict get $figures model_step_overshoot_pct]
    set run [dict get $figures run_step_overshoot_pct]
    set peak [expr {abs([dict get $figures model_step_peak_us] / [dict get $figures run_step_peak_us] - 1) * $run / 5.0 * 100}]
    list [expr {$run < 1}] \
        [expr {abs([dict get $figures model_overshoot_difference_pct] - 20 * abs($model - $run)) < 0.05}] \
        [expr {abs([dict get $figures model_peak_difference_pct] - $peak) < 0.05}] \
        [expr {[dict get $figures model_error_pct] >= [dict get $figures model_response_difference_pct]}]
} -cleanup {
    removeDirectory step_exponential
} -result {1 1 1 1}

test model-figures-swapped-pump {a pump whose charge falls as div lags fails in the model} -setup {
    set folder [makeDirectory step_swapped]
} -body {
    synthetic_step $folder -1
} -cleanup {
    removeDirectory step_swapped
} -returnCodes error -match glob -result {*wrong sign*}

cleanupTests
