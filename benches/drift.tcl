# Drift bench: calibration at one end of -40 to 105 C, the codes held to the other
source [file join [file dirname [info script]] lib blocks.tcl]

namespace eval drift {
    variable ends {cold -40 hot 105}
    # The middle band along the window, and bands 0 and 15 at two voltages for the bank step.
    # The model bench's points at 1.30 V on bands 0 and 15 moved no code and no margin by more
    # than 0.14 MHz at tt, and its pushed-supply point is not needed here.
    variable curvePoints {8 {0.40 0.625 0.85 1.075 1.30} 0 {0.40 0.85} 15 {0.40 0.85}}
    # The state run only settles the regulator and the bias, which every point restarts from,
    # so it takes steps of up to 32 ps under a loose truncation tolerance, 2.5 times fewer than
    # at 16 ps. At tt and -40 C the points then read within 37 ppm of those from a state run
    # at 16 ps. At ss and -40 C the regulator still rises 7 mV in the 50 ns before 300 ns, so
    # a state that moves over 5 mV in its last 50 ns runs on in 120 ns parts.
    variable stateStop 300e-9
    variable stateMore 120e-9
    variable stateLimit 5e-3
    variable stateParts 3
    variable stateStep 32p
    variable stateTolerance 30
    # The hold margin keeps some 57 MHz over its row, so the points read over 5 to 10 ns. With
    # this and the shorter state run it read 0.9 to 2.7 MHz more than before (tt, ss_hot, ff_cold).
    variable readStop 10e-9
    variable readFrom 5e-9
    variable trackBand 8
    variable trackVctrl 0.85
    variable trackMiddle 0.85
    variable trackVolts {0.35 1.35}
}

# A copy of the corner's header with its temperature line replaced
proc drift::header {name temperature} {
    set text [bench::read [bench::env SIGNOFF_HEADER]]
    set count [regsub -all -line -nocase {^\.temp\s.*$} $text ".temp $temperature" text]
    if {$count != 1} {
        error "drift: the corner's header holds $count .temp lines, not one"
    }
    set path [file join [bench::env SIGNOFF_DIR] header_$name.spice]
    bench::write $path $text
    return $path
}

# Runs a script with the decks' header and SIGNOFF_TEMP at a temperature, and puts both back
proc drift::at_temperature {name temperature script} {
    set saved [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_TEMP)]
    set ::env(SIGNOFF_HEADER) [header $name $temperature]
    set ::env(SIGNOFF_TEMP) $temperature
    catch {uplevel 1 $script} result options
    lassign $saved ::env(SIGNOFF_HEADER) ::env(SIGNOFF_TEMP)
    return -options $options $result
}

# The regulator's output over the last two 50 ns windows of a state run, printed with its
# change in mV
proc drift::supply_change {run name} {
    set table [measure::read_table [file join [bench::env SIGNOFF_DIR] $run.txt]]
    set times [measure::column $table time]
    set supply [measure::column $table v(vdd_vco)]
    set end [lindex $times end]
    if {$end < 100e-9} {
        error "drift: the state run $run ends at [format %.1f [expr {$end * 1e9}]] ns, too short for two 50 ns windows"
    }
    set earlier [measure::average $times $supply [expr {$end - 100e-9}] [expr {$end - 50e-9}]]
    set later [measure::average $times $supply [expr {$end - 50e-9}] $end]
    bench::note [format "state %s: vdd_vco %.4f V, %+.2f mV from the window before" $run $later [expr {1e3 * ($later - $earlier)}]]
    bench::figure state_supply_change_${name}_mv [expr {1e3 * ($later - $earlier)}] %.2f
}

# The state run at the middle point, in parts until the regulator holds still. Returns
# {start part}: what blocks::tuning_state returns, and the last part's name.
proc drift::state_run {name} {
    variable stateStop
    variable stateMore
    variable stateLimit
    variable stateParts
    variable stateStep
    variable stateTolerance
    set folder [bench::env SIGNOFF_DIR]
    set band $blocks::middleBand
    set first ${name}_state
    blocks::state_part $band 0.85 $first $stateStop $stateStep $stateTolerance {}
    set part $first
    for {set count 2} {$count <= $stateParts} {incr count} {
        set change [lindex [plant::window_changes [file join $folder $part.txt] v(vdd_vco) 50e-9] 1]
        if {abs($change) <= $stateLimit} {
            break
        }
        set next $first$count
        blocks::state_part $band 0.85 $next $stateMore $stateStep $stateTolerance \
            [plant::restart [plant::snapshot $part $band 0.85] $band 0.85]
        set part $next
    }
    set table [measure::read_table [file join $folder $first.txt]]
    set start [dict create state [plant::snapshot $part $band 0.85] \
        supply [lindex [measure::column $table v(vdd_vco)] 0] \
        vbias [lindex [measure::column $table v(xvco.vbias)] 0]]
    return [list $start $part]
}

# Curves at one temperature, and the tracking varactor's ends where the QVCO has one. The bank
# plates join the recentred nodes, as in the QVCO bench. Returns the JSON text of the curve
# set.
proc drift::curve_set {name temperature tracking} {
    variable curvePoints
    variable trackBand
    variable trackVctrl
    variable trackMiddle
    variable trackVolts
    lassign [state_run $name] start part
    supply_change $part $name
    set runs {}
    foreach {band volts} $curvePoints {
        foreach vctrl $volts {
            lappend runs ${name}_${band}_$vctrl
            blocks::tuning_point $start ${name}_${band}_$vctrl $band $vctrl 0 {} [plant::plate_targets $band [bench::vdd]]
        }
    }

    # The tracking source moves with its node and the resistor's inner nodes, as vctrl does
    if {[llength $tracking] > 0} {
        set port [dict get $tracking port]
        foreach volts $trackVolts {
            set moves [dict create $port $volts [dict get $tracking source_node] $volts]
            foreach node [dict keys [dict get $start state nodes] "[dict get $tracking resistor].*"] {
                dict set moves $node $volts
            }
            lappend runs ${name}_track_$volts
            set targets [dict merge [plant::plate_targets $trackBand [bench::vdd]] [dict create $port $volts]]
            blocks::tuning_point $start ${name}_track_$volts $trackBand $trackVctrl 0 \
                [list "alter [dict get $tracking source] dc = $volts"] $targets $moves
        }
    }

    set frequencies [dict create]
    set changes {}
    foreach run $runs {
        lassign [blocks::tuning_reading $run] frequency change
        dict set frequencies $run $frequency
        lappend changes [expr {abs($change)}]
    }
    bench::figure tuning_change_${name}_ppm [lindex [measure::worst $changes] 0] %.2f

    set curves {}
    foreach {band volts} $curvePoints {
        set pairs [lmap vctrl $volts {
            string cat "\[" [blocks::json_number $vctrl] ", " [blocks::json_number [dict get $frequencies ${name}_${band}_$vctrl]] "\]"
        }]
        lappend curves $band "\[[join $pairs {, }]\]"
    }
    set track null
    if {[llength $tracking] > 0} {
        set pairs {}
        foreach volts [lsort -real [concat $trackVolts $trackMiddle]] {
            set run [expr {$volts == $trackMiddle ? "${name}_${trackBand}_$trackVctrl" : "${name}_track_$volts"}]
            lappend pairs "\[[blocks::json_number $volts], [blocks::json_number [dict get $frequencies $run]]\]"
        }
        set track [blocks::json_object [list band $trackBand vctrl_v [blocks::json_number $trackVctrl] \
            middle_v [blocks::json_number $trackMiddle] points "\[[join $pairs {, }]\]"]]
    }
    return [blocks::json_object [list \
        corner "\"[bench::corner]\"" \
        temperature_c [blocks::json_number $temperature] \
        reference_hz 1e8 \
        curves [blocks::json_object $curves] \
        tracking $track]]
}

proc drift::main {} {
    variable ends
    variable trackVolts
    variable readStop
    variable readFrom
    bench::setup
    set folder [bench::env SIGNOFF_DIR]
    set blocks::tuneStop $readStop
    set blocks::tuneFrom $readFrom
    set tracking [plant::tracking_source [plant::oscillator 8 0.85]]
    if {[llength $tracking] == 0} {
        bench::note "the QVCO has no tracking port, so the tracking reach is taken as zero and the margin is what the main varactor's preset leaves"
    } else {
        bench::note "tracking port [dict get $tracking port], driven by [dict get $tracking source]; its reach is read at [join $trackVolts { and }] V"
    }

    set files {}
    foreach {name temperature} $ends {
        set started [clock milliseconds]
        set text [at_temperature $name $temperature {curve_set $name $temperature $tracking}]
        set path [file join $folder curves_$name.json]
        bench::write $path $text\n
        lappend files $path
        bench::note [format "curves at %s C in %.1f s, in %s" $temperature [expr {([clock milliseconds] - $started) / 1e3}] $path]
    }

    set script [file join $bench::root model kutiq_drift.py]
    set status [catch {exec python3 $script {*}$files --step 0.05 2>@1} output]
    puts $output
    bench::wall_time
    if {$status} {
        error "drift: the hold model gave no margin"
    }
}

# Sourced by the tests, the procs alone
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    drift::main
}
