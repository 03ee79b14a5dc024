# Tests of the drift bench's temperature override
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches drift.tcl]

set folder [makeDirectory drift_header]
set ::env(SIGNOFF_DIR) $folder

proc corner_header {lines} {
    set path [file join $::folder corner.spice]
    bench::write $path [join $lines \n]\n
    set ::env(SIGNOFF_HEADER) $path
    set ::env(SIGNOFF_TEMP) 27
}

test header-temperature {the copy holds the new temperature in place of the corner's, and the rest unchanged} -setup {
    corner_header {{* run at tt} {.option seed=1 method=trap} {.temp 27} {.param vdd=1.8}}
} -body {
    bench::read [drift::header cold -40]
} -result "* run at tt\n.option seed=1 method=trap\n.temp -40\n.param vdd=1.8\n"

test header-no-temperature {a header without a temperature line fails} -setup {
    corner_header {{* run at tt} {.param vdd=1.8}}
} -body {
    drift::header cold -40
} -returnCodes error -match glob -result {*0 .temp lines*}

test header-two-temperatures {a header with two temperature lines fails} -setup {
    corner_header {{.temp 27} {.temp 105}}
} -body {
    drift::header hot 105
} -returnCodes error -match glob -result {*2 .temp lines*}

test at-temperature-restores {the header and SIGNOFF_TEMP come back after the script, also when it fails} -setup {
    corner_header {{.temp 27}}
} -body {
    set inside [drift::at_temperature hot 105 {list $::env(SIGNOFF_TEMP) [bench::read $::env(SIGNOFF_HEADER)]}]
    set failed [catch {drift::at_temperature cold -40 {error "no clock"}} message]
    list $inside $::env(SIGNOFF_TEMP) [file tail $::env(SIGNOFF_HEADER)] $failed $message
} -result [list [list 105 ".temp 105\n"] 27 corner.spice 1 {no clock}]

# A state table whose supply ramps by slope V/s over stop seconds
proc state_table {run slope stop} {
    set lines [list "time v(vdd_vco)"]
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$stop * $index / 400.0}]
        lappend lines "$time [expr {1.3 + $slope * $time}]"
    }
    bench::write [file join $::folder $run.txt] [join $lines \n]\n
}

test supply-change-known {a supply rising 0.1 mV/ns moves +5 mV between 50 ns windows, and a falling one -5 mV} -body {
    state_table rising 1e5 400e-9
    state_table falling -1e5 400e-9
    list [drift::supply_change rising cold] [drift::supply_change falling hot]
} -output "# state rising: vdd_vco 1.3375 V, +5.00 mV from the window before\nstate_supply_change_cold_mv = 5.00\n# state falling: vdd_vco 1.2625 V, -5.00 mV from the window before\nstate_supply_change_hot_mv = -5.00\n" -result {{} {}}

test supply-change-short {a state run shorter than two windows fails} -body {
    state_table short 1e5 80e-9
    drift::supply_change short cold
} -returnCodes error -match glob -result {*too short*}

# State parts whose supply ramps at the next of some slopes, V/s, with the bias at 0.88 V
proc with_state_parts {slopes script} {
    set ::slopes $slopes
    set ::parts {}
    foreach name {::blocks::state_part ::plant::snapshot ::plant::restart} {
        rename $name saved_[namespace tail $name]
    }
    proc ::blocks::state_part {band vctrl part stop step tolerance restart} {
        set slope [lindex $::slopes [llength $::parts]]
        lappend ::parts [list $part $stop [llength $restart]]
        set lines [list "time v(vdd_vco) v(xvco.vbias)"]
        for {set index 0} {$index <= 400} {incr index} {
            set time [expr {$stop * $index / 400.0}]
            lappend lines "$time [expr {1.3 + $slope * $time}] 0.88"
        }
        bench::write [file join $::folder $part.txt] [join $lines \n]\n
    }
    proc ::plant::snapshot {run band vctrl} {return [dict create run $run]}
    proc ::plant::restart {state band vctrl args} {return [list ic [dict get $state run]]}
    catch {uplevel 1 $script} result options
    foreach name {::blocks::state_part ::plant::snapshot ::plant::restart} {
        rename $name {}
        rename saved_[namespace tail $name] $name
    }
    return -options $options $result
}

test state-run-settled {a state that moves under 5 mV in its last 50 ns is the first part alone} -body {
    lassign [with_state_parts {1e4} {drift::state_run cold}] start part
    list $::parts $part [dict get $start state] [dict get $start supply] [dict get $start vbias]
} -result {{{cold_state 300e-9 0}} cold_state {run cold_state} 1.3 0.88}

test state-run-moving {a state that moves 6 mV in its last 50 ns runs on from its end, 120 ns a part} -body {
    lassign [with_state_parts {1.2e5 1e4} {drift::state_run hot}] start part
    list $::parts $part [dict get $start state]
} -result {{{hot_state 300e-9 0} {hot_state2 120e-9 2}} hot_state2 {run hot_state2}}

test state-run-bounded {a state that never holds still stops after three parts} -body {
    lassign [with_state_parts {-2e5 -2e5 -2e5 -2e5} {drift::state_run cold}] start part
    list [llength $::parts] $part
} -result {3 cold_state3}

# Stand-ins for the transistor runs: every point reads 2.4 GHz, the tracking ends 1% apart
proc stub_runs {} {
    set ::calls {}
    proc ::drift::state_run {name} {
        return [list [dict create state [dict create nodes {vtrack 0.85 vtrack_source 0.85 xrtrack.1 0.85 vdd 1.8}] supply 1.35 vbias 1.0] ${name}_state]
    }
    proc ::drift::supply_change {run name} {}
    proc ::blocks::tuning_point {start run band vctrl push {alters {}} {targets {}} {moves {}}} {
        lappend ::calls [list $run $alters [dict filter $targets key vtrack] $moves]
    }
    proc ::blocks::tuning_reading {run} {
        set frequency 2.4e9
        if {[regexp {track_(\S+)$} $run -> volts]} {
            set frequency [expr {2.4e9 * (1 + 0.01 * ($volts - 0.85) / 0.5)}]
        }
        return [list $frequency 0.0]
    }
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 1.8
}

test curve-set-tracking {with a tracking port the ends are run with the source and nodes moved, and the JSON holds them about the middle} -setup {
    stub_runs
} -body {
    set tracking {port vtrack source vvtrack source_node vtrack_source resistor xrtrack}
    set text [drift::curve_set cold -40 $tracking]
    set path [file join $::folder curves.json]
    bench::write $path $text
    set parsed [exec python3 -c "import json, sys; data = json.load(open(sys.argv\[1\])); print(data\['temperature_c'\], sorted(data\['curves'\]), data\['tracking'\]\['points'\])" $path]
    list [lrange $::calls end-1 end] $parsed
} -output {tuning_change_cold_ppm = 0.00
} -result {{{cold_track_0.35 {{alter vvtrack dc = 0.35}} {vtrack 0.35} {vtrack 0.35 vtrack_source 0.35 xrtrack.1 0.35}} {cold_track_1.35 {{alter vvtrack dc = 1.35}} {vtrack 1.35} {vtrack 1.35 vtrack_source 1.35 xrtrack.1 1.35}}} {-40 ['0', '15', '8'] [[0.35, 2376000000], [0.85, 2400000000], [1.35, 2424000000]]}}

test curve-set-no-tracking {without a tracking port the set holds null and no tracking run is made} -setup {
    stub_runs
} -body {
    set text [drift::curve_set hot 105 {}]
    list [llength $::calls] [regexp {"tracking": null} $text]
} -output {tuning_change_hot_ppm = 0.00
} -result {9 1}

removeDirectory drift_header
cleanupTests
