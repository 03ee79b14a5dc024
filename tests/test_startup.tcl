# Known-answer tests of the start-up bench's measurements
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib startup.tcl]

# A supply record: enable at 1 us, hand-over at 2 us, vdd_vco rising linearly from 0 to its
# settled 1.5 V between 1 and 3 us and then holding, every other node at its settled value
# with vbt STEP volts low until 4 us. The record ends 80 us after enable.
set ::env(SIGNOFF_VDD) 1.8
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice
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
    dict set table v(vctrl) [lmap t $times {expr {0.75}}]
    dict set table v(vtrack) [lmap t $times {expr {0.85}}]
    dict set table v(vmid) [lmap t $times {expr {0.85}}]
    dict set table v(vpre) [lmap t $times {expr {0.75}}]
    return $table
}

set settled {vdd_vco 1.5 vref 1.5 vbt 1.1 vbias 0.9 vbh 1.35 vctrl 0.75 vtrack 0.85 vmid 0.85 vpre 0.75}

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

test figures-control {vctrl 0.2 V low until 4 us is its error at the first count, and vtrack's is zero} -body {
    set table [record]
    dict set table v(vctrl) [lmap t [dict get $table time] {expr {$t < 4e-6 ? 0.55 : 0.75}}]
    set figures [startup::supply_figures $table $settled 1.8]
    list [format %.4f [dict get $figures vctrl,search]] [format %.4f [dict get $figures vtrack,search]]
} -result {-0.2000 0.0000}

test figures-no-control {a record without vtrack fails} -body {
    set table [record]
    dict unset table v(vtrack)
    startup::supply_figures $table $settled 1.8
} -returnCodes error -match glob -result {*no column v(vtrack)*}

# Pump, filter and tracking integrator in the supply deck

test preset-delay {pump_en and pre_en rise 204 reference cycles after the enable bit, before the first count} -body {
    list [format %.3g [startup::preset_delay]] [expr {[startup::preset_delay] < [startup::search_delay]}]
} -result {2.04e-06 1}

test supply-deck-blocks {the deck holds the pump, filter and integrator on the bias block's currents and no stand-ins for them} -body {
    set deck [startup::supply_deck run 10e-9]
    list [regexp -line {^xpump vdd 0 ib_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp c1 pump$} $deck] \
        [regexp -line {^xfilter vcp c1 vctrl 0 loop_filter$} $deck] \
        [regexp -line {^xtrack vdd 0 ib_track vctrl vpre vmid track_run track_mid vtrack track$} $deck] \
        [regexp -line {^x\S+ (ib_pump|ib_track|0 vmid) } $deck]
} -result {1 1 1 0}

test supply-deck-controls {trim code 8, up and dn idle, track_mid high and track_run low, each through 1 kOhm} -body {
    set deck [startup::supply_deck run 10e-9]
    lmap line {"rt0 0 t0 1k" "rt3 vdd t3 1k" "rup 0 up 1k" "rupb vdd upb 1k" "rdn 0 dn 1k" "rdnb vdd dnb 1k"
        "rtrack_run 0 track_run 1k" "rtrack_mid vdd track_mid 1k"} {
        expr {[lsearch -exact [split $deck \n] $line] >= 0}
    }
} -result {1 1 1 1 1 1 1 1}

test supply-deck-preset-edge {pre_en's source rises 2.04 us after en's, and holds high in the settled deck} -body {
    set deck [startup::supply_deck run 10e-9]
    regexp -line {^ven en_source 0 pwl\(0 0 (\S+) } $deck -> enable
    regexp -line {^vcal cal_source 0 pwl\(0 0 (\S+) } $deck -> preset
    list [format %.3g [expr {$preset - $enable}]] \
        [regexp -line {^vcal cal_source 0 dc \{vdd\}$} [startup::supply_deck run 10e-9 1]]
} -result {2.04e-06 1}

test gate-loads {each gate's tap and varactor add up to the small-signal capacitance it stood for, and reach their wells} -body {
    set sides {}
    set wells {}
    foreach line [startup::gate_loads] {
        if {[regexp {^xc([tv])_(\w+)_1 g_\w+ (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$} $line -> kind node other width length]} {
            dict lappend sides $node [expr {$width * $length}]
            if {$kind eq "v"} {
                dict set wells $node $other
            }
        }
    }
    list [format %.0f [tcl::mathop::+ {*}[dict get $sides vbt]]] [format %.0f [tcl::mathop::+ {*}[dict get $sides vbias]]] \
        [format %.0f [tcl::mathop::+ {*}[dict get $sides vbh]]] [dict get $wells vbt] [dict get $wells vbias] [dict get $wells vbh] \
        [llength [startup::gate_loads]]
} -result {2601 350 350 vtrack vctrl vctrl 36}

# Inputs held from the fast ramp

test held-times {the held times start at the first count, rise, and end past calibration} -body {
    set times $startup::heldTimes
    list [expr {abs([lindex $times 0] - [startup::search_delay]) < 1e-12}] \
        [expr {[lsort -real $times] eq $times && [llength [lsort -unique -real $times]] == [llength $times]}] \
        [expr {[lindex $times end] > $startup::calibrationEnd}]
} -result {1 1 1}

test held-inputs {the inputs are read at their times after enable: vctrl rising 0.1 V a microsecond, vbt 4 mV low until 4 us} -body {
    set table [record 0.004]
    dict set table v(vctrl) [lmap t [dict get $table time] {expr {$t * 1e5}}]
    lmap inputs [startup::held_inputs $table 1e-6 {2.55e-6 4.5e-6}] {
        list [format %.4f [dict get $inputs vctrl]] [format %.4f [dict get $inputs vbt]] [format %.4f [dict get $inputs vin]]
    }
} -result {{0.3550 1.0960 1.5000} {0.5500 1.1000 1.5000}}

test held-inputs-missing {a record without the regulator's input fails} -body {
    set table [record]
    dict unset table v(xldo.vin)
    startup::held_inputs $table 1e-6 {2.55e-6}
} -returnCodes error -match glob -result {*no column v(xldo.vin)*}

test held-inputs-late {a time past the end of the record fails} -body {
    startup::held_inputs [record] 1e-6 {90e-6}
} -returnCodes error -match glob -result {*outside the record*}

test held-inputs-garbled {a time that is no number fails} -body {
    startup::held_inputs [record] 1e-6 {2.55us}
} -returnCodes error -match glob -result {*no time after enable*}

test settled-inputs {the settled inputs are the operating point's, the regulator's input included} -body {
    startup::settled_inputs [dict merge $settled {vin 1.49}]
} -result {vin 1.49 vctrl 0.75 vtrack 0.85 vbias 0.9 vbh 1.35 vbt 1.1}

test settled-inputs-missing {an operating point without the regulator's input fails} -body {
    startup::settled_inputs $settled
} -returnCodes error -match glob -result {*has no vin*}

test time-label {labels carry the time in microseconds and sort as the times do} -body {
    set labels [lmap time {18e-6 2.55e-6 11e-6 3e-6} {startup::time_label $time}]
    list $labels [lsort $labels]
} -result {{18p00us 02p55us 11p00us 03p00us} {02p55us 03p00us 11p00us 18p00us}}

test time-label-garbled {a time that is no number fails} -body {
    startup::time_label 2.55u
} -returnCodes error -match glob -result {*no time after enable*}

test replace-line {a line that is there once is replaced} -body {
    startup::replace_line "a b\nc d\ne" "c d" "c x"
} -result "a b\nc x\ne"

test replace-line-missing {a line that is not there fails} -body {
    startup::replace_line "a b\nc d" "c e" "c x"
} -returnCodes error -match glob -result {*0 times, not once*}

test replace-line-twice {a line that is there twice fails} -body {
    startup::replace_line "c d\nc d" "c d" "c x"
} -returnCodes error -match glob -result {*2 times, not once*}

set heldInputs {vin 1.4616 vctrl 0.5 vtrack 0.4 vbias 0.6 vbh 0.9 vbt 0.7}

test held-deck {each input is held at its value, and the bias block's outputs reach the QVCO no more} -body {
    set lines [split [startup::held_deck run $heldInputs "* cells"] \n]
    list [expr {[lsearch -exact $lines "vvctrl vctrl_source 0 dc 0.500000"] >= 0}] \
        [expr {[lsearch -exact $lines "vvtrack vtrack_source 0 dc 0.400000"] >= 0}] \
        [expr {[lsearch -exact $lines "vhold_a hold_a 0 dc 0.600000"] >= 0}] \
        [expr {[lsearch -exact $lines "vhold_b hold_b 0 dc 0.900000"] >= 0}] \
        [expr {[lsearch -exact $lines "vhold_t hold_t 0 dc 0.700000"] >= 0}] \
        [expr {[lsearch -exact $lines ".ic v(xldo.vin)=1.461600 v(xldo.vfilt)=1.461600"] >= 0}] \
        [llength [lsearch -all -regexp $lines {^xbias .* route_a route_b route_t bias$}]] \
        [llength [lsearch -all -regexp $lines {^x\S+ \S+ vvar_[abt] 0 sky130_fd_pr__res_high_po_0p69 l=2$}]] \
        [llength [lsearch -all -regexp $lines {^\.ic v\((ip|in|qp|qn)\)}]]
} -result {1 1 1 1 1 1 1 3 1}

test held-deck-missing {held inputs without vbt fail} -body {
    startup::held_deck run [dict remove $heldInputs vbt] "* cells"
} -returnCodes error -match glob -result {*have no vbt*}

test held-deck-garbled {a held input that is no number fails} -body {
    startup::held_deck run [dict replace $heldInputs vtrack 0.4V] "* cells"
} -returnCodes error -match glob -result {*vtrack of "0.4V" is no number*}

# Frequency errors

# Tanks at FREQUENCY with Q lagging by a quarter, and their CMOS outputs, from 0 to 16 ns
proc tanks {frequency {amplitude 0.6}} {
    set table [dict create]
    set pi [expr {acos(-1)}]
    foreach key {time v(ip) v(in) v(qp) v(qn) v(clk_i_p) v(clk_q_p)} {
        dict set table $key {}
    }
    for {set step 0} {$step <= 3200} {incr step} {
        set time [expr {$step * 5e-12}]
        set i [expr {$amplitude * sin(2 * $pi * $frequency * $time + 0.3)}]
        set q [expr {$amplitude * sin(2 * $pi * $frequency * $time + 0.3 - $pi / 2)}]
        dict lappend table time $time
        dict lappend table v(ip) [expr {0.9 + $i / 2}]
        dict lappend table v(in) [expr {0.9 - $i / 2}]
        dict lappend table v(qp) [expr {0.9 + $q / 2}]
        dict lappend table v(qn) [expr {0.9 - $q / 2}]
        dict lappend table v(clk_i_p) [expr {$amplitude > 0 ? 0.9 + 0.9 * tanh(20 * $i) : 0.0}]
        dict lappend table v(clk_q_p) [expr {$amplitude > 0 ? 0.9 + 0.9 * tanh(20 * $q) : 0.0}]
    }
    return $table
}

test held-frequency {a 2.39 GHz tank reads 2.39 GHz over the window} -body {
    format %.5g [startup::held_frequency [tanks 2.39e9]]
} -result 2.39e+09

test held-frequency-still {a tank that does not oscillate has no frequency} -body {
    startup::held_frequency [tanks 2.39e9 0.0]
} -result {}

test held-frequency-short {a record that ends before the window fails} -body {
    set table [tanks 2.39e9]
    set keep [llength [lmap t [dict get $table time] {if {$t <= 6e-9} {set t} else continue}]]
    foreach key [dict keys $table] {
        dict set table $key [lrange [dict get $table $key] 0 [expr {$keep - 1}]]
    }
    startup::held_frequency $table
} -returnCodes error -match glob -result {*fewer than two samples*}

test held-frequency-missing {a record without the Q clock fails} -body {
    startup::held_frequency [dict remove [tanks 2.39e9] v(clk_q_p)]
} -returnCodes error -match glob -result {*no column v(clk_q_p)*}

test frequency-errors {errors are f / f_settled - 1, signed} -body {
    lmap value [startup::frequency_errors {2.424e9 2.376e9 2.4e9} 2.4e9] {format %.4f $value}
} -result {0.0100 -0.0100 0.0000}

test frequency-errors-no-settled {a settled run that did not oscillate fails} -body {
    startup::frequency_errors {2.4e9} ""
} -returnCodes error -match glob -result {*no frequency*}

test frequency-errors-silent {a held run that did not oscillate fails} -body {
    startup::frequency_errors {2.4e9 {}} 2.4e9
} -returnCodes error -match glob -result {*no frequency*}

test frequency-errors-none {no frequencies fail} -body {
    startup::frequency_errors {} 2.4e9
} -returnCodes error -match glob -result {*no frequencies*}

test calibration-worst {the worst error keeps its sign in both orders} -body {
    list [startup::calibration_worst {3e-6 5e-6} {0.002 -0.005} 2.55e-6 16e-6] \
        [startup::calibration_worst {3e-6 5e-6} {-0.005 0.002} 2.55e-6 16e-6] \
        [startup::calibration_worst {3e-6 5e-6} {0.005 -0.002} 2.55e-6 16e-6]
} -result {-0.005 -0.005 0.005}

test calibration-worst-window {the first count is inside the window and a time past calibration is not} -body {
    startup::calibration_worst [list [startup::search_delay] 4e-6 18e-6] {-0.016 0.003 0.05} [startup::search_delay] 16e-6
} -result -0.016

test calibration-worst-empty {a window without times fails} -body {
    startup::calibration_worst {18e-6} {0.001} 2.55e-6 16e-6
} -returnCodes error -match glob -result {*no time lies*}

test calibration-worst-uneven {unequal lists fail} -body {
    startup::calibration_worst {3e-6 5e-6} {0.001} 2.55e-6 16e-6
} -returnCodes error -match glob -result {*2 times and 1 errors*}

test calibration-worst-garbled {an error that is no number fails} -body {
    startup::calibration_worst {3e-6} {{}} 2.55e-6 16e-6
} -returnCodes error -match glob -result {*no time and error*}

cleanupTests
