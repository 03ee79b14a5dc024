# Step response of the settling run against the phase-domain model

source [file join [file dirname [info script]] blocks.tcl]

namespace eval step {
    variable figureNames {model_step_settle_us model_step_overshoot_pct model_step_peak_us run_step_settle_us
        run_step_overshoot_pct run_step_peak_us model_response_difference_pct model_overshoot_difference_pct
        model_peak_difference_pct model_error_pct model_settle_overshoot_error_pct model_curve_difference_pct}
    # the parts of model_error_pct, which is the largest of them
    variable errorParts {model_response_difference_pct model_overshoot_difference_pct model_peak_difference_pct}
    # probe sine on vcp for the pump's capacitance
    variable probeFrequency 2e6
    variable probeAmplitude 20e-3
    variable probeWarmup 30e-9
    variable probePeriods 1
}

# Div lag behind each reference edge from a time on, as {time lag ...}. The edges are paired in
# order from the first of each after start, as the detector pairs them. A lag of a whole
# period means the detector slipped a cycle, and a missing div edge a stalled divider, and
# either voids the step.
proc step::cycle_lags {divEdges refEdges start period} {
    set divs [lrange $divEdges [lsearch -real -sorted -bisect $divEdges $start]+1 end]
    set refs [lrange $refEdges [lsearch -real -sorted -bisect $refEdges $start]+1 end]
    if {[llength $refs] < 2 || [llength $divs] < 2} {
        error "step: fewer than two div and reference edges after [format %.4f [expr {$start * 1e6}]] us"
    }

    # the last reference edge may come after the run's last div edge
    if {[llength $divs] < [llength $refs] - 1} {
        error "step: [llength $refs] reference edges but [llength $divs] div edges after the start"
    }
    set result {}
    foreach ref $refs div [lrange $divs 0 [llength $refs]-1] {
        if {$div eq ""} {
            break
        }
        set lag [expr {$div - $ref}]
        if {abs($lag) >= $period} {
            error [format "step: div lags the reference edge at %.4f us by %.2f ns, a slipped cycle" [expr {$ref * 1e6}] [expr {$lag * 1e9}]]
        }
        lappend result $ref $lag
    }
    return $result
}

# Lags of the pump's charge run in ns: the model bench's set, carried past the initial error
# on its side in steps of 0.75 ns. The charge window opens 3 ns before the reference edge, so
# early lags stop at -2.5 ns; the model extends the curve beyond with its outer slopes.
proc step::charge_lags {initial {base {-1.0 -0.5 -0.2 0.0 0.2 0.4 0.5 0.6 0.8 1.1 1.5}}} {
    set reach [expr {abs($initial) * 1e9 + 0.5}]
    set lags $base
    if {$initial > 0} {
        for {set lag [expr {[lindex $base end] + 0.75}]} {$lag < min($reach, 6.0) + 0.75} {set lag [expr {$lag + 0.75}]} {
            lappend lags [format %.2f $lag]
        }
    } else {
        for {set lag [expr {[lindex $base 0] - 0.75}]} {$lag > -min($reach, 2.5) - 0.75} {set lag [expr {$lag - 0.75}]} {
            set lags [linsert $lags 0 [format %.2f [expr {max($lag, -2.5)}]]]
        }
    }
    return [lsort -real -unique $lags]
}

# Components of a signal at a frequency over whole periods from a time on, as {cosine sine}
# amplitudes with the phase counted from that time
proc step::quadrature {times values frequency start periods} {
    set stop [expr {$start + $periods / double($frequency)}]
    if {$periods < 1 || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error [format "step: the record does not hold %s periods of %.3g Hz from %.4g s" $periods $frequency $start]
    }
    set windowTimes [list $start]
    set windowValues [list [measure::value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend windowTimes $time
            lappend windowValues $value
        }
    }
    lappend windowTimes $stop
    lappend windowValues [measure::value_at $times $values $stop]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cosine [lmap time $windowTimes value $windowValues {expr {$value * cos($omega * ($time - $start))}}]
    set sine [lmap time $windowTimes value $windowValues {expr {$value * sin($omega * ($time - $start))}}]
    return [list [expr {2.0 * [measure::average $windowTimes $cosine $start $stop]}] \
        [expr {2.0 * [measure::average $windowTimes $sine $start $stop]}]]
}

# Capacitance on vcp from the probe source's current under a sine on vcp. The probe's current
# runs into the node's capacitance as -C dv/dt.
proc step::probe_capacitance {table} {
    variable probeFrequency
    variable probeAmplitude
    variable probeWarmup
    variable probePeriods
    lassign [quadrature [measure::column $table time] [measure::column $table i(vprobe)] \
        $probeFrequency $probeWarmup $probePeriods] cosine
    set capacitance [expr {-$cosine / ($probeAmplitude * 2.0 * acos(-1) * $probeFrequency)}]
    if {$capacitance <= 0} {
        error [format "step: the pump's capacitance on vcp reads %.3g F, which is not positive" $capacitance]
    }
    return $capacitance
}

# The pump's own capacitance on vcp while it switches at a fixed lag: a run of PFD and pump
# as in the charge run, with a sine on vcp. The switching pump shows about twice what an .ac
# of the idle pump gives, and less at 5 MHz than at 2 MHz, so the probe runs at 2 MHz. Its
# 20 mV stand clear of the pump's charge scatter from cycle to cycle, which made single
# periods at 5 mV differ by up to 30%. At ss_hot the capacitance still rises for about a
# microsecond after the operating point, so the short warm-up reads it about 8% low there.
proc step::pump_capacitance {code volts lag} {
    variable probeFrequency
    variable probeAmplitude
    variable probeWarmup
    variable probePeriods
    set folder [bench::env SIGNOFF_DIR]
    set stop [expr {$probeWarmup + $probePeriods / $probeFrequency + 5e-9}]
    set lags [lrepeat [expr {int(ceil($stop / 10e-9))}] $lag]
    lassign [blocks::edge_sources $lags] ref div
    set deck [join [list \
        [bench::preamble "Kutiq loop bench, pump capacitance on vcp"] \
        [plant::kit_cells $folder] \
        [blocks::pump_lines $code] \
        [blocks::drive_lines $ref $div] \
        "vprobe vcp 0 dc $volts sin($volts $probeAmplitude $probeFrequency $probeWarmup)" \
        "* as in the charge run, where trap stopped on a time step at a reference edge" \
        ".options method=gear" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 5p $stop 0 50p" "wrdata pump_capacitance.txt i(vprobe)" ".endc" ".end"] \n]
    bench::run pump_capacitance $deck
    return [probe_capacitance [measure::read_table [file join $folder pump_capacitance.txt]]]
}

# Parameters of the settling run's blocks for the model's step command: the band's curve,
# the filter, the pump's capacitance on vcp, the charge curve at the trim code, and no
# divider delay, which the run leaves out
proc step::write_parameters {path band curve charge filter code capacitance} {
    set pairs {}
    foreach {vctrl frequency} $curve {
        lappend pairs "\[[blocks::json_number $vctrl], [blocks::json_number $frequency]\]"
    }
    set text [blocks::json_object [list \
        corner "\"[bench::corner]\"" \
        reference_hz 1e8 \
        curves [blocks::json_object [list $band "\[[join $pairs {, }]\]"]] \
        filter [blocks::json_object [concat {*}[lmap {key value} $filter {list $key [blocks::json_number $value]}]]] \
        pump_capacitance_f [blocks::json_number $capacitance] \
        divider_delay_s 0 \
        charge [blocks::json_object [list \
            phase_s [blocks::json_list [dict get $charge phases]] \
            charge_c [blocks::json_list [dict get $charge charges]] \
            code $code \
            up_width_s [blocks::json_number [dict get $charge up_width]] \
            down_width_s [blocks::json_number [dict get $charge down_width]]]]]]
    bench::write $path $text\n
    return $path
}

proc step::write_lags {path lags} {
    set lines {}
    foreach {time lag} $lags {
        lappend lines [format "%.6e %.6e" $time $lag]
    }
    bench::write $path [join $lines \n]\n
    return $path
}

# Figures of the step command's output as a dict. Every name must be printed once with a
# number, because a figure that is silently missing would leave the row unjudged.
proc step::read_figures {output} {
    variable figureNames
    variable errorParts
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $figureNames} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "step: the model printed $name twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "step: the model printed $name = $value, which is no number"
        }
        dict set figures $name $value
    }
    foreach name $figureNames {
        if {![dict exists $figures $name]} {
            error "step: the model printed no $name"
        }
    }

    # both sides print two decimals
    set worst [tcl::mathfunc::max {*}[lmap name $errorParts {dict get $figures $name}]]
    if {abs([dict get $figures model_error_pct] - $worst) > 0.006} {
        error [format "step: the model printed model_error_pct = %s, but the largest of its parts is %.2f" \
            [dict get $figures model_error_pct] $worst]
    }
    return $figures
}

# The model's step command from the run's own start, the filter's nodes {c1 vcp vctrl} at the
# first reference edge, compared with the run's lags
proc step::model_figures {parameters lagsPath band trim start initial ratio fraction integerCycles} {
    set script [file join $bench::root model kutiq_model.py]
    lassign $start c1 vcp vctrl
    set command [list python3 $script step $parameters --band $band --trim $trim \
        --c1 [format %.6f $c1] --vcp [format %.6f $vcp] \
        --vctrl [format %.6f $vctrl] --phase-error-ns [format %.6f [expr {$initial * 1e9}]] \
        --ratio [format %.9f $ratio] --fraction-word $fraction --integer-cycles $integerCycles --run $lagsPath]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "step: the model failed: $output"
    }
    return [read_figures $output]
}
