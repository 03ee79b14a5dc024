# Start-up of the bias block, the QVCO regulator and the preset from enable, as kutiq_ctrl drives them

source [file join [file dirname [info script]] plant.tcl]

namespace eval startup {
    # kutiq_ctrl's calibration at its register defaults, in reference cycles from the enable
    # bit: two to synchronise it, the power wait (wait_power), one to move on, the start wait
    # (the larger of wait_start and wait_preset) and two more, and then the band search counts.
    # tests/test_startup.tcl holds these to the reset values in the register block.
    variable referencePeriod 10e-9
    variable waitPower 200
    variable waitStart 50
    variable waitPreset 50
    # The calibration's counts end by about 14 us after enable at the register defaults (the
    # model's release time at tt is 13.4 us), so the supply is judged up to 16 us.
    variable calibrationEnd 16e-6
    # The supply rises in 10 ns or in 100 us, and enable follows it by 2 us
    variable ramps {fast 10e-9 slow 100e-6}
    variable enableDelay 2e-6
    # The settled values are the operating point with every enable high. The run ends 60 us
    # after enable, and the means over its last two 5 us windows show how far it still moves.
    variable settleEnd 60e-6
    variable settleSpan 5e-6
    # tolerance on vdd_vco that the measured start-up time is read at
    variable startupTolerance 2e-3
    # the band search starts at band 8 with preset code 6, tap 15 of the reference string
    variable searchBand 8
    variable searchVctrl 0.75
    # nodes that the supply figures judge against the operating point
    variable nodes {vdd_vco vref vbt vbias vbh vctrl vtrack vmid vpre}
    # The QVCO is run with its inputs held where the fast ramp leaves them at these times after
    # enable, the first count first and the last past the calibration's end
    variable heldTimes {2.55e-6 3.0e-6 3.5e-6 4.0e-6 5.0e-6 6.5e-6 11e-6 18e-6}
    # QVCO inputs that the start-up sets, and the columns of the supply table they come from
    variable heldColumns {vin v(xldo.vin) vctrl v(vctrl) vtrack v(vtrack) vbias v(vbias) vbh v(vbh) vbt v(vbt)}
    # Every held run starts from the same kick, so its tank start-up cancels against the settled
    # run's. From 4 to 16 ns the difference moves by about 3% of itself as the varactor gates
    # rectify, and by under 10 ppm near the row's limit, so 12 ns runs are read over their last
    # 4 ns (about 9 cycles).
    variable heldStop 12e-9
    variable heldWindow {8e-9 12e-9}
}

# Time from the enable bit to the first band search count, at the register defaults
proc startup::search_delay {} {
    variable referencePeriod
    variable waitPower
    variable waitStart
    variable waitPreset
    return [expr {(2 + $waitPower + 1 + max($waitStart, $waitPreset) + 2) * $referencePeriod}]
}

# Time from the enable bit to pump_en and pre_en, which rise with the state after the power
# wait and one cycle for their own register
proc startup::preset_delay {} {
    variable referencePeriod
    variable waitPower
    return [expr {(2 + $waitPower + 1 + 1) * $referencePeriod}]
}

# The deck: supply through the package, enable and the regulator's enable from one flip-flop
# through 1 kOhm each, the bias block and regulator as the top level wires them, and the
# pump, loop filter and tracking integrator as kutiq_ctrl holds them for the band search.
# The cores' DC load at the operating point is stood in by 150 Ohm (about 10 mA, more than
# the 7 mA they draw at tt), the varactor biases end in the QVCO's own input filters, and the
# other bias currents end in their receiving diodes.
# With settled set, the deck holds every enable high and gives its operating point instead.
proc startup::supply_deck {name ramp {settled 0}} {
    variable enableDelay
    variable settleEnd
    variable nodes
    set enable [expr {$ramp + $enableDelay}]
    set preset [expr {$enable + [preset_delay]}]
    set stop [expr {$enable + $settleEnd}]
    if {$settled} {
        set supply "vsup vsup 0 dc {vdd}"
        set enableSource "ven en_source 0 dc {vdd}"
        set calibrationSource "vcal cal_source 0 dc {vdd}"
        set analysis [concat [list op] \
            [lmap node $nodes {format "let op_%s = v(%s)" $node $node}] \
            [list "let op_vin = v(xldo.vin)"] \
            [lmap node [concat $nodes vin] {format "print op_%s" $node}]]
    } else {
        set supply "vsup vsup 0 pwl(0 0 $ramp {vdd})"
        set enableSource "ven en_source 0 pwl(0 0 $enable 0 [expr {$enable + 50e-12}] {vdd})"
        set calibrationSource "vcal cal_source 0 pwl(0 0 $preset 0 [expr {$preset + 50e-12}] {vdd})"
        set analysis [list "tran 5n $stop 0 20n" \
            "wrdata $name.txt v(en) v(vdd_vco) v(vref) v(xldo.run) v(xldo.vin) v(vbt) v(vbias) v(vbh) v(vctrl) v(vtrack) v(vmid) v(vpre)"]
    }
    return [join [list \
        [bench::preamble "start-up of the bias block, the QVCO regulator and the preset, supply ramp $ramp s"] \
        "* supply, through package and wire" \
        $supply \
        "rsup vsup vdd 0.1" \
        "* en and ldo_en rise together from kutiq_ctrl's flip-flop, 50 ps edge, 1 kOhm each" \
        $enableSource \
        "ren en_source en 1k" \
        "rldo_en en_source ldo_en 1k" \
        "* preset code 6, from the logic through 1 kOhm" \
        "rpre0 0 pre0 1k" \
        "rpre1 vdd pre1 1k" \
        "rpre2 vdd pre2 1k" \
        "rpre3 0 pre3 1k" \
        "* pump_en and pre_en rise together when the power wait ends" \
        $calibrationSource \
        "rpump_en cal_source pump_en 1k" \
        "rpre_en cal_source pre_en 1k" \
        "* trim code 8, up and dn idle, tracking held at mid-range, through 1 kOhm" \
        "rt0 0 t0 1k" \
        "rt1 0 t1 1k" \
        "rt2 0 t2 1k" \
        "rt3 vdd t3 1k" \
        "rup 0 up 1k" \
        "rupb vdd upb 1k" \
        "rdn 0 dn 1k" \
        "rdnb vdd dnb 1k" \
        "rtrack_run 0 track_run 1k" \
        "rtrack_mid vdd track_mid 1k" \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        "xldo vdd 0 ldo_en vref ib_ldo vdd_vco ldo" \
        "xpump vdd 0 ib_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp c1 pump" \
        "xfilter vcp c1 vctrl 0 loop_filter" \
        "xtrack vdd 0 ib_track vctrl vpre vmid track_run track_mid vtrack track" \
        "* the cores' DC load at their operating point" \
        "rcores vdd_vco 0 150" \
        "* the QVCO's own filters on the varactor biases" \
        "xrfa vvar_a vbias 0 sky130_fd_pr__res_high_po_0p35 l=5.4" \
        "xcfa vbias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "xrfb vvar_b vbh 0 sky130_fd_pr__res_high_po_0p35 l=5.4" \
        "xcfb vbh 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "xrft vvar_t vbt 0 sky130_fd_pr__res_high_po_0p35 l=5.4" \
        "xcft vbt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "* The varactor gates of both cores, each behind its own resistor as its tap to the tank" \
        "* and its varactor to the well, which is vtrack for the four tracking gates on vbt and" \
        "* vctrl for the four main gates each on vbias and vbh, so that a step of vctrl or vtrack" \
        "* reaches the biases as it does in the QVCO. The swing and its rectified charge are not" \
        "* in this deck." \
        {*}[gate_loads] \
        "* receiving diodes of the other bias currents" \
        "xd_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_dum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "* wire" \
        "cwmid vmid 0 20f" \
        "cwpre vpre 0 0.2p" \
        "cwtrack vtrack 0 50f" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option method=trap" \
        {*}$analysis \
        ".endc" \
        ".end"] \n]
}

# Bench lines for the varactor gates that hang on the three biases, four of each. The tap is
# the QVCO's own and the varactor's share brings each gate to its small-signal capacitance
# (5.2 pF on vbt, 0.7 pF on vbias and vbh).
proc startup::gate_loads {} {
    set lines {}
    foreach {node length tap varactor well} {vbt 0.6 44.7 24.56 vtrack vbias 5.4 15.6 10.31 vctrl vbh 5.4 15.6 10.31 vctrl} {
        for {set gate 1} {$gate <= 4} {incr gate} {
            lappend lines "xrg_${node}_$gate $node g_${node}_$gate 0 sky130_fd_pr__res_high_po_0p35 l=$length"
            lappend lines "xct_${node}_$gate g_${node}_$gate 0 sky130_fd_pr__cap_mim_m3_1 w=$tap l=$tap"
            lappend lines "xcv_${node}_$gate g_${node}_$gate $well sky130_fd_pr__cap_mim_m3_1 w=$varactor l=$varactor"
        }
    }
    return $lines
}

# Mean of a sampled signal over a window, weighted by time
proc startup::time_mean {times values start stop} {
    lassign [measure::window $times $values $start $stop] windowTimes windowValues
    set area 0.0
    foreach t0 [lrange $windowTimes 0 end-1] t1 [lrange $windowTimes 1 end] \
        v0 [lrange $windowValues 0 end-1] v1 [lrange $windowValues 1 end] {
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    set span [expr {[lindex $windowTimes end] - [lindex $windowTimes 0]}]
    if {$span <= 0} {
        error "startup: the window $start to $stop has no length"
    }
    return [expr {$area / $span}]
}

# Last time after start at which a signal lies further than tolerance from level, or start
# itself if it never does. A signal still outside at the end of the record has no such time.
proc startup::last_outside {times values level tolerance start} {
    set last $start
    set outside 0
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {abs($value - $level) > $tolerance} {
            set last $time
            set outside 1
        } else {
            set outside 0
        }
    }
    if {$outside} {
        error "startup: the signal is still outside its tolerance at the end of the record"
    }
    return $last
}

# Figures of one supply run from its table and its operating point (a dict of node to settled
# volts): times after enable in seconds, errors in volts against the operating point, and the
# change between the record's last two windows, which shows how far it still moves. The table
# needs time, v(en), v(xldo.run), v(xldo.vin) and every judged node.
# The start-up time is the last time vdd_vco lies outside its tolerance, or "" if it still
# does at the end of the record.
proc startup::supply_figures {table settledValues vdd} {
    variable settleSpan
    variable calibrationEnd
    variable startupTolerance
    variable nodes
    set times [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set enables [measure::crossings $times [measure::column $table v(en)] $level rise]
    if {[llength $enables] != 1} {
        error "startup: enable rises [llength $enables] times, not once"
    }
    set enable [lindex $enables 0]
    # the hand-over after enable; the supply's own rise may lift run for a moment before it
    set handovers [lmap time [measure::crossings $times [measure::column $table v(xldo.run)] $level rise] {
        if {$time > $enable} {set time} else continue
    }]
    if {[llength $handovers] != 1} {
        error "startup: the regulator hands over [llength $handovers] times, not once"
    }
    set end [lindex $times end]
    set search [expr {$enable + [search_delay]}]
    set calibrated [expr {$enable + $calibrationEnd}]
    if {$calibrated > $end - 2 * $settleSpan} {
        error "startup: the record ends before its settling windows"
    }
    set figures [dict create enable $enable handover [expr {[lindex $handovers 0] - $enable}]]
    foreach node $nodes {
        set values [measure::column $table v($node)]
        set settled [dict get $settledValues $node]
        set last [time_mean $times $values [expr {$end - $settleSpan}] $end]
        set before [time_mean $times $values [expr {$end - 2 * $settleSpan}] [expr {$end - $settleSpan}]]
        dict set figures $node,settled $settled
        dict set figures $node,end [expr {$last - $settled}]
        dict set figures $node,drift [expr {$last - $before}]
        set atSearch [measure::value_at $times $values $search]
        dict set figures $node,search [expr {$atSearch - $settled}]
        lassign [measure::window $times $values $search $calibrated] -> calibration
        set worst [expr {$atSearch - $settled}]
        foreach value $calibration {
            if {abs($value - $settled) > abs($worst)} {
                set worst [expr {$value - $settled}]
            }
        }
        dict set figures $node,calibration $worst
    }
    dict set figures vin,search [measure::value_at $times [measure::column $table v(xldo.vin)] $search]
    set supply [measure::column $table v(vdd_vco)]
    if {[catch {last_outside $times $supply [dict get $figures vdd_vco,settled] $startupTolerance $enable} last]} {
        dict set figures startup ""
    } else {
        dict set figures startup [expr {$last - $enable}]
    }
    return $figures
}

# Runs the supply deck for one ramp and returns its figures. With held times it also gives,
# under held, the QVCO's inputs at each of those times after enable, and under held,settled
# the same inputs at the operating point.
proc startup::supply_run {name ramp {heldTimes {}}} {
    variable nodes
    set log [bench::run ${name}_op [supply_deck ${name}_op $ramp 1]]
    set settled [dict create]
    foreach node [concat $nodes vin] {
        dict set settled $node [bench::result $log op_$node]
    }
    bench::run $name [supply_deck $name $ramp]
    set table [measure::read_table [file join [bench::env SIGNOFF_DIR] $name.txt]]
    set figures [supply_figures $table $settled [bench::vdd]]
    if {[llength $heldTimes] > 0} {
        dict set figures held [held_inputs $table [dict get $figures enable] $heldTimes]
        dict set figures held,settled [settled_inputs $settled]
    }
    return $figures
}

# The QVCO's inputs in a supply table at each time after enable, one dict for each time
proc startup::held_inputs {table enable times} {
    variable heldColumns
    set sampleTimes [measure::column $table time]
    set result {}
    foreach time $times {
        if {![string is double -strict $time] || $time < 0} {
            error "startup: a held time of \"$time\" is no time after enable"
        }
        set inputs [dict create]
        foreach {input column} $heldColumns {
            dict set inputs $input [measure::value_at $sampleTimes [measure::column $table $column] [expr {$enable + $time}]]
        }
        lappend result $inputs
    }
    return $result
}

# The QVCO's inputs at the operating point, from the settled node values
proc startup::settled_inputs {settled} {
    variable heldColumns
    set inputs [dict create]
    foreach input [dict keys $heldColumns] {
        if {![dict exists $settled $input]} {
            error "startup: the operating point has no $input"
        }
        dict set inputs $input [dict get $settled $input]
    }
    return $inputs
}

# Name part for a time after enable that sorts with the time, such as 02p55us
proc startup::time_label {time} {
    if {![string is double -strict $time] || $time < 0 || $time >= 100e-6} {
        error "startup: $time s is no time after enable up to 100 us"
    }
    return [string map {. p} [format %05.2fus [expr {$time * 1e6}]]]
}

# Text with one exact line replaced, which must be there exactly once
proc startup::replace_line {text old new} {
    set lines [split $text \n]
    set found [lsearch -exact -all $lines $old]
    if {[llength $found] != 1} {
        error "startup: the deck holds the line \"$old\" [llength $found] times, not once"
    }
    return [join [lreplace $lines [lindex $found 0] [lindex $found 0] $new] \n]
}

# The QVCO at the search band from its operating point, with every input that the start-up
# sets held at a value of the dict inputs (volts): the regulator's input by its filter, vctrl
# and vtrack through their bench sources, and the three varactor biases through the route's
# 2 kOhm from bench sources in place of the bias block's outputs, which end in their route
# resistors alone. Cells is the line that includes the kit cells the oscillator uses.
proc startup::held_deck {name inputs cells} {
    variable searchBand
    variable heldColumns
    variable heldStop
    set held [dict create]
    foreach input [dict keys $heldColumns] {
        if {![dict exists $inputs $input]} {
            error "startup: the held inputs have no $input"
        }
        set value [dict get $inputs $input]
        if {![string is double -strict $value]} {
            error "startup: the held $input of \"$value\" is no number"
        }
        dict set held $input [format %.6f $value]
    }
    set oscillator [plant::oscillator $searchBand [dict get $held vctrl]]
    set oscillator [replace_line $oscillator \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid route_a route_b route_t bias"]
    set oscillator [replace_line $oscillator "vvtrack vtrack_source 0 dc 0.85" "vvtrack vtrack_source 0 dc [dict get $held vtrack]"]
    set input [dict get $held vin]
    return [join [list \
        [bench::preamble "QVCO on the inputs that the start-up leaves"] \
        $cells \
        ".include \"$bench::root/spice/coil.spice\"" \
        $oscillator \
        "* varactor biases from the bench through the route's 2 kOhm" \
        "vhold_a hold_a 0 dc [dict get $held vbias]" \
        "xroute_a hold_a vvar_a 0 sky130_fd_pr__res_high_po_0p69 l=2" \
        "vhold_b hold_b 0 dc [dict get $held vbh]" \
        "xroute_b hold_b vvar_b 0 sky130_fd_pr__res_high_po_0p69 l=2" \
        "vhold_t hold_t 0 dc [dict get $held vbt]" \
        "xroute_t hold_t vvar_t 0 sky130_fd_pr__res_high_po_0p69 l=2" \
        "* the regulator's input filter (4 MOhm and 10 pF) holds it through the run" \
        ".ic v(xldo.vin)=$input v(xldo.vfilt)=$input" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option method=trap" \
        [plant::transient_lines $name [format %g $heldStop]] ".endc" ".end"] \n]
}

# Frequency of a held run's I tank over the held window, or "" where it does not oscillate
proc startup::held_frequency {table} {
    variable heldWindow
    return [dict get [plant::clock_figures $table {*}$heldWindow] frequency]
}

# Relative frequency errors, f / f_settled - 1, of a list of frequencies
proc startup::frequency_errors {frequencies settled} {
    if {![string is double -strict $settled] || $settled <= 0} {
        error "startup: a settled frequency of \"$settled\" Hz is no frequency"
    }
    if {[llength $frequencies] == 0} {
        error "startup: there are no frequencies to judge"
    }
    return [lmap frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "startup: a frequency of \"$frequency\" Hz is no frequency"
        }
        expr {$frequency / $settled - 1.0}
    }]
}

# Worst error, with its sign, at the times from start to stop
proc startup::calibration_worst {times errors start stop} {
    if {[llength $times] != [llength $errors]} {
        error "startup: [llength $times] times and [llength $errors] errors"
    }
    set worst ""
    foreach time $times value $errors {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "startup: the pair \"$time\" \"$value\" is no time and error"
        }
        if {$time < $start - 1e-12 || $time > $stop + 1e-12} {
            continue
        }
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "startup: no time lies from $start to $stop s"
    }
    return $worst
}

# The fast ramp's supply run named name, then the QVCO held at each of the held times and at
# the operating point. Returns a dict: times (seconds after enable), frequencies (Hz, or ""
# where the QVCO does not oscillate) and settled (the same at the operating point), startup
# (the fast ramp's start-up time in seconds, or "" where vdd_vco never settles within 2 mV),
# supply (the fast ramp's figures) and walls (seconds of each QVCO run, settled last). times
# replaces the held times where given.
proc startup::frequency_runs {name {times {}}} {
    variable ramps
    variable heldTimes
    if {[llength $times] == 0} {
        set times $heldTimes
    }
    set folder [bench::env SIGNOFF_DIR]
    set cells [plant::kit_cells $folder]
    set supply [supply_run $name [dict get $ramps fast] $times]
    set runs {}
    foreach time $times inputs [dict get $supply held] {
        lappend runs ${name}_qvco_[time_label $time] $inputs
    }
    lappend runs ${name}_qvco_settled [dict get $supply held,settled]
    set frequencies {}
    set walls {}
    foreach {run inputs} $runs {
        set started [clock milliseconds]
        bench::run $run [held_deck $run $inputs $cells]
        lappend walls [expr {([clock milliseconds] - $started) / 1e3}]
        lappend frequencies [held_frequency [measure::read_table [file join $folder $run.txt]]]
    }
    return [dict create times $times frequencies [lrange $frequencies 0 end-1] \
        settled [lindex $frequencies end] startup [dict get $supply startup] supply $supply walls $walls]
}

# The QVCO's frequency error against settled over the held times, for the model. Returns the
# dict of frequency_runs with errors added (f / f_settled - 1 at each time), and fails where
# the QVCO does not oscillate at a time or settled.
proc startup::frequency_table {name {times {}}} {
    set table [frequency_runs $name $times]
    dict set table errors [frequency_errors [dict get $table frequencies] [dict get $table settled]]
    return $table
}
