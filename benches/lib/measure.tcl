# Waveform measurements shared by the benches

namespace eval measure {
    namespace export *
}

# Table written by ngspice's wrdata with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "measure: $path line $row has [llength $words] values, not $width"
        }
        set index 0
        foreach word $words {
            if {![string is double -strict $word]} {
                error "measure: $path line $row has a value that is no number: $word"
            }
            lset columns $index end+1 $word
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the waveform has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times at which values cross level, interpolated; edge is rise, fall or both
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall both}} {
        error "measure: edge must be rise, fall or both, not $edge"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: times and values differ in length"
    }
    set found {}
    set previousTime [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set present [expr {$value - $level}]
        set rising [expr {$previous < 0 && $present >= 0}]
        set falling [expr {$previous > 0 && $present <= 0}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set share [expr {$previous / ($previous - $present)}]
            lappend found [expr {$previousTime + $share * ($time - $previousTime)}]
        }
        set previousTime $time
        set previous $present
    }
    return $found
}

# Mean frequency of a list of like edges
proc measure::frequency {edges} {
    set count [llength $edges]
    if {$count < 3} {
        error "measure: $count edges are too few for a frequency"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "measure: edges are not in time order"
    }
    return [expr {($count - 1) / $span}]
}

proc measure::periods {edges} {
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# Phase of each later edge after each reference edge, in degrees from -180 to 180
proc measure::phases {reference later period} {
    if {[llength $reference] < 2 || [llength $later] < 2} {
        error "measure: too few edges for a phase"
    }
    set result {}
    set index 0
    set count [llength $later]
    foreach edge $reference {
        while {$index < $count && [lindex $later $index] < $edge} {
            incr index
        }
        if {$index >= $count} {
            break
        }
        set degrees [expr {360.0 * ([lindex $later $index] - $edge) / $period}]
        if {$degrees > 180.0} {
            set degrees [expr {$degrees - 360.0}]
        }
        lappend result $degrees
    }
    if {[llength $result] == 0} {
        error "measure: no later edge follows a reference edge"
    }
    return $result
}

# Quadrature error: distance of the mean I-to-Q phase from Q lagging I by 90 degrees.
# Q leading I is a 180 degree error, because the Q edges must centre the strobe after I.
proc measure::iq_error {iEdges qEdges period} {
    set phases [phases $iEdges $qEdges $period]
    return [expr {abs([mean $phases] - 90.0)}]
}

# Differential peak-to-peak swing of two nodes between two times
proc measure::swing {times plus minus start stop} {
    if {[llength $plus] != [llength $minus]} {
        error "measure: the two sides of a swing differ in length"
    }
    set difference [lmap high $plus low $minus {expr {$high - $low}}]
    lassign [window $times $difference $start $stop] -> values
    return [peak_to_peak $values]
}

# First time a signal's magnitude reaches a level, or "" where it never does
proc measure::first_reach {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: a reach time needs two or more samples of equal length"
    }
    if {$level <= 0} {
        error "measure: a reach time needs a positive level"
    }
    foreach time $times value $values {
        if {abs($value) >= $level} {
            return $time
        }
    }
    return ""
}

# High time as a share of the period, in percent, from matched rising and falling edges
proc measure::duty {rising falling} {
    if {[llength $rising] < 2 || [llength $falling] < 1} {
        error "measure: too few edges for a duty cycle"
    }
    set highs {}
    set index 0
    set count [llength $falling]
    foreach start [lrange $rising 0 end-1] next [lrange $rising 1 end] {
        while {$index < $count && [lindex $falling $index] <= $start} {
            incr index
        }
        if {$index >= $count || [lindex $falling $index] >= $next} {
            continue
        }
        lappend highs [expr {100.0 * ([lindex $falling $index] - $start) / ($next - $start)}]
    }
    if {[llength $highs] == 0} {
        error "measure: no falling edge lies between two rising edges"
    }
    return [mean $highs]
}

proc measure::ppm {frequency target} {
    if {$target == 0} {
        error "measure: a ppm error needs a target other than zero"
    }
    return [expr {1e6 * ($frequency - $target) / $target}]
}

# Gain of the tracking varactor, Hz/V, from two tuning points {vtrack frequency}. The
# integrator raises vtrack while vctrl sits above vlock, so a gain that is not positive would
# turn the tracking loop into positive feedback and fails.
proc measure::tracking_slope {lowVolts lowFrequency highVolts highFrequency} {
    foreach value [list $lowVolts $lowFrequency $highVolts $highFrequency] {
        if {![string is double -strict $value]} {
            error "measure: a tracking point holds \"$value\", which is no number"
        }
    }
    if {$highVolts <= $lowVolts} {
        error "measure: the tracking points need vtrack rising, not $lowVolts then $highVolts V"
    }
    set gain [expr {($highFrequency - $lowFrequency) / ($highVolts - $lowVolts)}]
    if {$gain <= 0} {
        error "measure: the tracking varactor's gain is [format %.4g $gain] Hz/V, not positive"
    }
    return $gain
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::peak_to_peak {values} {
    if {[llength $values] == 0} {
        error "measure: peak-to-peak of nothing"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Worst of a list: the largest, or with -lowest the smallest, and its position
proc measure::worst {values {which -highest}} {
    if {[llength $values] == 0} {
        error "measure: worst of nothing"
    }
    if {$which ni {-highest -lowest}} {
        error "measure: worst takes -highest or -lowest"
    }
    set position 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        if {($which eq "-highest" && $value > $best) || ($which eq "-lowest" && $value < $best)} {
            set best $value
            set position $index
        }
        incr index
    }
    return [list $best $position]
}

# Amplitude of the tone at frequency over the last whole periods of the record
proc measure::tone {times values frequency {periods 0}} {
    set end [lindex $times end]
    set available [expr {int(($end - [lindex $times 0]) * $frequency + 1e-9)}]
    if {$available < 1} {
        error "measure: the record is shorter than one period of $frequency Hz"
    }
    if {$periods <= 0 || $periods > $available} {
        set periods $available
    }
    set start [expr {$end - $periods / double($frequency)}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set previousTime {}
    foreach time $times value $values {
        if {$time < $start} {
            set previousTime $time
            set previousValue $value
            continue
        }
        if {$previousTime ne "" && $previousTime < $start} {
            # cut the first interval at the window's start
            set share [expr {($start - $previousTime) / ($time - $previousTime)}]
            set previousValue [expr {$previousValue + $share * ($value - $previousValue)}]
            set previousTime $start
        }
        if {$previousTime ne ""} {
            set step [expr {$time - $previousTime}]
            set cosine [expr {$cosine + 0.5 * $step * ($previousValue * cos($omega * $previousTime) + $value * cos($omega * $time))}]
            set sine [expr {$sine + 0.5 * $step * ($previousValue * sin($omega * $previousTime) + $value * sin($omega * $time))}]
        }
        set previousTime $time
        set previousValue $value
    }
    set span [expr {$end - $start}]
    return [expr {2.0 * hypot($cosine, $sine) / $span}]
}

# Sideband of a carrier frequency-modulated by a tone on its control voltage
proc measure::spur_dbc {amplitude kvco frequency} {
    if {$amplitude <= 0 || $kvco <= 0 || $frequency <= 0} {
        error "measure: a spur needs a positive amplitude, gain and frequency"
    }
    return [expr {20.0 * log10($kvco * $amplitude / (2.0 * $frequency))}]
}

# Rising edges of a clock between each pair of edges of a slower clock
proc measure::cycle_counts {fast slow} {
    if {[llength $slow] < 2} {
        error "measure: fewer than two slow edges"
    }
    set counts {}
    set index 0
    set count [llength $fast]
    foreach start [lrange $slow 0 end-1] stop [lrange $slow 1 end] {
        while {$index < $count && [lindex $fast $index] < $start} {
            incr index
        }
        set inside 0
        while {$index < $count && [lindex $fast $index] < $stop} {
            incr inside
            incr index
        }
        lappend counts $inside
    }
    return $counts
}

# Value of a sampled signal at a time, interpolated
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Samples of a signal between two times
proc measure::window {times values start stop} {
    set keptTimes {}
    set keptValues {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend keptTimes $time
            lappend keptValues $value
        }
    }
    if {[llength $keptTimes] < 2} {
        error "measure: the window $start to $stop holds fewer than two samples"
    }
    return [list $keptTimes $keptValues]
}

# Least-squares slope of y over x
proc measure::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: a slope needs two or more pairs"
    }
    set meanX [mean $xs]
    set meanY [mean $ys]
    set num 0.0
    set den 0.0
    foreach x $xs y $ys {
        set num [expr {$num + ($x - $meanX) * ($y - $meanY)}]
        set den [expr {$den + ($x - $meanX) ** 2}]
    }
    if {$den == 0} {
        error "measure: the x values of a slope are all equal"
    }
    return [expr {$num / $den}]
}

# Least overlap of neighbouring bands, in percent of the step between their centres.
# Each band is a pair {lowest highest}; the list may come in any order.
proc measure::band_overlap {bands} {
    if {[llength $bands] < 2} {
        error "measure: an overlap needs two or more bands"
    }
    foreach band $bands {
        if {[llength $band] != 2} {
            error "measure: a band is a pair of frequencies, not {$band}"
        }
    }
    set ordered [lsort -real -command {apply {{a b} {
        expr {[tcl::mathop::+ {*}$a] < [tcl::mathop::+ {*}$b] ? -1 : 1}
    }}} $bands]
    set least {}
    foreach lower [lrange $ordered 0 end-1] upper [lrange $ordered 1 end] {
        set step [expr {([tcl::mathop::+ {*}$upper] - [tcl::mathop::+ {*}$lower]) / 2.0}]
        if {$step <= 0} {
            error "measure: two bands share one centre"
        }
        set overlap [expr {100.0 * ([tcl::mathfunc::max {*}$lower] - [tcl::mathfunc::min {*}$upper]) / $step}]
        if {$least eq "" || $overlap < $least} {
            set least $overlap
        }
    }
    return $least
}

# Time average of a sampled signal between two times
proc measure::average {times values start stop} {
    if {$stop <= $start} {
        error "measure: an average needs a window that ends after it starts"
    }
    lassign [window $times $values $start $stop] windowTimes windowValues
    set area 0.0
    foreach t0 [lrange $windowTimes 0 end-1] t1 [lrange $windowTimes 1 end] v0 [lrange $windowValues 0 end-1] v1 [lrange $windowValues 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return [expr {$area / ([lindex $windowTimes end] - [lindex $windowTimes 0])}]
}

# Values less their least-squares straight line over time
proc measure::detrend {times values} {
    set gradient [slope $times $values]
    set meanTime [mean $times]
    set meanValue [mean $values]
    return [lmap time $times value $values {
        expr {$value - $meanValue - $gradient * ($time - $meanTime)}
    }]
}

# Where a least-squares line through the points crosses zero
proc measure::zero_of_fit {xs ys} {
    set gradient [slope $xs $ys]
    if {$gradient == 0} {
        error "measure: a flat fit never crosses zero"
    }
    return [expr {[mean $xs] - [mean $ys] / $gradient}]
}

# Frequency error in ppm and peak-to-peak time wander of an oscillator's phase, in cycles,
# over a window, against a target frequency. The wander keeps the window's frequency error.
proc measure::phase_window {times turns start stop target} {
    if {$target <= 0} {
        error "measure: a phase window needs a positive target frequency"
    }
    lassign [window $times $turns $start $stop] windowTimes windowTurns
    set first [lindex $windowTimes 0]
    set wander [lmap time $windowTimes turn $windowTurns {
        expr {($turn - [lindex $windowTurns 0]) / $target - ($time - $first)}
    }]
    return [list [ppm [slope $windowTimes $windowTurns] $target] [peak_to_peak $wander]]
}

# Time of each later edge less its nearest earlier-list edge, for pairs closer than limit;
# a later edge with no partner inside the limit is left out
proc measure::edge_offsets {later earlier limit} {
    if {[llength $later] == 0 || [llength $earlier] == 0} {
        error "measure: edge offsets need edges in both lists"
    }
    set earlier [lsort -real $earlier]
    set offsets {}
    foreach edge $later {
        set index [lsearch -real -sorted -bisect $earlier $edge]
        set best ""
        foreach candidate [list $index [expr {$index + 1}]] {
            if {$candidate < 0 || $candidate >= [llength $earlier]} {
                continue
            }
            set offset [expr {$edge - [lindex $earlier $candidate]}]
            if {$best eq "" || abs($offset) < abs($best)} {
                set best $offset
            }
        }
        if {abs($best) < $limit} {
            lappend offsets $best
        }
    }
    if {[llength $offsets] == 0} {
        error "measure: no edge pairs closer than $limit s"
    }
    return $offsets
}

# Integral of a sampled signal between two times, interpolated at both ends
proc measure::integral {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: an integral needs two or more samples of equal lists"
    }
    if {$stop <= $start} {
        error "measure: an integral needs a window that ends after it starts"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: the window $start to $stop lies outside the record"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $start || $t0 >= $stop || $t1 <= $t0} {
            continue
        }
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($b - $a) * ($va + $vb)}]
    }
    return $area
}

# Integrals over windows of one span, one from each start
proc measure::charges {times values starts span} {
    return [lmap start $starts {integral $times $values $start [expr {$start + $span}]}]
}

# Sample standard deviation
proc measure::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "measure: a deviation needs two or more values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Points {lag charge} averaged over equal lags and sorted by lag
proc measure::lag_curve {points} {
    if {[llength $points] < 2} {
        error "measure: a charge curve needs two or more points"
    }
    set sums [dict create]
    foreach point $points {
        if {[llength $point] != 2} {
            error "measure: a charge point is a pair {lag charge}, not {$point}"
        }
        lassign $point lag charge
        set key [format %.4e $lag]
        dict lappend sums $key $charge
    }
    set curve {}
    foreach key [lsort -real [dict keys $sums]] {
        lappend curve [list [expr {double($key)}] [mean [dict get $sums $key]]]
    }
    return $curve
}

# Lag at which the charge per cycle crosses zero going up, interpolated on the averaged curve
proc measure::charge_zero {points} {
    set curve [lag_curve $points]
    set found {}
    foreach lower [lrange $curve 0 end-1] upper [lrange $curve 1 end] {
        lassign $lower l0 q0
        lassign $upper l1 q1
        if {$q0 < 0 && $q1 >= 0} {
            lappend found [expr {$l0 + ($l1 - $l0) * (-$q0) / ($q1 - $q0)}]
        }
    }
    if {[llength $found] == 0} {
        error "measure: the charge never rises through zero over the lags"
    }
    if {[llength $found] > 1} {
        error "measure: the charge rises through zero [llength $found] times, at [join $found {, }]"
    }
    return [lindex $found 0]
}

# Charge against lag over lock +- swing: the fitted gain, the least and greatest gain of one
# step of the averaged curve, and the worst distance of a point from the fitted line in lag
proc measure::charge_curve {points lock swing step} {
    set low [expr {$lock - $swing}]
    set high [expr {$lock + $swing}]
    set lags {}
    set charges {}
    foreach point $points {
        lassign $point lag charge
        if {$lag >= $low - 0.5 * $step && $lag <= $high + 0.5 * $step} {
            lappend lags $lag
            lappend charges $charge
        }
    }
    set inside {}
    foreach point [lag_curve $points] {
        set lag [lindex $point 0]
        if {$lag >= $low - 0.5 * $step && $lag <= $high + 0.5 * $step} {
            lappend inside $point
        }
    }
    if {[llength $inside] < 3} {
        error "measure: fewer than three lags lie inside the swing"
    }
    if {[lindex $inside 0 0] > $low + $step || [lindex $inside end 0] < $high - $step} {
        error "measure: the lags do not cover the swing from $low to $high"
    }
    set gain [slope $lags $charges]
    if {$gain <= 0} {
        error "measure: the charge does not rise with lag"
    }
    set intercept [expr {[mean $charges] - $gain * [mean $lags]}]
    set steps {}
    foreach lower [lrange $inside 0 end-1] upper [lrange $inside 1 end] {
        lappend steps [expr {([lindex $upper 1] - [lindex $lower 1]) / ([lindex $upper 0] - [lindex $lower 0])}]
    }
    set residual 0.0
    foreach lag $lags charge $charges {
        set distance [expr {abs($charge - $intercept - $gain * $lag) / $gain}]
        set residual [expr {max($residual, $distance)}]
    }
    return [list $gain [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps] $residual]
}
