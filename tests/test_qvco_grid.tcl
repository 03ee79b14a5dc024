# Known-answer tests of the QVCO grid's figures
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches qvco_grid.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Points of a made-up QVCO: band k spans 2.2 GHz + k x 30 MHz to 45 MHz above, bands 0, 8
# and 15 rise at 50 MHz/V except between 0.70 and 1.00 V, where they rise at slope MHz/V
proc made_up {{slope 20.0} {swing 2.0} {dead {}}} {
    set points [dict create]
    for {set band 0} {$band < 16} {incr band} {
        set low [expr {2.2e9 + $band * 30e6}]
        dict set points [list $band 0.40 0.85] [list $low $low $swing]
        dict set points [list $band 1.30 0.85] [list [expr {$low + 45e6}] [expr {$low + 45e6}] $swing]
    }
    foreach band {0 8 15} {
        set low [expr {2.2e9 + $band * 30e6}]
        foreach vctrl {0.70 1.00} {
            set f [expr {$low + 50e6 * ($vctrl - 0.40)}]
            if {$vctrl >= 1.00} {
                set f [expr {$f - (50.0 - $slope) * 1e6 * 0.30}]
            }
            dict set points [list $band [format %.2f $vctrl] 0.85] [list $f $f $swing]
        }
    }
    set centre [expr {2.2e9 + 240e6 + 50e6 * 0.45}]
    dict set points {8 0.85 0.85} [list $centre $centre $swing]
    dict set points {8 0.85 0.35} [list [expr {0.96 * $centre}] [expr {0.96 * $centre}] $swing]
    dict set points {8 0.85 1.35} [list [expr {1.05 * $centre}] [expr {1.05 * $centre}] $swing]
    foreach key $dead {
        dict set points $key [list 0 0 0.01]
    }
    return $points
}

proc write_log {lines} {
    set path [makeFile {} run.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test range_and_overlap {ends and overlap of evenly stepped bands} -body {
    set figures [grid::figures [made_up]]
    list [near [dict get $figures f_low_ghz] 2.2 1e-9] [near [dict get $figures f_high_ghz] 2.695 1e-9] \
        [near [dict get $figures overlap_pct] 50.0 1e-6] [dict get $figures dead]
} -result {1 1 1 0}

test least_gain {the flat segment is the least local gain, and a falling one is negative} -body {
    set rising [grid::figures [made_up 20.0]]
    set falling [grid::figures [made_up -10.0]]
    list [near [dict get $rising gain_b8_min] 20.0 1e-6] [near [dict get $falling gain_b15_min] -10.0 1e-6]
} -result {1 1}

test least_gain_order {the least gain is found wherever it lies} -body {
    set points [made_up 40.0]
    # flatten the last segment of band 0, which is then the least
    dict set points {0 1.30 0.85} [list 2.228e9 2.228e9 2.0]
    set figures [grid::figures $points]
    near [dict get $figures gain_b0_min] [expr {1.0 / 0.30}] 1e-6
} -result 1

test tracking {tracking reach each way and its gain} -body {
    set figures [grid::figures [made_up]]
    set centre [expr {(2.2e9 + 240e6 + 50e6 * 0.45) / 1e9}]
    list [near [dict get $figures track_down_pct] -4.0 1e-6] [near [dict get $figures track_up_pct] 5.0 1e-6] \
        [near [dict get $figures track_gain_mhz_per_v] [expr {0.09 * $centre * 1e3}] 1e-3] \
        [near [dict get $figures f_b8_ghz] $centre 1e-9]
} -result {1 1 1 1}

test swing_and_dead {a band end that does not start counts as dead and empties the range figures} -body {
    set figures [grid::figures [made_up 20.0 1.8 {{3 0.40 0.85}}]]
    list [dict get $figures dead] [near [dict get $figures swing_min_v] 0.01 1e-9] [dict get $figures overlap_pct] \
        [near [dict get $figures f_low_ghz] 2.2 1e-9]
} -result {1 1 {} 1}

test not_started {a tank that rings under 0.2 V counts as dead although it gives a frequency} -body {
    set points [made_up]
    dict set points {15 1.30 0.85} [list 2.7e9 2.7e9 0.05]
    set figures [grid::figures $points]
    list [dict get $figures dead] [near [dict get $figures f_high_ghz] 2.665 1e-9] [dict get $figures overlap_pct]
} -result {1 1 {}}

test points_read {a log's point lines are read by band and voltages} -body {
    set path [write_log {"point 0 8 0.85 0.35 2.3e+09 2.31e+09 2.1" "noise" "point 1 8 0.85 1.35 2.5E+09 2.51E+09 2.2" "points done"}]
    set points [grid::points $path]
    list [dict size $points] [near [grid::frequency $points 8 0.85 1.35] 2.51e9 1.0] [near [grid::frequency $points 8 0.85 0.35] 2.31e9 1.0]
} -result {2 1 1}

test points_stopped {a log that stops before its last point fails} -body {
    grid::points [write_log {"point 0 8 0.85 0.35 2.3e+09 2.31e+09 2.1"}]
} -returnCodes error -match glob -result "*stopped before its last point*"

test points_garbled {a garbled point line fails} -body {
    grid::points [write_log {"point 0 8 0.85 0.35 2.3e+09 nan 2.1" "points done"}]
} -returnCodes error -match glob -result "*garbled*"

test points_missing {a missing log fails} -body {
    grid::points [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result "*no such file*"

test missing_point {a figure that needs a point the log lacks fails} -body {
    set points [made_up]
    dict unset points {8 0.85 1.35}
    grid::figures $points
} -returnCodes error -match glob -result "*no point for band 8*"

test corners_read {corner names come from the configuration, and none is an error} -body {
    set path [makeFile {} grid.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt_low\"\n\[\[bench\]\]\nname = \"qvco_ends\"\n\[\[corner\]\]\nname = \"fs_high\""
    close $channel
    set names [grid::corners $path]
    set channel [open $path w]
    puts $channel "\[\[bench\]\]\nname = \"qvco_ends\""
    close $channel
    list $names [catch {grid::corners $path}]
} -result {{tt_low fs_high} 1}

cleanupTests
