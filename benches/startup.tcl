# Start-up bench: the bias block, the QVCO regulator and the preset from enable, as kutiq_ctrl
# drives them, and the QVCO's frequency on the inputs they leave while calibration counts
source [file join [file dirname [info script]] lib startup.tcl]

set folder [bench::setup]
set started [clock milliseconds]

# The fast ramp also gives the QVCO's inputs for the held runs
set held [startup::frequency_runs supply_fast]
set runs [dict create fast [dict get $held supply]]
dict set runs slow [startup::supply_run supply_slow [dict get $startup::ramps slow]]

# Worst of the two ramps for each figure, keeping its sign
proc worst_of {runs key} {
    set worst ""
    foreach ramp [dict keys $runs] {
        set value [dict get $runs $ramp $key]
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

foreach ramp [dict keys $runs] {
    set figures [dict get $runs $ramp]
    bench::figure handover_us_$ramp [expr {[dict get $figures handover] * 1e6}] %.3f
    if {[dict get $figures startup] eq ""} {
        bench::note "$ramp ramp: vdd_vco is still more than 2 mV from its operating point at the end of the run"
    } else {
        bench::figure startup_us_$ramp [expr {[dict get $figures startup] * 1e6}] %.3f
    }
    bench::figure supply_end_mv_$ramp [expr {[dict get $figures vdd_vco,end] * 1e3}] %.3f
    bench::figure supply_search_mv_$ramp [expr {[dict get $figures vdd_vco,search] * 1e3}] %.3f
    bench::figure supply_calibration_mv_$ramp [expr {[dict get $figures vdd_vco,calibration] * 1e3}] %.3f
    bench::figure vdd_vco_settled_v_$ramp [dict get $figures vdd_vco,settled] %.5f
}
set search [worst_of $runs vdd_vco,search]
set calibration [worst_of $runs vdd_vco,calibration]
if {[dict get $runs fast startup] ne "" && [dict get $runs slow startup] ne ""} {
    bench::figure startup_us [expr {max([dict get $runs fast startup], [dict get $runs slow startup]) * 1e6}] %.3f
}
bench::figure search_start_us [expr {[startup::search_delay] * 1e6}] %.3f
bench::figure supply_error_mv [expr {max(abs($search), abs($calibration)) * 1e3}] %.3f
bench::figure vref_search_mv [expr {[worst_of $runs vref,search] * 1e3}] %.3f
foreach node {vctrl vtrack vmid vpre} {
    bench::figure ${node}_search_mv [expr {[worst_of $runs $node,search] * 1e3}] %.3f
}
# The varactor biases at the first count and through calibration, worst of the three
set biases [lmap node {vbt vbias vbh} {worst_of $runs $node,search}]
bench::figure bias_search_mv [expr {[lindex [measure::worst [lmap value $biases {expr {abs($value)}}]] 0] * 1e3}] %.3f
set biases [lmap node {vbt vbias vbh} {worst_of $runs $node,calibration}]
bench::figure bias_calibration_mv [expr {[lindex [measure::worst [lmap value $biases {expr {abs($value)}}]] 0] * 1e3}] %.3f
set drifts [lmap node $startup::nodes {expr {abs([worst_of $runs $node,drift])}}]
bench::figure settled_drift_mv [expr {[lindex [measure::worst $drifts] 0] * 1e3}] %.3f

# The QVCO at band 8 and the search's preset, from its operating point with the regulator's
# input held where the worse ramp left it at the first count, and again where it settles.
# The input's filter holds it for the 30 ns of the run (4 MOhm and 10 pF).
set worstRamp [lindex [dict keys $runs] 0]
foreach ramp [dict keys $runs] {
    if {abs([dict get $runs $ramp vdd_vco,search]) > abs([dict get $runs $worstRamp vdd_vco,search])} {
        set worstRamp $ramp
    }
}
set searchInput [dict get $runs $worstRamp vin,search]
set settledInput [dict get $runs $worstRamp vref,settled]
set oscillation {}
foreach {name input} [list qvco_search $searchInput qvco_settled $settledInput] {
    set deck [join [list \
        [bench::preamble "QVCO at the band search's supply"] \
        [plant::kit_cells $folder] \
        ".include \"$bench::root/spice/coil.spice\"" \
        [plant::oscillator $startup::searchBand $startup::searchVctrl] \
        ".ic v(xldo.vin)=$input v(xldo.vfilt)=$input" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option method=trap" \
        [plant::transient_lines $name 30n {v(vdd_vco)}] ".endc" ".end"] \n]
    bench::run $name $deck
    set table [measure::read_table [file join $folder $name.txt]]
    set clock [plant::clock_figures $table 26e-9 30e-9]
    dict set oscillation $name swing [expr {min([dict get $clock swing_i], [dict get $clock swing_q])}]
    dict set oscillation $name frequency [dict get $clock frequency]
    dict set oscillation $name supply [startup::time_mean [measure::column $table time] [measure::column $table v(vdd_vco)] 26e-9 30e-9]
}
bench::figure search_input_v $searchInput %.4f
bench::figure search_supply_v [dict get $oscillation qvco_search supply] %.4f
bench::figure settled_supply_v [dict get $oscillation qvco_settled supply] %.4f
bench::figure search_swing_v [dict get $oscillation qvco_search swing] %.4f
bench::figure settled_swing_v [dict get $oscillation qvco_settled swing] %.4f
set searchFrequency [dict get $oscillation qvco_search frequency]
set settledFrequency [dict get $oscillation qvco_settled frequency]
if {$searchFrequency eq "" || $settledFrequency eq ""} {
    bench::note "the QVCO does not oscillate at the band search's supply, so it has no frequency error"
} else {
    bench::figure search_frequency_ppm [measure::ppm $searchFrequency $settledFrequency] %.1f
}

# The QVCO at band 8 with every input that the start-up sets held where the fast ramp leaves
# it at each held time, against the same run on the operating point's inputs
set settledFrequency [dict get $held settled]
foreach time [dict get $held times] wall [lrange [dict get $held walls] 0 end-1] {
    bench::note [format "held run at %.2f us: %.1f s" [expr {$time * 1e6}] $wall]
}
bench::note [format "held run on the settled inputs: %.1f s" [lindex [dict get $held walls] end]]
bench::figure held_runs_wall_s [tcl::mathop::+ {*}[dict get $held walls]] %.1f
if {$settledFrequency eq ""} {
    bench::note "the QVCO does not oscillate on the settled inputs, so the held runs have no frequency error"
} else {
    bench::figure held_settled_frequency_mhz [expr {$settledFrequency / 1e6}] %.3f
    set judged {}
    set errors {}
    set silent {}
    foreach time [dict get $held times] frequency [dict get $held frequencies] {
        set label [startup::time_label $time]
        if {$frequency eq ""} {
            lappend silent $time
            bench::note "the QVCO does not oscillate on the inputs held at [format %.2f [expr {$time * 1e6}]] us"
            continue
        }
        set relative [lindex [startup::frequency_errors [list $frequency] $settledFrequency] 0]
        lappend judged $time
        lappend errors $relative
        bench::figure frequency_error_ppm_$label [expr {$relative * 1e6}] %.1f
        bench::figure frequency_error_mhz_$label [expr {$relative * $settledFrequency / 1e6}] %.4f
    }
    set missed [lmap time $silent {if {$time <= $startup::calibrationEnd} {set time} else continue}]
    if {[llength $missed] > 0} {
        bench::note "calibration counts a QVCO that does not oscillate, so it has no frequency error"
    } else {
        set worst [startup::calibration_worst $judged $errors [startup::search_delay] $startup::calibrationEnd]
        bench::figure calibration_frequency_mhz [expr {abs($worst) * $settledFrequency / 1e6}] %.4f
        bench::figure calibration_frequency_signed_mhz [expr {$worst * $settledFrequency / 1e6}] %.4f
        bench::figure calibration_frequency_ppm [expr {$worst * 1e6}] %.1f
    }
}

bench::figure startup_bench_wall_s [expr {([clock milliseconds] - $started) / 1e3}] %.1f
