# Known-answer tests of the pump bench's stimulus and its figures for one code
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pump.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Run of one code in which every cycle carries a charge of gain times its lag less the lock
# point, as a 1 ns pulse 1 ns after its edge; vctrl ramps by a drift and carries a 100 MHz
# tone; the pump draws a steady 200 uA
proc synthetic_run {lag lockPoint gain drift tone {columns {time v(vctrl) i(vprobe) i(vdd_pump)}}} {
    global steps firstEdge period
    set stop [expr {[run_stop] + 1e-9}]
    set table [dict create]
    for {set index 0} {$index * 50e-12 <= $stop} {incr index} {
        set t [expr {$index * 50e-12}]
        set cycle [expr {int(round(($t - $firstEdge) / $period))}]
        set inside [expr {$t - $firstEdge - $cycle * $period}]
        set current 0.0
        if {$cycle >= 0 && $cycle < [llength $steps] && $inside > 1e-9 - 1e-13 && $inside < 2e-9 - 1e-13} {
            set current [expr {$gain * ($lag + [lindex $steps $cycle] - $lockPoint) / 1e-9}]
        }
        set row [dict create time $t \
            v(vctrl) [expr {0.86 + $drift * $t + $tone * sin(2 * acos(-1) * 100e6 * $t)}] \
            i(vprobe) $current i(vdd_pump) -200e-6]
        foreach name $columns {
            dict lappend table $name [dict get $row $name]
        }
    }
    return $table
}

test divider-points {div rises at the lag and its step, early on the low step and late on the high one, and falls with ref} -body {
    set points [divider_points 0.42e-9 $steps H]
    list [lrange $points 0 1] [lrange $points 2 9] [lrange $points 34 35] [lrange $points 38 41] [lrange $points 50 51] [llength $points]
} -result {{0 0} {2.42e-09 0 2.47e-09 H 7e-09 H 7.05e-09 0} {4.202e-08 0} {4.7e-08 H 4.705e-08 0} {6.282e-08 0} 58}

test divider-lines {the altered div source takes the lag from lockv and the same steps, and falls with ref} -body {
    set lines [divider_lines $steps 1.8]
    list [lindex $lines 0] [lsearch -inline $lines "let rise4 *"] [lsearch -inline $lines "let rise6 *"] \
        [string range [lindex $lines end] 0 75] [regexp -all {\$&edge} [lindex $lines end]]
} -result {{let lag = $lockv} {let rise4 = 4.16e-08 + lag} {let rise6 = 6.24e-08 + lag} {alter @vdiv_source[pwl] = [ 0 0 $&edge0a 0 $&edge0b 1.8 7e-09 1.8 7.05e-09 0} 14}

test trim-bits {a code sets t0 to t3 with t0 as its LSB} -body {
    trim_lines 5 1.8
} -result {{alter vt0 dc = 1.8} {alter vt1 dc = 0} {alter vt2 dc = 1.8} {alter vt3 dc = 0}}

test code-groups {the groups hold every code once} -body {
    lsort -integer [concat {*}$codeGroups]
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test vcp-start {vcp starts below the lock voltage by more at a higher current} -body {
    list [format %.5f [vcp_start 0.865 80e-6 0.424e-9]] [format %.5f [vcp_start 0.865 155e-6 0.424e-9]]
} -result {0.86181 0.85882}

test run-stop {a run stops just past the step up's window} -body {
    run_stop
} -result 6.755e-08

test code-figures-known {a code's charges give its lock point, gain, drift, tone and power} -body {
    set figures [code_figures [synthetic_run 0.42e-9 0.45e-9 100e-6 2.0 300e-6] 0.42e-9 1.8]
    list [near [dict get $figures lock] 0.45e-9 1e-13] \
        [near [dict get $figures gain] 100e-6 1e-6] \
        [near [dict get $figures mean] -3e-15 0.05e-15] \
        [near [lindex [dict get $figures charges] 4] -43e-15 0.5e-15] \
        [near [dict get $figures low_half] 1.0 0.01] \
        [near [dict get $figures drift] 2.0 0.01] \
        [near [dict get $figures tone_b] 300e-6 15e-6] \
        [near [dict get $figures power] 360e-6 1e-9]
} -result {1 1 1 1 1 1 1 1}

test code-figures-falling {a charge that falls as div lags has no lock point} -body {
    code_figures [synthetic_run 0.42e-9 0.45e-9 -100e-6 0 0] 0.42e-9 1.8
} -returnCodes error -match glob -result {*never rises*}

test code-figures-missing {a run without the probe current fails} -body {
    code_figures [synthetic_run 0.42e-9 0.45e-9 100e-6 0 0 {time v(vctrl) i(vdd_pump)}] 0.42e-9 1.8
} -returnCodes error -match glob -result {*no column i(vprobe)*}

test code-figures-short {a run that stops before the step up fails} -body {
    set table [synthetic_run 0.42e-9 0.45e-9 100e-6 0 0]
    set times [dict get $table time]
    set last [lsearch -real -sorted -bisect $times 50e-9]
    code_figures [dict map {name column} $table {lrange $column 0 $last}] 0.42e-9 1.8
} -returnCodes error -match glob -result {*outside the record*}

# Band curves that rise 60 MHz/V and step 25 MHz a band, moved by an offset, for the band
# search without simulation; each point asked for is counted
proc model_frequency {band vctrl} {
    global modelOffset asked
    lappend asked $band/$vctrl
    return [expr {2.2e9 + $modelOffset + $band * 25e6 + 60e6 * $vctrl}]
}

proc plant::oscillator_curve {band {volts {}} {stop 15e-9}} {
    return [concat {*}[lmap vctrl $volts {list $vctrl [model_frequency $band $vctrl]}]]
}

rename measure_points simulated_points
proc measure_points {band volts} {
    global bandPoints
    foreach vctrl $volts {
        dict set bandPoints $band $vctrl [model_frequency $band $vctrl]
    }
}

test band-search-same {the band search picks the band and lock voltage of plant::preset_band} -body {
    set results {}
    foreach modelOffset {-52e6 -39e6 -80e6 -20e6} {
        set bandPoints [dict create]
        set fast [lock_band 2.4e9]
        set full [plant::preset_band 2.4e9 {0.45 0.80 1.15} 14e-9]
        lappend results [expr {[lindex $fast 0] == [lindex $full 0] && abs([lindex $fast 1] - [lindex $full 1]) < 1e-9}] [lindex $fast 0]
    }
    set results
} -result {1 8 1 8 1 9 1 7}

test band-search-points {a band that holds the target is measured at two points only} -body {
    set modelOffset -52e6
    set bandPoints [dict create]
    set asked {}
    lock_band 2.4e9
    lsort -unique $asked
} -result {8/0.80 8/1.15}

test band-point-unknown {a curve point other than the three fails} -body {
    band_curve 8 {0.80 0.60}
} -returnCodes error -match glob -result {*no curve point*}

cleanupTests
