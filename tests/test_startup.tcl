# Known-answer tests of the start-up bench's measurements
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib startup.tcl]

# A supply record: enable at 1 us, hand-over at 2 us, vdd_vco rising linearly from 0 to its
# settled 1.5 V between 1 and 3 us and then holding, every other node at its settled value
# with vbt STEP volts low until 4 us. The record ends 80 us after enable.
proc record {{step 0.0} {settle 3e-6}} {
    set table [dict create]
    set times {}
    for {set i 0} {$i <= 1620} {incr i} {
        lappend times [expr {$i * 50e-9}]
    }
    dict set table time $times
    dict set table v(en) [lmap t $times {expr {$t < 0.96e-6 ? 0.0 : ($t > 1.04e-6 ? 1.8 : 0.9)}}]
    dict set table v(xldo.run) [lmap t $times {expr {$t < 2e-6 ? 0.0 : 1.8}}]
    dict set table v(vdd_vco) [lmap t $times {expr {$t < 1e-6 ? 0.0 : ($t < $settle ? 1.5 * ($t - 1e-6) / ($settle - 1e-6) : 1.5)}}]
    dict set table v(xldo.vin) [lmap t $times {expr {1.5}}]
    dict set table v(vref) [lmap t $times {expr {1.5}}]
    dict set table v(vbt) [lmap t $times {expr {$t < 4e-6 ? 1.1 - $step : 1.1}}]
    dict set table v(vbias) [lmap t $times {expr {0.9}}]
    dict set table v(vbh) [lmap t $times {expr {1.35}}]
    return $table
}

set settled {vdd_vco 1.5 vref 1.5 vbt 1.1 vbias 0.9 vbh 1.35}

test search-delay {the first count starts 255 reference cycles after enable} -body {
    format %.3g [startup::search_delay]
} -result 2.55e-06

test register-defaults {the bench's waits are the register block's reset values} -body {
    set text [bench::read [file join $root rtl kutiq_regs.sv]]
    regexp {POWER_MIN\s*=\s*12'd(\d+)} $text -> power
    regexp {wait_power\s*<=\s*POWER_MIN;} $text
    regexp {wait_start\s*<=\s*12'd(\d+);} $text -> start
    regexp {wait_preset\s*<=\s*12'd(\d+);} $text -> preset
    list [expr {[regexp {wait_power\s*<=\s*POWER_MIN;} $text]}] \
        [expr {$power == $startup::waitPower}] [expr {$start == $startup::waitStart}] [expr {$preset == $startup::waitPreset}]
} -result {1 1 1 1}

test time-mean {a ramp from 0 to 2 V over its window has a mean of 1 V} -body {
    format %.6f [startup::time_mean {0 1 2 3 4} {0 0.5 1 1.5 2} 0 4]
} -result 1.000000

test time-mean-uneven {uneven steps are weighted by time} -body {
    format %.6f [startup::time_mean {0 0.1 4} {1 1 3} 0 4]
} -result 1.975000

test last-outside {the last sample more than 2 mV off is found} -body {
    startup::last_outside {0 1 2 3 4} {0 1.49 1.497 1.5005 1.5} 1.5 2e-3 0
} -result 2

test last-outside-end {a signal still off at the end of the record has no start-up time} -body {
    startup::last_outside {0 1 2} {0 1 1.4} 1.5 2e-3 0
} -returnCodes error -match glob -result {*still outside*}

test figures-settled {a supply settled at 3 us has no error at the first count, 2.55 us after enable; the hand-over and the last sample off come from the record's steps} -body {
    set figures [startup::supply_figures [record] $settled 1.8]
    list [format %.3g [dict get $figures handover]] [format %.3g [dict get $figures vdd_vco,search]] \
        [format %.3g [dict get $figures vdd_vco,calibration]] [format %.3g [dict get $figures startup]]
} -result {9.75e-07 0 0 1.95e-06}

test figures-late {a supply still rising at the first count gives its error, signed} -body {
    set figures [startup::supply_figures [record 0.0 5e-6] $settled 1.8]
    # at 3.55 us the ramp from 1 to 5 us stands at 1.5 * 2.55 / 4
    list [format %.3f [dict get $figures vdd_vco,search]] [format %.3f [dict get $figures vdd_vco,calibration]]
} -result {-0.544 -0.544}

test figures-bias-step {a varactor bias 4 mV low until 4 us is caught through calibration} -body {
    set figures [startup::supply_figures [record 0.004] $settled 1.8]
    list [format %.4f [dict get $figures vbt,search]] [format %.4f [dict get $figures vbt,calibration]] \
        [format %.4f [dict get $figures vbias,calibration]]
} -result {-0.0040 -0.0040 0.0000}

test figures-worst-sign {the worst error keeps its sign in both orders} -body {
    set result {}
    foreach {low high} {0.003 -0.005 -0.005 0.003} {
        set table [record]
        set times [dict get $table time]
        dict set table v(vbias) [lmap t $times {expr {$t > 3e-6 && $t < 4e-6 ? 0.9 + $low : ($t > 5e-6 && $t < 6e-6 ? 0.9 + $high : 0.9)}}]
        lappend result [format %.4f [dict get [startup::supply_figures $table $settled 1.8] vbias,calibration]]
    }
    set result
} -result {-0.0050 -0.0050}

test figures-supply-blip {run lifted for a moment while the supply rises, before enable, is not the hand-over} -body {
    set table [record]
    dict set table v(xldo.run) [lmap t [dict get $table time] {expr {$t < 0.1e-6 ? 0.0 : ($t < 0.2e-6 ? 1.0 : ($t < 2e-6 ? 0.0 : 1.8))}}]
    format %.3g [dict get [startup::supply_figures $table $settled 1.8] handover]
} -result 9.75e-07

test figures-two-handovers {a hand-over that happens twice after enable fails} -body {
    set table [record]
    dict set table v(xldo.run) [lmap t [dict get $table time] {expr {$t < 2e-6 ? 0.0 : ($t < 3e-6 ? 1.8 : ($t < 4e-6 ? 0.0 : 1.8))}}]
    startup::supply_figures $table $settled 1.8
} -returnCodes error -match glob -result {*hands over 2 times*}

test figures-no-enable {a record whose enable never rises fails} -body {
    set table [record]
    dict set table v(en) [lrepeat [llength [dict get $table time]] 0.0]
    startup::supply_figures $table $settled 1.8
} -returnCodes error -match glob -result {*enable rises 0 times*}

test figures-missing-node {a record without the hand-over node fails} -body {
    set table [record]
    dict unset table v(xldo.run)
    startup::supply_figures $table $settled 1.8
} -returnCodes error -match glob -result *

test figures-short {a record that ends before its settling windows fails} -body {
    set table [record]
    set keep [llength [lmap t [dict get $table time] {if {$t <= 20e-6} {set t} else continue}]]
    foreach key [dict keys $table] {
        dict set table $key [lrange [dict get $table $key] 0 [expr {$keep - 1}]]
    }
    startup::supply_figures $table $settled 1.8
} -returnCodes error -match glob -result {*ends before*}

cleanupTests
