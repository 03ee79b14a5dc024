# Block measurements at one corner that the phase-domain model is fitted to

source [file join [file dirname [info script]] plant.tcl]
source [file join [file dirname [info script]] startup.tcl]

namespace eval blocks {
    # the middle band along the window, the end bands at its ends and middle
    variable curvePoints {8 {0.40 0.625 0.85 1.075 1.30} 0 {0.40 0.85 1.30} 15 {0.40 0.85 1.30}}
    # times after enable at which the QVCO is held as the start-up leaves it, the first count
    # first and the last past the calibration's end
    variable startupTimes {2.55e-6 3.5e-6 6.5e-6 18e-6}
    variable middleBand 8
    variable tuneStop 14e-9
    variable tuneFrom 7e-9
    variable supplyStep 0.01
    # vtrack at the ends of its range, for the tracking varactor's gain
    variable trackEnds {0.35 1.35}
    # tuning points whose ngspice runs go side by side, one thread each
    variable tuneWidth 4
    variable kicks 20
    variable kickSpacing 6
    variable kickCharge 40e-15
    variable biasPoints 8
    variable pumpVolts {0.45 0.85 1.25}
    variable chargeVolts 0.85
    variable chargeCode 8
    variable chargeLags {-1.0 -0.5 -0.2 0.0 0.2 0.4 0.5 0.6 0.8 1.1 1.5}
    variable warmCycles 2
    # the divider's output wire, the node capacitance of its kT/C estimate
    variable dividerLoad 10e-15
}

# Numbers and lists as JSON


# Clock figures of a run from a time to its end
proc blocks::figures_after {path start} {
    set table [measure::read_table $path]
    return [plant::clock_figures $table $start [lindex [measure::column $table time] end]]
}
proc blocks::json_number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "blocks: $value is no finite number"
    }
    return [format %.10g $value]
}

proc blocks::json_list {values} {
    return "\[[join [lmap value $values {json_number $value}] {, }]\]"
}

proc blocks::json_object {pairs} {
    set items {}
    foreach {key value} $pairs {
        lappend items "\"$key\": $value"
    }
    return "{[join $items {, }]}"
}

# The start-up error table (a dict of times after enable and relative errors) as the model reads it
proc blocks::startup_error_json {table} {
    foreach key {times errors} {
        if {![dict exists $table $key]} {
            error "blocks: the start-up error table has no $key"
        }
    }
    set times [dict get $table times]
    set errors [dict get $table errors]
    if {[llength $times] < 2 || [llength $times] != [llength $errors]} {
        error "blocks: the start-up error table needs two or more times, each with its error"
    }
    return [json_object [list time_s [json_list $times] relative [json_list $errors]]]
}

# Oscillator decks

# The bench oscillator with a probe source between the regulator and the QVCO's supply
proc blocks::oscillator {band vctrl {kick 1}} {
    set text [plant::oscillator $band $vctrl $kick]
    set original "xldo vdd 0 ldo_en vref ib_ldo vdd_vco ldo"
    if {[string first $original $text] < 0} {
        error "blocks: the bench oscillator no longer holds its regulator line"
    }
    return [string map [list $original "xldo vdd 0 ldo_en vref ib_ldo vdd_ldo ldo\n* probe for the supply gain\nvpush vdd_ldo vdd_vco dc 0"] $text]
}

# A restart from plant::restart starts the deck from a running node state
proc blocks::oscillator_deck {title band vctrl control {restart {}}} {
    set start {}
    if {[llength $restart] > 0} {
        set start [list [dict get $restart ic]]
        set control [concat [dict get $restart alters] $control]
    }
    return [join [list \
        [bench::preamble $title] \
        [plant::kit_cells [bench::env SIGNOFF_DIR]] \
        ".include \"$bench::root/spice/coil.spice\"" \
        [oscillator $band $vctrl [expr {[llength $restart] == 0}]] \
        {*}$start \
        ".control" "set wr_singlescale" "set wr_vecnames" {*}$control ".endc" ".end"] \n]
}

# f(band, vctrl) at the curve points, and the middle band with its supply raised. A 400 ns
# state run at the middle point settles the regulator and the varactor bias. Every point
# starts from its node state twice: a first 6 ns run finds the varactor bias nodes' offsets,
# and the reading run starts with them removed. Each point is read over tuneFrom to its end,
# and its change between the halves of that window is printed.
# Returns a dict: curves {band {vctrl frequency ...}}, supply_gain in Hz/V, drift in ppm (the
# middle point's change).
proc blocks::tuning {} {
    variable curvePoints
    variable middleBand
    variable supplyStep
    variable trackEnds
    variable tuneWidth
    set start [tuning_state tune_state]
    set runs {}
    foreach {band volts} $curvePoints {
        foreach vctrl $volts {
            lappend runs tune_${band}_$vctrl $band $vctrl 0
        }
    }
    lappend runs pushed $middleBand 0.85 $supplyStep
    set points [lmap {run band vctrl push} $runs {list $run $band $vctrl $push {} {} {}}]
    foreach vtrack $trackEnds {
        lappend points [list tune_track_$vtrack $middleBand 0.85 0 [list "alter vvtrack dc = $vtrack"] {} \
            [list vtrack $vtrack vtrack_source $vtrack]]
    }
    tuning_points $start $points $tuneWidth

    set frequencies [dict create]
    set changes {}
    foreach {run band vctrl push} $runs {
        lassign [tuning_reading $run] frequency change
        dict set frequencies $run $frequency
        dict set frequencies $run,change $change
        lappend changes [expr {abs($change)}]
    }
    bench::figure tuning_change_ppm [lindex [measure::worst $changes] 0] %.2f

    set curves [dict create]
    foreach {band volts} $curvePoints {
        dict set curves $band [concat {*}[lmap vctrl $volts {list $vctrl [dict get $frequencies tune_${band}_$vctrl]}]]
    }
    set plain [dict get $frequencies tune_${middleBand}_0.85]
    set pushed [dict get $frequencies pushed]
    return [dict create curves $curves supply_gain [expr {($pushed - $plain) / $supplyStep}] \
        drift [dict get $frequencies tune_${middleBand}_0.85,change] tracking_gain [tracking_gain {*}$trackEnds]]
}

# Gain of the tracking varactor at the middle point, from the two tuning points with vtrack at
# the ends of its range (tune_track_LOW and tune_track_HIGH, run with the others). The port's
# source moves with it, so those runs start where it holds them.
proc blocks::tracking_gain {low high} {
    set readings {}
    foreach vtrack [list $low $high] {
        lappend readings $vtrack [lindex [tuning_reading tune_track_$vtrack] 0]
    }
    set gain [measure::tracking_slope {*}$readings]
    bench::note [format "tracking varactor: %.3f MHz/V over vtrack %.2f to %.2f V" [expr {$gain / 1e6}] $low $high]
    return $gain
}

# The state run at the middle point that every tuning point restarts from, with control lines
# such as options before its transient. Returns a dict: state (its snapshot), supply and
# vbias (their levels at the operating point).
proc blocks::tuning_state {name {stop 400e-9} {step 8p} {options {}}} {
    variable middleBand
    set folder [bench::env SIGNOFF_DIR]
    set coils {l.xcoil_i.lseries#branch l.xcoil_q.lseries#branch}
    bench::run $name [oscillator_deck "Kutiq tuning state, $name" $middleBand 0.85 [list {*}$options \
        "tran $step $stop" "wrdata $name.txt v(ip) v(in) v(vdd_vco) v(xvco.vbias) [join $coils]" "wrnodev $name.ic"]]
    set table [measure::read_table [file join $folder $name.txt]]
    return [dict create state [plant::snapshot $name $middleBand 0.85] \
        supply [lindex [measure::column $table v(vdd_vco)] 0] \
        vbias [lindex [measure::column $table v(xvco.vbias)] 0]]
}

# One part of a state run at coarse steps, from the operating point or from a restart, with a
# trtol or none
proc blocks::state_part {band vctrl part stop step tolerance restart} {
    set coils {l.xcoil_i.lseries#branch l.xcoil_q.lseries#branch}
    set control [expr {$tolerance eq "" ? {} : [list "option trtol=$tolerance"]}]
    set uic [expr {[llength $restart] > 0 ? " uic" : ""}]
    lappend control "tran $step $stop$uic" "wrdata $part.txt v(ip) v(in) v(vdd_vco) v(xvco.vbias) [join $coils]" "wrnodev $part.ic"
    bench::run $part [oscillator_deck "Kutiq tuning state, $part" $band $vctrl $control $restart]
}

# One tuning point restarted from a tuning state, with the supply pushed behind the regulator
# by push. Alters and targets {node value ...} add sources to set and nodes to recentre, and
# moves {node value ...} puts nodes of the state at new levels before the first run.
proc blocks::tuning_point {start run band vctrl push {alters {}} {targets {}} {moves {}}} {
    tuning_points $start [list [list $run $band $vctrl $push $alters $targets $moves]] 1
}

# Tuning points {run band vctrl push alters targets moves} from one tuning state: the first
# runs side by side, then, each recentred on its own first run, the main runs, at most width
# ngspice runs at a time. No point reads another's run.
proc blocks::tuning_points {start points width} {
    variable tuneStop
    set coils {l.xcoil_i.lseries#branch l.xcoil_q.lseries#branch}
    set vbias [dict get $start vbias]
    set firsts {}
    set plans {}
    foreach point $points {
        lassign $point run band vctrl push alters targets moves
        set state [dict get $start state]
        dict for {node value} $moves {
            dict set state nodes $node $value
        }
        set alters [concat [list [plant::alter_band $band] "alter vvctrl dc = $vctrl" "alter vpush dc = $push"] $alters]
        set probes [concat [plant::bias_probes] [lmap node [dict keys $targets] {string cat v( $node )}]]
        lappend firsts ${run}_first [oscillator_deck "Kutiq tuning, ${run} first run" $band $vctrl [concat $alters [list \
            "tran 8p 6e-9 uic" "wrdata ${run}_first.txt v(ip) v(in) [join $probes] [join $coils]" "wrnodev ${run}_first.ic"]] \
            [plant::restart $state $band $vctrl 0 $push]]
        foreach node $plant::biasNodes {
            dict set targets $node [expr {$node eq "vctrl" ? $vctrl : $vbias}]
        }
        lappend plans $run $band $vctrl $alters $targets
    }
    bench::pool $firsts $width
    set mains {}
    foreach {run band vctrl alters targets} $plans {
        set recentred [plant::recentre ${run}_first $band $vctrl $targets]
        lappend mains $run [oscillator_deck "Kutiq tuning, $run" $band $vctrl [concat $alters [list \
            "tran 8p $tuneStop uic" "wrdata $run.txt v(clk_i_p) v(clk_q_p) v(clk_i_n) v(ip) v(in) v(qp) v(qn)"]] \
            [plant::restart $recentred $band $vctrl]]
    }
    bench::pool $mains $width
}

# Frequency of a tuning point over tuneFrom to its end, and its change in ppm between the
# halves of that window, {frequency change}
proc blocks::tuning_reading {run} {
    variable tuneStop
    variable tuneFrom
    set path [file join [bench::env SIGNOFF_DIR] $run.txt]
    set frequency [dict get [figures_after $path $tuneFrom] frequency]
    lassign [plant::two_windows $path [expr {($tuneStop - $tuneFrom) / 2.0}]] earlier later
    foreach reading [list $frequency [dict get $earlier frequency] [dict get $later frequency]] {
        if {$reading eq ""} {
            error "blocks: $run gives no frequency over $tuneFrom s to its end"
        }
    }
    set change [measure::ppm [dict get $later frequency] [dict get $earlier frequency]]
    bench::note [format "tuning %s: %.5f GHz, %+.2f ppm between the halves of its window" $run [expr {$frequency / 1e9}] $change]
    return [list $frequency $change]
}

# Rising zero crossings of the I tank
proc blocks::tank_edges {table} {
    set times [measure::column $table time]
    set difference [lmap p [measure::column $table v(ip)] n [measure::column $table v(in)] {expr {$p - $n}}]
    return [measure::crossings $times $difference 0.0 rise]
}

# Kick times: a spacing of whole cycles plus a share of one, so the kicks sweep the cycle
proc blocks::kick_times {start period} {
    variable kicks
    variable kickSpacing
    set times {}
    for {set index 0} {$index < $kicks} {incr index} {
        lappend times [expr {$start + $index * ($kickSpacing + 1.0 / $kicks) * $period}]
    }
    return $times
}

# Triangle-topped pulse of 15 ps effective width at each kick time
proc blocks::kick_source {times charge} {
    set current [expr {$charge / 15e-12}]
    set points {0 0}
    foreach time $times {
        lappend points [expr {$time - 10e-12}] 0 [expr {$time - 5e-12}] $current \
            [expr {$time + 5e-12}] $current [expr {$time + 10e-12}] 0
    }
    return "ikick in ip pwl([join $points { }])"
}

# Least-squares fit of edge times t = a + b n + c n^2 + shift (n past the kick); returns
# {shift period}. The quadratic takes up the tank's own drift around the kick.
proc blocks::step_fit {numbers times kick} {
    set rows {}
    foreach n $numbers t $times {
        lappend rows [list 1.0 $n [expr {$n * $n}] [expr {$n > $kick ? 1.0 : 0.0}] $t]
    }
    if {[llength $rows] < 6} {
        error "blocks: a kick needs six or more edges around it, not [llength $rows]"
    }
    # normal equations, solved by Gauss-Jordan with pivoting
    set size 4
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            set matrix($i,$j) $sum
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$column)) < 1e-300} {
            error "blocks: the edges around a kick do not fix its shift"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$matrix($i,$column) / $matrix($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }
    set shift [expr {$matrix(3,$size) / $matrix(3,3)}]
    set slope [expr {$matrix(1,$size) / $matrix(1,1)}]
    set curve [expr {$matrix(2,$size) / $matrix(2,2)}]
    return [list $shift [expr {$slope + 2 * $curve * $kick}]]
}

# Phase shift left by each kick, from the tank's edges on both sides of it. Returns
# {phase shift ...}: the phase of each kick after the tank's rising zero crossing, in
# radians, and the phase it left per coulomb, positive where the kick advanced the tank.
# The edges within two cycles after a kick are left out while the amplitude recovers.
proc blocks::isf_points {edges kickTimes charge} {
    variable kickSpacing
    if {[llength $edges] < 10} {
        error "blocks: too few tank edges for the sensitivity"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set result {}
    set previous [expr {[lindex $kickTimes 0] - $kickSpacing * $period}]
    foreach kick $kickTimes next [concat [lrange $kickTimes 1 end] [expr {[lindex $kickTimes end] + $kickSpacing * $period}]] {
        set last [lsearch -real -sorted -bisect $edges $kick]
        if {$last < 0} {
            error "blocks: a kick comes before the first tank edge"
        }
        set numbers {}
        set times {}
        set index 0
        foreach edge $edges {
            set before [expr {$edge > $previous + 2.5 * $period && $edge < $kick}]
            set after [expr {$edge > $kick + 2.5 * $period && $edge < $next}]
            if {$before || $after} {
                lappend numbers [expr {$index - $last}]
                lappend times [expr {$edge - [lindex $edges $last]}]
            }
            incr index
        }
        lassign [step_fit $numbers $times 0.5] shift local
        set phase [expr {2 * acos(-1) * ($kick - [lindex $edges $last]) / $local}]
        lappend result $phase [expr {-2 * acos(-1) * $shift / $local / $charge}]
        set previous $kick
    }
    return $result
}

# Sensitivity from one kicked run, and the tank's bias points over the cycle before the
# first kick. Returns a dict: phases, shifts, frequency, points (each {phase ip in qp qn}).
proc blocks::sensitivity {period} {
    variable middleBand
    variable kickSpacing
    variable kickCharge
    variable biasPoints
    variable tuneFrom
    set folder [bench::env SIGNOFF_DIR]
    set kickTimes [kick_times [expr {$tuneFrom + 1e-9}] $period]
    set stop [expr {[lindex $kickTimes end] + ($kickSpacing + 1) * $period}]
    set control [list "tran 2p $stop 0 5p" "wrdata kicked.txt v(ip) v(in) v(qp) v(qn)"]
    set deck [oscillator_deck "Kutiq model bench, tank sensitivity" $middleBand 0.85 $control]
    set deck [string map [list "\n.control\n" "\n* charge kicks across the I tank\n[kick_source $kickTimes $kickCharge]\n.control\n"] $deck]
    bench::run kicked $deck
    set table [measure::read_table [file join $folder kicked.txt]]
    set edges [tank_edges $table]
    set points [isf_points $edges $kickTimes $kickCharge]

    set times [measure::column $table time]
    set first [lsearch -real -sorted -bisect $edges [lindex $kickTimes 0]]
    set start [lindex $edges $first-1]
    set cycle [expr {[lindex $edges $first] - $start}]
    set bias {}
    for {set index 0} {$index < $biasPoints} {incr index} {
        set time [expr {$start + $index * $cycle / $biasPoints}]
        set row [list [expr {2 * acos(-1) * $index / $biasPoints}]]
        foreach node {ip in qp qn} {
            lappend row [measure::value_at $times [measure::column $table v($node)] $time]
        }
        lappend bias $row
    }
    set phases {}
    set shifts {}
    foreach {phase shift} $points {
        lappend phases $phase
        lappend shifts $shift
    }
    return [dict create phases $phases shifts $shifts frequency [expr {1.0 / $cycle}] points $bias]
}

# Tank current noise with the tank nodes held at each bias point, and the regulator's output
# noise at the first. The coils stay out: the tank's own loss is added from its values.
# Returns a dict: grid, tank {spectrum ...} in A^2/Hz, carrier {value ...}, ldo spectrum in V^2/Hz.
proc blocks::tank_noise {points carrier} {
    variable middleBand
    set folder [bench::env SIGNOFF_DIR]
    set text [oscillator $middleBand 0.85]
    foreach line [split $text \n] {
        if {[regexp {^(xcoil_|\.ic )} $line]} {
            set text [string map [list "$line\n" ""] $text]
        }
    }
    lassign [lindex $points 0] phase ip in qp qn
    set control {}
    set index 0
    foreach point $points {
        lassign $point phase ip in qp qn
        incr index
        lappend control "alter vhold_ip dc = $ip" "alter vhold_in dc = $in" "alter vhold_qp dc = $qp" "alter vhold_qn dc = $qn"
        lappend control {*}[noise_lines tank_noise vhold_ip tank_$index [concat [tank_grid] $carrier]]
    }
    lassign [lindex $points 0] phase ip in qp qn
    lappend control "alter vhold_ip dc = $ip" "alter vhold_in dc = $in" "alter vhold_qp dc = $qp" "alter vhold_qn dc = $qn"
    lappend control {*}[noise_lines vdd_vco vdd ldo]
    set deck [join [list \
        [bench::preamble "Kutiq model bench, tank and regulator noise"] \
        [plant::kit_cells $folder] \
        [string map [list "vdd vdd 0 {vdd}" "vdd vdd 0 dc {vdd} ac 1"] $text] \
        "* tank nodes held at a point of the cycle; the probe reads half the difference of their currents" \
        "vhold_ip ip 0 dc $ip ac 1" \
        "vhold_in in 0 dc $in" \
        "vhold_qp qp 0 dc $qp" \
        "vhold_qn qn 0 dc $qn" \
        "hprobe_p tank_noise tank_mid vhold_ip 0.5" \
        "hprobe_n tank_mid 0 vhold_in -0.5" \
        "* KLU gives wrong noise" \
        ".options sparse" \
        ".control" "set wr_singlescale" "set wr_vecnames" {*}$control ".endc" ".end"] \n]
    set log [bench::run tank_noise $deck]
    sparse_check $log
    set tank {}
    set carriers {}
    for {set index 1} {$index <= [llength $points]} {incr index} {
        set values [noise_values tank_$index [concat [tank_grid] $carrier]]
        lappend tank [lrange $values 0 end-1]
        lappend carriers [lindex $values end]
    }
    return [dict create grid [tank_grid] tank $tank carrier $carriers ldo [noise_values ldo]]
}

# Noise on a grid of frequencies. The decades of a grid share one swept .noise, and so one
# operating point; each other frequency gets a single point of its own.
proc blocks::noise_grid {} {
    return {1e3 1e4 1e5 1e6 1e7 1e8}
}

# The tank's eight bias points get fewer frequencies than the grid
proc blocks::tank_grid {} {
    return {1e4 1e6 1e7}
}

proc blocks::is_decade {frequency} {
    set exponent [expr {log10($frequency)}]
    return [expr {abs($exponent - round($exponent)) < 1e-9}]
}

# A swept .noise leaves its spectrum in the plot before the current one, which holds the
# integrated noise, so the sweep's table is written from there. A single point leaves its
# spectrum in the current plot.
proc blocks::noise_lines {output input prefix {frequencies {}}} {
    if {$frequencies eq ""} {
        set frequencies [noise_grid]
    }
    set decades [lmap frequency $frequencies {
        if {![is_decade $frequency]} continue
        set frequency
    }]
    set lines {}
    if {[llength $decades] > 0} {
        set low [tcl::mathfunc::min {*}$decades]
        set high [tcl::mathfunc::max {*}$decades]
        lappend lines "noise v($output) $input dec 1 $low $high" "setplot previous" \
            "wrdata ${prefix}_sweep.txt onoise_spectrum"
    }
    set index 0
    foreach frequency $frequencies {
        if {![is_decade $frequency]} {
            lappend lines "noise v($output) $input lin 1 $frequency $frequency" "wrdata ${prefix}_$index.txt onoise_spectrum"
        }
        incr index
    }
    return $lines
}

# One value of a one-row table written by wrdata with wr_singlescale and wr_vecnames
proc blocks::single_value {path name} {
    if {![file readable $path]} {
        error "blocks: no file $path"
    }
    set lines [split [string trim [bench::read $path]] \n]
    if {[llength $lines] != 2} {
        error "blocks: $path holds [expr {[llength $lines] - 1}] rows, not one"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    set column [lsearch -exact $names $name]
    if {$column < 0 || [llength $values] != [llength $names]} {
        error "blocks: $path has no column $name"
    }
    set value [lindex $values $column]
    if {![string is double -strict $value]} {
        error "blocks: $path gives $name = $value, which is no number"
    }
    return $value
}

# Squared densities written by noise_lines, in the order of the frequencies
proc blocks::noise_values {prefix {frequencies {}}} {
    if {$frequencies eq ""} {
        set frequencies [noise_grid]
    }
    set folder [bench::env SIGNOFF_DIR]
    set sweep {}
    set values {}
    set index 0
    foreach frequency $frequencies {
        if {![is_decade $frequency]} {
            lappend values [expr {[single_value [file join $folder ${prefix}_$index.txt] onoise_spectrum] ** 2}]
            incr index
            continue
        }
        if {$sweep eq ""} {
            set sweep [measure::read_table [file join $folder ${prefix}_sweep.txt]]
        }
        set found ""
        foreach point [measure::column $sweep frequency] density [measure::column $sweep onoise_spectrum] {
            if {abs($point / $frequency - 1) < 1e-6} {
                set found $density
            }
        }
        if {$found eq ""} {
            error "blocks: the noise sweep $prefix holds no point at $frequency Hz"
        }
        lappend values [expr {$found ** 2}]
        incr index
    }
    return $values
}

proc blocks::sparse_check {log} {
    if {[string first "Using SPARSE" $log] < 0} {
        error "blocks: a noise run did not use the sparse solver"
    }
}

# Pump decks: bias and pump, vcp held by a probe source, inputs through kit buffers

proc blocks::pump_lines {code} {
    set lines [list \
        "vdd vdd 0 {vdd}" \
        [plant::bit en "{vdd}"] [plant::preset_bits 8] [plant::bit pump_en "{vdd}"] [plant::bit pre_en 0] \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        "* receiving diodes of the blocks that are not simulated here" \
        {*}[lmap name {ib_ldo ib_div ib_dum ib_bufi ib_bufq} {
            string cat "x${name}_diode $name $name 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        }]]
    foreach bit {t0 t1 t2 t3} weight {1 2 4 8} {
        lappend lines [plant::bit $bit [expr {($code & $weight) ? "{vdd}" : 0}]]
    }
    lappend lines "xpump vdd 0 ib_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp c1 pump" \
        "* the preset node sits on the filter's C1" \
        "xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=79 l=79"
    return [join $lines \n]
}

proc blocks::alter_code {code} {
    set lines {}
    foreach bit {t0 t1 t2 t3} weight {1 2 4 8} {
        lappend lines "alter v$bit dc = [expr {($code & $weight) ? [bench::vdd] : 0}]"
    }
    return $lines
}

proc blocks::alter_state {state} {
    set vdd [bench::vdd]
    set up [expr {$state eq "up" ? $vdd : 0}]
    set down [expr {$state eq "down" ? $vdd : 0}]
    return [list "alter vup dc = $up" "alter vupb dc = [expr {$vdd - $up}]" "alter vdn dc = $down" "alter vdnb dc = [expr {$vdd - $down}]"]
}

# Pump current per code with UP or DN held at the middle probe voltage, its dependence on
# the voltage from the middle code, and the current noise at the middle code in each state. Currents are positive into the filter for UP and
# out of it for DN; idle is the standing current into the filter.
proc blocks::pump_currents {} {
    variable pumpVolts
    variable chargeCode
    set folder [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set step [expr {[lindex $pumpVolts 1] - [lindex $pumpVolts 0]}]

    # Each operating point costs gmin stepping, so the two low trim bits are swept inside one
    # analysis, which then continues from the point before
    set control [list "set wr_singlescale" "set wr_vecnames"]
    foreach state {idle up down} {
        lappend control {*}[alter_state $state]
        for {set high 0} {$high < 4} {incr high} {
            lappend control "alter vt2 dc = [expr {($high & 1) * $vdd}]" "alter vt3 dc = [expr {($high & 2) / 2 * $vdd}]" \
                "dc vt0 0 $vdd $vdd vt1 0 $vdd $vdd" "wrdata pump_${state}_$high.txt i(vprobe)"
        }
    }
    lappend control {*}[alter_code $chargeCode]
    foreach state {idle up down} {
        lappend control {*}[alter_state $state] "dc vprobe [lindex $pumpVolts 0] [lindex $pumpVolts end] $step" \
            "wrdata pump_${state}_sweep.txt i(vprobe)"
    }
    lappend control "alter vprobe dc = [lindex $pumpVolts 1]"
    foreach state {idle up down} {
        lappend control {*}[alter_state $state] {*}[noise_lines pump_noise vprobe pump_noise_$state]
    }
    set deck [join [list \
        [bench::preamble "Kutiq model bench, pump currents and noise"] \
        [plant::kit_cells $folder] \
        [pump_lines 0] \
        [plant::bit up 0] [plant::bit upb "{vdd}"] [plant::bit dn 0] [plant::bit dnb "{vdd}"] \
        "* filter node held by the probe" \
        "vprobe vcp 0 dc [lindex $pumpVolts 1] ac 1" \
        "hprobe pump_noise 0 vprobe 1" \
        "* KLU gives wrong noise" \
        ".options sparse" \
        ".control" {*}$control ".endc" ".end"] \n]
    set log [bench::run pump $deck]
    sparse_check $log

    # every code at the middle voltage, carried to the others by the middle code's sweep
    foreach state {idle up down} {
        set currents($state) {}
        for {set high 0} {$high < 4} {incr high} {
            set values [measure::column [measure::read_table [file join $folder pump_${state}_$high.txt]] i(vprobe)]
            if {[llength $values] != 4} {
                error "blocks: the trim sweep gave [llength $values] points, not 4"
            }
            lappend currents($state) {*}$values
        }
        set sweep($state) [measure::column [measure::read_table [file join $folder pump_${state}_sweep.txt]] i(vprobe)]
        if {[llength $sweep($state)] != [llength $pumpVolts]} {
            error "blocks: the pump sweep gave [llength $sweep($state)] points, not [llength $pumpVolts]"
        }
    }
    set middle [expr {[llength $pumpVolts] / 2}]
    set upSweep [lmap up $sweep(up) idle $sweep(idle) {expr {$up - $idle}}]
    set downSweep [lmap down $sweep(down) idle $sweep(idle) {expr {$idle - $down}}]
    set result [dict create vcp $pumpVolts idle $sweep(idle)]
    for {set code 0} {$code < 16} {incr code} {
        set up [expr {[lindex $currents(up) $code] - [lindex $currents(idle) $code]}]
        set down [expr {[lindex $currents(idle) $code] - [lindex $currents(down) $code]}]
        dict set result up,$code [lmap value $upSweep {expr {$up * $value / [lindex $upSweep $middle]}}]
        dict set result down,$code [lmap value $downSweep {expr {$down * $value / [lindex $downSweep $middle]}}]
    }
    foreach state {idle up down} {
        dict set result noise,$state [noise_values pump_noise_$state]
    }
    dict set result grid [noise_grid]
    return $result
}

# Reference and div through kit buffers, div placed at lag behind ref in each cycle.
# Returns the PWL points of both sources.
proc blocks::edge_sources {lags} {
    set vdd [bench::vdd]
    set ref {0 0}
    set div {0 0}
    set cycle 0
    foreach lag $lags {
        incr cycle
        set edge [expr {$cycle * 10e-9}]
        foreach name {ref div} at [list $edge [expr {$edge + $lag}]] {
            lappend $name [expr {$at - 25e-12}] 0 [expr {$at + 25e-12}] $vdd [expr {$at + 4.975e-9}] $vdd [expr {$at + 5.025e-9}] 0
        }
    }
    return [list $ref $div]
}

# Reference and div through kit buffers into the PFD, for the runs of PFD and pump
proc blocks::drive_lines {ref div} {
    return [join [list \
        "vref_source ref_source 0 pwl([join $ref { }])" \
        "xref_driver ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2" \
        "vdiv_source div_source 0 pwl([join $div { }])" \
        "xdiv_driver div_source 0 0 vdd vdd div sky130_fd_sc_hd__buf_2" \
        "xpfd vdd 0 ref div up upb dn dnb wide pfd" \
        "* wire, the logic's input" \
        "cwide wide 0 5f"] \n]
}

# Charge the pump delivers per reference cycle against the lag of div, from fixed-phase runs
# of PFD and pump at the middle code, with the UP and DN widths at zero lag
proc blocks::charge_curve {{name charge}} {
    variable chargeLags
    variable chargeVolts
    variable chargeCode
    variable warmCycles
    set folder [bench::env SIGNOFF_DIR]
    set lags [concat [lrepeat $warmCycles 0.5e-9] [lmap lag $chargeLags {expr {$lag * 1e-9}}]]
    lassign [edge_sources $lags] ref div
    set stop [expr {([llength $lags] + 1) * 10e-9}]
    set deck [join [list \
        [bench::preamble "Kutiq model bench, pump charge against phase"] \
        [plant::kit_cells $folder] \
        [pump_lines $chargeCode] \
        [drive_lines $ref $div] \
        "* filter node held by the probe" \
        "vprobe vcp 0 dc $chargeVolts" \
        "* trap stopped on a timestep too small at a reference edge; gear serves a charge integral" \
        ".options method=gear" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 5p $stop 0 50p" "wrdata $name.txt i(vprobe) v(up) v(dn) v(ref) v(div)" ".endc" ".end"] \n]
    bench::run $name $deck
    set table [measure::read_table [file join $folder $name.txt]]
    set times [measure::column $table time]
    set current [measure::column $table i(vprobe)]
    set level [expr {[bench::vdd] / 2.0}]
    set refEdges [measure::crossings $times [measure::column $table v(ref)] $level rise]
    set upRise [measure::crossings $times [measure::column $table v(up)] $level rise]
    set upFall [measure::crossings $times [measure::column $table v(up)] $level fall]
    set downRise [measure::crossings $times [measure::column $table v(dn)] $level rise]
    set downFall [measure::crossings $times [measure::column $table v(dn)] $level fall]
    if {[llength $refEdges] != [llength $lags]} {
        error "blocks: the charge run shows [llength $refEdges] reference edges, not [llength $lags]"
    }
    set phases {}
    set charges {}
    set widths {}
    foreach edge [lrange $refEdges $warmCycles end] lag [lrange $lags $warmCycles end] {
        set start [expr {$edge - 3e-9}]
        set charge [expr {[measure::average $times $current $start [expr {$start + 10e-9}]] * 10e-9}]
        lappend phases $lag
        lappend charges $charge
        if {$lag == 0} {
            set widths [list [pulse_width $upRise $upFall $edge] [pulse_width $downRise $downFall $edge]]
        }
    }
    if {[llength $widths] != 2} {
        error "blocks: the charge run has no cycle at zero lag"
    }
    return [dict create phases $phases charges $charges up_width [lindex $widths 0] down_width [lindex $widths 1]]
}

# Width of the pulse that rises within 1 ns of a time
proc blocks::pulse_width {rises falls time} {
    foreach rise $rises {
        if {abs($rise - $time) < 1e-9} {
            foreach fall $falls {
                if {$fall > $rise} {
                    return [expr {$fall - $rise}]
                }
            }
        }
    }
    error "blocks: no pulse rises within 1 ns of $time s"
}

# Filter R1, R3 from a DC run and C1, C2, C3 from the imaginary part of each node's admittance
proc blocks::filter_values {} {
    set frequency 1e6
    set control [list "op" "let r1_current = i(vc1)" "let r3_current = i(vvctrl)" "print r1_current" "print r3_current"]
    foreach node {vcp c1 vctrl} {
        foreach other {vcp c1 vctrl} {
            lappend control "alter @v$other\[acmag\] = [expr {$node eq $other}]"
        }
        lappend control "ac lin 1 $frequency $frequency" "let ${node}_admittance = imag(i(v$node))" "print ${node}_admittance"
    }
    set deck [join [list \
        [bench::preamble "Kutiq model bench, filter values"] \
        "xfilter vcp c1 vctrl 0 loop_filter" \
        "vvcp vcp 0 dc 0.95 ac 0" \
        "vc1 c1 0 dc 0.85 ac 0" \
        "vvctrl vctrl 0 dc 0.85 ac 0" \
        ".control" {*}$control ".endc" ".end"] \n]
    set log [bench::run filter $deck]
    set omega [expr {2 * acos(-1) * $frequency}]
    set values [dict create \
        r1 [expr {0.1 / abs([bench::result $log r1_current])}] \
        r3 [expr {0.1 / abs([bench::result $log r3_current])}] \
        c2 [expr {abs([bench::result $log vcp_admittance]) / $omega}] \
        c1 [expr {abs([bench::result $log c1_admittance]) / $omega}] \
        c3 [expr {abs([bench::result $log vctrl_admittance]) / $omega}]]
    return $values
}

# Delay of each regular div edge after the last clock edge, modulo one clock period, and its
# slew, from the waveforms of the divider run
proc blocks::divider_edges {times div clock frequency level} {
    set divEdges [measure::crossings $times $div $level rise]
    set clockEdges [measure::crossings $times $clock 0.0 rise]
    set period [expr {1.0 / $frequency}]

    # The counter wakes from the operating point in any state, and at ff_cold with the extracted
    # 2/3 cell it gave a short division first, so the edges count from the first pair that lies
    # 24 clock periods apart
    if {[llength $divEdges] < 2} {
        error "blocks: the divider gave [llength $divEdges] edges, too few for its ratio"
    }
    set first -1
    set spans {}
    for {set index 0} {$index < [llength $divEdges] - 1} {incr index} {
        set span [expr {([lindex $divEdges $index+1] - [lindex $divEdges $index]) / $period}]
        lappend spans [format %.2f $span]
        if {abs($span - 24) < 0.5} {
            set first $index
            break
        }
    }
    if {$first < 0} {
        error "blocks: no two div edges lie 24 clock periods apart (spans $spans)"
    }
    set divEdges [lrange $divEdges $first end]
    set ratio [expr {([lindex $divEdges end] - [lindex $divEdges 0]) / ([llength $divEdges] - 1) / $period}]
    if {abs($ratio - 24) > 0.01} {
        error "blocks: the divider divides by [format %.3f $ratio], not 24"
    }
    set delays {}
    set slews {}
    foreach edge $divEdges {
        set index [lsearch -real -sorted -bisect $clockEdges $edge]
        if {$index < 0} {
            error "blocks: a div edge at [format %.3f [expr {$edge * 1e9}]] ns comes before any clock edge"
        }
        lappend delays [expr {fmod($edge - [lindex $clockEdges $index], $period)}]
        set low [measure::value_at $times $div [expr {$edge - 10e-12}]]
        set high [measure::value_at $times $div [expr {$edge + 10e-12}]]
        lappend slews [expr {($high - $low) / 20e-12}]
    }
    return [list $delays $slews]
}

# Divider at modulus 24 on a tank-like drive: delay of div after the last tank edge, modulo
# one period, and the kT/C estimate of its edge jitter from the div edge's slew. The run holds
# two regular div edges.
proc blocks::divider {frequency} {
    variable dividerLoad
    set folder [bench::env SIGNOFF_DIR]
    set stop 27e-9
    set deck [join [list \
        [bench::preamble "Kutiq model bench, divider delay"] \
        [plant::kit_cells $folder] \
        ".include \"$bench::root/spice/divider.spice\"" \
        "vdd vdd 0 {vdd}" \
        [plant::bit en "{vdd}"] [plant::preset_bits 8] \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        {*}[lmap name {ib_ldo ib_pump ib_dum ib_bufi ib_bufq} {
            string cat "x${name}_diode $name $name 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        }] \
        [plant::bit p0 0] [plant::bit p1 0] [plant::bit p2 0] [plant::bit p3 "{vdd}"] \
        "* tank-like drive: 0.7 V swing about 0.68 V through the tank's half resistance" \
        "vclk_p clk_p_source 0 sin(0.68 0.7 $frequency 0 0 0)" \
        "vclk_n clk_n_source 0 sin(0.68 0.7 $frequency 0 0 180)" \
        "rclk_p clk_p_source clkp 330" \
        "rclk_n clk_n_source clkn 330" \
        "xdivider vdd 0 clkp clkn p0 p1 p2 p3 ib_div div fvco2 divider" \
        "* wire, the pfd's input" \
        "cdiv div 0 10f" \
        "* The TSPC stages hold a node on leakage alone at DC, and with the extracted 2/3 cell at" \
        "* ff, -40 C this operating point ran on in true gmin stepping past the bench's limit." \
        "* 10 pA/V from each node let dynamic gmin stepping find it, until the buffered varactor" \
        "* biases: at ff_cold gmin and source stepping then failed and the transient op crawled." \
        "* At 1 nA/V it converges, and the div edges at ff_cold move by under 0.1 ps." \
        ".options rshunt=1e9" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 2p $stop 0 8p" "wrdata divider.txt v(div) v(clkp,clkn)" ".endc" ".end"] \n]
    bench::run divider $deck
    set table [measure::read_table [file join $folder divider.txt]]
    lassign [divider_edges [measure::column $table time] [measure::column $table v(div)] \
        [measure::column $table v(clkp,clkn)] $frequency [expr {[bench::vdd] / 2.0}]] delays slews
    set slew [measure::mean $slews]
    set boltzmann 1.380649e-23
    set kelvin [expr {[bench::env SIGNOFF_TEMP] + 273.15}]
    set jitter [expr {sqrt($boltzmann * $kelvin / $dividerLoad) / $slew}]
    return [dict create delay [measure::mean $delays] jitter $jitter slew $slew]
}

# Thermal noise of the coil's pi model across the tank at the carrier, in A^2/Hz, as a
# current between its ends: the series loss and half of each end's substrate loss
proc blocks::coil_noise {carrier {inductance 4e-9} {design 2.4e9} {oxide 40e-15} {substrate 400}} {
    set q [bench::env SIGNOFF_COIL_Q]
    set kelvin [expr {[bench::env SIGNOFF_TEMP] + 273.15}]
    set omega [expr {2 * acos(-1) * $carrier}]
    set series [expr {2 * acos(-1) * $design * $inductance / $q}]
    set conductance [expr {$series / (($omega * $inductance) ** 2 + $series ** 2)}]
    set reactance [expr {1.0 / ($omega * $oxide)}]
    set shunt [expr {$substrate / ($substrate ** 2 + $reactance ** 2)}]
    return [expr {4 * 1.380649e-23 * $kelvin * ($conductance + $shunt / 2.0)}]
}

# Every measurement in one JSON file for the model
proc blocks::measure_all {} {
    variable curvePoints
    variable chargeCode
    variable startupTimes
    set folder [bench::env SIGNOFF_DIR]
    set started [clock milliseconds]

    set tuning [tuning]
    bench::note [format "tuning: %.1f s, middle point moved %.1f ppm between the halves of its window" \
        [expr {([clock milliseconds] - $started) / 1e3}] [dict get $tuning drift]]
    set middle [dict get $tuning curves 8]
    set period [expr {1.0 / [lindex $middle [expr {[lsearch -real $middle 0.85] + 1}]]}]

    set sensitivity [sensitivity $period]
    set carrier [dict get $sensitivity frequency]
    bench::note [format "sensitivity: %.1f s" [expr {([clock milliseconds] - $started) / 1e3}]]
    set noise [tank_noise [dict get $sensitivity points] $carrier]
    set pump [pump_currents]
    set charge [charge_curve]
    set filter [filter_values]
    set divider [divider $carrier]
    # The measured start-up from enable (fast supply ramp), which the lock time waits for, and
    # the QVCO's frequency error after enable (times and errors) that calibration counts. The
    # error comes from the start-up bench's held-input runs, and a dict without it is refused.
    # Four held times here against the start-up bench's eight, because the model bench at ff_cold
    # ran past its 30 minutes in the whole run with all eight. The model takes the error as
    # linear between them.
    set startupRuns [startup::frequency_table startup $startupTimes]
    set startup [dict get $startupRuns startup]
    if {$startup eq ""} {
        error "blocks: vdd_vco does not come within 2 mV of its operating point after enable"
    }
    set startupErrorJson [startup_error_json $startupRuns]
    bench::figure startup_us [expr {$startup * 1e6}] %.3f
    bench::note [format "blocks measured in %.1f s" [expr {([clock milliseconds] - $started) / 1e3}]]

    set coilNoise [coil_noise $carrier]

    set curves {}
    foreach band [dict keys $curvePoints] {
        set pairs {}
        foreach {vctrl frequency} [dict get $tuning curves $band] {
            lappend pairs "\[[json_number $vctrl], [json_number $frequency]\]"
        }
        lappend curves $band "\[[join $pairs {, }]\]"
    }
    set ups {}
    set downs {}
    for {set code 0} {$code < 16} {incr code} {
        lappend ups [json_list [dict get $pump up,$code]]
        lappend downs [json_list [dict get $pump down,$code]]
    }
    set tank [lmap spectrum [dict get $noise tank] {json_list [lmap value $spectrum {expr {$value + $coilNoise}}]}]
    set carriers [lmap value [dict get $noise carrier] {expr {$value + $coilNoise}}]
    set text [json_object [list \
        corner "\"[bench::corner]\"" \
        temperature_c [json_number [bench::env SIGNOFF_TEMP]] \
        reference_hz 1e8 \
        curves [json_object $curves] \
        supply_gain_hz_per_v [json_number [dict get $tuning supply_gain]] \
        tracking_gain_hz_per_v [json_number [dict get $tuning tracking_gain]] \
        pump [json_object [list codes [json_list [lsearch -all [lrepeat 16 x] x]] vcp_v [json_list [dict get $pump vcp]] \
            up_a "\[[join $ups {, }]\]" down_a "\[[join $downs {, }]\]" idle_a [json_list [dict get $pump idle]]]] \
        filter [json_object [concat {*}[lmap {key value} $filter {list $key [json_number $value]}]]] \
        divider_delay_s [json_number [dict get $divider delay]] \
        startup_s [json_number $startup] \
        startup_error $startupErrorJson \
        divider_jitter_s [json_number [dict get $divider jitter]] \
        charge [json_object [list phase_s [json_list [dict get $charge phases]] charge_c [json_list [dict get $charge charges]] \
            code $chargeCode up_width_s [json_number [dict get $charge up_width]] down_width_s [json_number [dict get $charge down_width]]]] \
        isf [json_object [list phase_rad [json_list [dict get $sensitivity phases]] shift_rad_per_c [json_list [dict get $sensitivity shifts]] \
            frequency_hz [json_number $carrier]]] \
        qvco_noise [json_object [list frequency_hz [json_list [dict get $noise grid]] current_a2_hz "\[[join $tank {, }]\]" \
            carrier_a2_hz [json_list $carriers] phase_rad [json_list [lmap point [dict get $sensitivity points] {lindex $point 0}]]]] \
        pump_noise [json_object [list frequency_hz [json_list [dict get $pump grid]] up_a2_hz [json_list [dict get $pump noise,up]] \
            down_a2_hz [json_list [dict get $pump noise,down]] idle_a2_hz [json_list [dict get $pump noise,idle]]]] \
        ldo_noise [json_object [list frequency_hz [json_list [noise_grid]] voltage_v2_hz [json_list [dict get $noise ldo]]]]]]
    set path [file join $folder parameters.json]
    bench::write $path $text\n
    return $path
}

# The model on a parameter file; its figures go to the bench's output, and any failure is fatal.
# Bandwidth and phase margin are also taken with every calibration count 50 ppm slow and fast,
# which decides the path of a ratio near a band boundary as a count's own error would.
proc blocks::run_model {path} {
    set script [file join $bench::root model kutiq_model.py]
    if {[catch {exec python3 $script corner $path --step 0.05 --response-step 0.02 \
            --count-offsets-ppm=-50,0,50 2>@1} output]} {
        error "blocks: the model failed: $output"
    }
    puts $output
}
