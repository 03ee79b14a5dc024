# Start-up of the bias block and the QVCO regulator from enable, as kutiq_ctrl drives them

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
    # The settled values are the operating point with both enables high. The run ends 60 us
    # after enable, and the means over its last two 5 us windows show how far it still moves.
    variable settleEnd 60e-6
    variable settleSpan 5e-6
    # tolerance on vdd_vco that the measured start-up time is read at
    variable startupTolerance 2e-3
    # the band search starts at band 8 with preset code 6, tap 15 of the reference string
    variable searchBand 8
    variable searchVctrl 0.75
}

# Time from the enable bit to the first band search count, at the register defaults
proc startup::search_delay {} {
    variable referencePeriod
    variable waitPower
    variable waitStart
    variable waitPreset
    return [expr {(2 + $waitPower + 1 + max($waitStart, $waitPreset) + 2) * $referencePeriod}]
}

# The deck: supply through the package, enable and the regulator's enable from one flip-flop
# through 1 kOhm each, the preset bits at code 6, the bias block and regulator as the top level
# wires them. The cores' DC load at the operating point is stood in by 150 Ohm (about 10 mA,
# more than the 7 mA they draw at tt), the varactor biases end in the QVCO's own input filters,
# and the bias currents end in their receiving diodes.
# With settled set, the deck holds both enables high and gives its operating point instead.
proc startup::supply_deck {name ramp {settled 0}} {
    variable enableDelay
    variable settleEnd
    set enable [expr {$ramp + $enableDelay}]
    set stop [expr {$enable + $settleEnd}]
    set nodes {vdd_vco vref vbt vbias vbh}
    if {$settled} {
        set supply "vsup vsup 0 dc {vdd}"
        set enableSource "ven en_source 0 dc {vdd}"
        set analysis [concat [list op] \
            [lmap node $nodes {format "let op_%s = v(%s)" $node $node}] \
            [lmap node $nodes {format "print op_%s" $node}]]
    } else {
        set supply "vsup vsup 0 pwl(0 0 $ramp {vdd})"
        set enableSource "ven en_source 0 pwl(0 0 $enable 0 [expr {$enable + 50e-12}] {vdd})"
        set analysis [list "tran 5n $stop 0 20n" \
            "wrdata $name.txt v(en) v(vdd_vco) v(vref) v(xldo.run) v(xldo.vin) v(vbt) v(vbias) v(vbh)"]
    }
    return [join [list \
        [bench::preamble "start-up of the bias block and the QVCO regulator, supply ramp $ramp s"] \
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
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        "xldo vdd 0 ldo_en vref ib_ldo vdd_vco ldo" \
        "* the cores' DC load at their operating point" \
        "rcores vdd_vco 0 150" \
        "* the QVCO's own filters on the varactor biases" \
        "xrfa vvar_a vbias 0 sky130_fd_pr__res_high_po_0p35 l=5.4" \
        "xcfa vbias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "xrfb vvar_b vbh 0 sky130_fd_pr__res_high_po_0p35 l=5.4" \
        "xcfb vbh 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "xrft vvar_t vbt 0 sky130_fd_pr__res_high_po_0p35 l=5.4" \
        "xcft vbt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
        "* the varactor gates of both cores, each as its small-signal capacitance (varactor and" \
        "* tap) behind its own resistor: four tracking gates of 5.2 pF on vbt, four main gates of" \
        "* 0.7 pF each on vbias and vbh. The swing and its rectified charge are not in this deck." \
        {*}[gate_loads] \
        "* receiving diodes of the bias currents" \
        "xd_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_dum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xd_track ib_track ib_track 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16" \
        "* the tracking integrator's mid preset input, its gate alone as in hold" \
        "xd_mid 0 vmid 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.74 ps=51.74" \
        "* wire" \
        "cwmid vmid 0 20f" \
        "cwpre vpre 0 0.2p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option method=trap" \
        {*}$analysis \
        ".endc" \
        ".end"] \n]
}

# Bench lines for the varactor gates that hang on the three biases, four of each
proc startup::gate_loads {} {
    set lines {}
    foreach {node length side} {vbt 0.6 51 vbias 5.4 18.7 vbh 5.4 18.7} {
        for {set gate 1} {$gate <= 4} {incr gate} {
            lappend lines "xrg_${node}_$gate $node g_${node}_$gate 0 sky130_fd_pr__res_high_po_0p35 l=$length"
            lappend lines "xcg_${node}_$gate g_${node}_$gate 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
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
# needs time, v(en), v(vdd_vco), v(vref), v(xldo.run), v(xldo.vin) and the three varactor biases.
# The start-up time is the last time vdd_vco lies outside its tolerance, or "" if it still
# does at the end of the record.
proc startup::supply_figures {table settledValues vdd} {
    variable settleSpan
    variable calibrationEnd
    variable startupTolerance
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
    foreach node {vdd_vco vref vbt vbias vbh} {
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

# Runs the supply deck for one ramp and returns its figures
proc startup::supply_run {name ramp} {
    set log [bench::run ${name}_op [supply_deck ${name}_op $ramp 1]]
    set settled [dict create]
    foreach node {vdd_vco vref vbt vbias vbh} {
        dict set settled $node [bench::result $log op_$node]
    }
    bench::run $name [supply_deck $name $ramp]
    set table [measure::read_table [file join [bench::env SIGNOFF_DIR] $name.txt]]
    return [supply_figures $table $settled [bench::vdd]]
}
