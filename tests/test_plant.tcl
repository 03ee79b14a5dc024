# Known-answer tests of the curve helpers that choose the band and the gain
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib plant.tcl]

set rising {0.40 2.400e9 0.85 2.430e9 1.30 2.445e9}
set falling {0.40 2.445e9 0.85 2.430e9 1.30 2.400e9}

test voltage-rising {a frequency inside a rising curve gives its voltage} -body {
    format %.4f [plant::voltage_for $rising 2.415e9]
} -result 0.6250

test voltage-falling {the same on a falling curve, from the other end} -body {
    format %.4f [plant::voltage_for $falling 2.415e9]
} -result 1.0750

test voltage-outside {a frequency outside the curve gives nothing} -body {
    list [plant::voltage_for $rising 2.39e9] [plant::voltage_for $rising 2.45e9]
} -result {{} {}}

test slope-segments {the local slope comes from the segment that holds the voltage, not the chord} -body {
    list [format %.1f [expr {[plant::slope_at $rising 0.6] / 1e6}]] [format %.1f [expr {[plant::slope_at $rising 1.0] / 1e6}]] [format %.1f [expr {[plant::slope_at $falling 1.0] / 1e6}]]
} -result {66.7 33.3 -66.7}

test slope-outside {a voltage outside the curve fails} -body {
    plant::slope_at $rising 1.4
} -returnCodes error -match glob -result {*outside*}

test preset-bits {a preset code drives pre0 to pre3 with pre0 as its LSB} -body {
    regexp -all -inline {vpre[0-3] \S+ 0 dc \S+} [plant::preset_bits 9]
} -result {{vpre0 pre0_source 0 dc {vdd}} {vpre1 pre1_source 0 dc 0} {vpre2 pre2_source 0 dc 0} {vpre3 pre3_source 0 dc {vdd}}}

test preset-code-line {a straight curve gives the code of the target's voltage, in either half} -body {
    set line {0.40 2.400e9 1.30 2.445e9}
    list [plant::preset_code $line 2.420e9] [plant::preset_code $line 2.435e9]
} -result {7 13}

test preset-code-half {a bent curve is read within the half that holds the target, not along the chord} -body {
    plant::preset_code $rising 2.415e9
} -result 4

test preset-code-ends {targets below and above the counted reach take the end codes} -body {
    set line {0.40 2.400e9 1.30 2.445e9}
    list [plant::preset_code $line 2.3e9] [plant::preset_code $line 2.5e9]
} -result {0 15}

test preset-code-falling {a curve that does not rise fails} -body {
    plant::preset_code $falling 2.42e9
} -returnCodes error -match glob -result {*does not rise*}

test frequency-outside {a voltage outside the curve fails} -body {
    plant::frequency_at $rising 0.3
} -returnCodes error -match glob -result {*outside*}

cleanupTests
