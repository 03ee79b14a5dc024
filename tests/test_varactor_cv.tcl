# Known-answer tests of the varactor C(V) figures
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches varactor_cv.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A made-up segment: 60 fF plus a tanh step of height fF, centred at place V, 0.1 V wide
proc segment {place height} {
    set volts {}
    set caps {}
    for {set k 0} {$k < 29} {incr k} {
        set v [expr {0.10 + 0.05 * $k}]
        lappend volts [format %.2f $v]
        lappend caps [expr {60.0 + 0.5 * $height * (1.0 - tanh(($v - $place) / 0.1))}]
    }
    return [list $volts $caps]
}

proc write_log {lines} {
    set path [makeFile {} run.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# cv lines of segments a and b at their places, the tracking varactor ten times a
proc log_lines {place_a place_b} {
    lassign [segment $place_a 40.0] volts caps_a
    lassign [segment $place_b 40.0] volts caps_b
    set lines {}
    foreach v $volts a $caps_a b $caps_b {
        lappend lines "cv $v $a $b [expr {1.5 * $a}] [expr {10.0 * $a}] 716.0"
    }
    lappend lines "mim_ff = 716.0" "cv done"
    return $lines
}

test step_place {the step is found at its centre} -body {
    lassign [segment 0.675 40.0] volts caps
    near [cv::step $volts $caps] 0.675 0.026
} -result 1

test step_steepest {of two falls the steeper one is the step, in either order} -body {
    set volts {0.1 0.2 0.3 0.4 0.5}
    list [cv::step $volts {100 90 60 55 50}] [cv::step $volts {100 95 90 60 55}]
} -result {0.25 0.35}

test step_rising {a curve that never falls has no step} -body {
    cv::step {0.1 0.2 0.3} {50 60 70}
} -returnCodes error -match glob -result {*never falls*}

test reach_window {the reach is the fall between 0.40 and 1.30 V, positive for a falling curve} -body {
    set volts {0.1 0.4 0.85 1.3 1.5}
    list [near [cv::reach $volts {100 100 80 60 60}] 40.0 1e-9] [near [cv::reach $volts {60 60 80 100 100}] -40.0 1e-9]
} -result {1 1}

test reach_between_points {the window ends are read between points} -body {
    near [cv::reach {0.3 0.5 1.2 1.4} {100 80 60 40}] 40.0 1e-9
} -result 1

test reach_outside {a sweep that misses the window fails} -body {
    cv::reach {0.5 1.0 1.5} {90 70 50}
} -returnCodes error -match glob -result {*outside*}

test figures_from_log {a run log gives both steps, their reaches and the MIM reading} -body {
    set figures [cv::figures [cv::curves [write_log [log_lines 0.675 1.125]]]]
    list [near [dict get $figures step_a_v] 0.675 0.026] [near [dict get $figures step_b_v] 1.125 0.026] \
        [expr {[dict get $figures reach_a_ff] > [dict get $figures reach_b_ff]}] \
        [near [dict get $figures reach_sum_ff] [expr {[dict get $figures reach_a_ff] + [dict get $figures reach_b_ff]}] 1e-9] \
        [near [dict get $figures mim_ff] 716.0 1e-9]
} -result {1 1 1 1 1}

test figures_swapped {segments swapped in the log swap their figures} -body {
    set figures [cv::figures [cv::curves [write_log [log_lines 1.125 0.675]]]]
    list [near [dict get $figures step_a_v] 1.125 0.026] [near [dict get $figures step_b_v] 0.675 0.026]
} -result {1 1}

test log_unfinished {a log without its last line fails} -body {
    cv::curves [write_log [lrange [log_lines 0.675 1.125] 0 end-1]]
} -returnCodes error -match glob -result {*stopped*}

test log_garbled {a garbled number fails} -body {
    set lines [log_lines 0.675 1.125]
    lset lines 3 "cv 0.25 12x.5 160.0 240.0 1200.0 716.0"
    cv::curves [write_log $lines]
} -returnCodes error -match glob -result {*garbled*}

test log_short_line {a line with a column missing fails} -body {
    set lines [log_lines 0.675 1.125]
    lset lines 3 "cv 0.25 150.0 160.0 240.0 716.0"
    cv::curves [write_log $lines]
} -returnCodes error -match glob -result {*needs 6 numbers*}

test log_missing {a missing log fails} -body {
    cv::curves [file join [temporaryDirectory] nothing run.log]
} -returnCodes error -match glob -result {*no such file*}

# The deck's own readings on a stand-in of fixed capacitors, one value a branch
proc stand_in_curves {} {
    global root
    set text [read [set channel [open [file join $root benches varactor_cv.sp]]]][close $channel]
    set control [string range $text [string first ".control" $text] [expr {[string first ".endc" $text] + 4}]]
    set netlist [join {
        "vctl vctrl 0 0.85"
        "va pa 0 dc 0 ac 1"
        "ca pa 0 100f"
        "vb pb 0 dc 0 ac 1"
        "cb pb 0 200f"
        "vg pg 0 dc 0.9 ac 1"
        "cg pg 0 50f"
        "vt pt 0 dc 0 ac 1"
        "ct pt 0 1p"
        "vm pm 0 dc 0 ac 1"
        "cm pm 0 716f"
    } \n]
    set path [makeFile "stand-in for varactor_cv.sp\n$netlist\n$control\n.end" stand_in.sp]
    catch {exec ngspice -b $path 2>@1} output
    return [cv::curves [makeFile $output stand_in.log]]
}

test deck_readings {the deck reads each fixed capacitor in fF, positive, in its own column} -body {
    set curves [stand_in_curves]
    set result {}
    foreach branch {a b gate track mim} expected {100 200 50 1000 716} {
        set caps [dict get $curves $branch]
        lappend result [expr {[near [lindex $caps 0] $expected 0.01] && [near [lindex $caps end] $expected 0.01]}]
    }
    lappend result [llength [dict get $curves volts]] [lindex [dict get $curves volts] 0] [lindex [dict get $curves volts] end]
} -result {1 1 1 1 1 29 0.1 1.5}

cleanupTests
