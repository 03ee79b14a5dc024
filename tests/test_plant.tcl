# Known-answer tests of the curve helpers that choose the band and the gain
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib plant.tcl]

set rising {0.40 2.400e9 0.85 2.430e9 1.30 2.445e9}
set falling {0.40 2.445e9 0.85 2.430e9 1.30 2.400e9}

test voltage-rising {a frequency inside a rising curve gives its voltage} -body {
    format %.4f [plant::voltage_for $rising 2.415e9]
} -result 0.6250

test voltage-falling {the same on a falling curve, from the other end} -body {
    format %.4f [plant::voltage_for $falling 2.415e9]
} -result 1.0750

test voltage-outside {a frequency outside the curve gives nothing} -body {
    list [plant::voltage_for $rising 2.39e9] [plant::voltage_for $rising 2.45e9]
} -result {{} {}}

test slope-segments {the local slope comes from the segment that holds the voltage, not the chord} -body {
    list [format %.1f [expr {[plant::slope_at $rising 0.6] / 1e6}]] [format %.1f [expr {[plant::slope_at $rising 1.0] / 1e6}]] [format %.1f [expr {[plant::slope_at $falling 1.0] / 1e6}]]
} -result {66.7 33.3 -66.7}

test slope-outside {a voltage outside the curve fails} -body {
    plant::slope_at $rising 1.4
} -returnCodes error -match glob -result {*outside*}

test preset-bits {a preset code ties pre0 to pre3 high or low with pre0 as its LSB} -body {
    regexp -all -inline {xpre[0-3] 0 0 vdd vdd \S+ \S+} [plant::preset_bits 9]
} -result {{xpre0 0 0 vdd vdd pre0 pre0_low} {xpre1 0 0 vdd vdd pre1_high pre1} {xpre2 0 0 vdd vdd pre2_high pre2} {xpre3 0 0 vdd vdd pre3 pre3_low}}

test bit-alterable {a bit that a run may alter keeps its source, v and the bit's name, behind a kit buffer} -body {
    plant::bit b0 0
} -result "vb0 b0_source 0 dc 0\nxb0 b0_source 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2"

test tie-levels {a high tie takes the cell's HI pin and a low tie its LO pin} -body {
    list [plant::tie en 1] [plant::tie pre_en 0]
} -result {{xen 0 0 vdd vdd en en_low sky130_fd_sc_hd__conb_1} {xpre_en 0 0 vdd vdd pre_en_high pre_en sky130_fd_sc_hd__conb_1}}

test preset-code-line {a straight curve gives the code of the target's voltage, in either half} -body {
    set line {0.40 2.400e9 1.30 2.445e9}
    list [plant::preset_code $line 2.420e9] [plant::preset_code $line 2.435e9]
} -result {7 13}

test preset-code-chord {a curve that flattens at the top is read on a chord about the lock code (0.956 V), where counts at 0.45, 0.85 and 1.20 V gave code 11} -body {
    set top {0.40 2.4244e9 0.55 2.4309e9 0.70 2.4421e9 0.85 2.4526e9 1.00 2.4616e9 1.15 2.4681e9 1.30 2.4708e9}
    plant::preset_code $top 2.459e9
} -result 10

test preset-code-count {a count is the floor of fvco/2 over the reference cycles} -body {
    list [plant::count {0.40 2.4e9 1.30 2.49e9} 6 64 100e6] [plant::count {0.40 2.4e9 1.30 2.49e9} 0 256 100e6]
} -result {779 3078}

test preset-code-ends {targets below and above the counted reach take the end codes} -body {
    set line {0.40 2.400e9 1.30 2.445e9}
    list [plant::preset_code $line 2.3e9] [plant::preset_code $line 2.5e9]
} -result {0 15}

test preset-code-falling {a curve that does not rise fails} -body {
    plant::preset_code $falling 2.42e9
} -returnCodes error -match glob -result {*does not rise*}

test frequency-outside {a voltage outside the curve fails} -body {
    plant::frequency_at $rising 0.3
} -returnCodes error -match glob -result {*outside*}

# Synthetic oscillator records in wrdata form: CMOS outputs from sines, tanks with an envelope
set ::env(SIGNOFF_VDD) 1.8
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kutiq_plant_[pid]]
file mkdir $folder

proc write_record {path stop step frequencies qLag amplitude {envelope 0} {probes {}}} {
    set pi [expr {acos(-1)}]
    set names {time v(clk_i_p) v(clk_q_p) v(clk_i_n) v(ip) v(in) v(qp) v(qn)}
    foreach {name value} $probes {
        lappend names $name
    }
    set lines [list [join $names " "]]
    set phase 0.0
    set previous 0.0
    for {set index 0} {$index * $step <= $stop + 1e-18} {incr index} {
        set time [expr {$index * $step}]
        set frequency [expr {$time < 0.75 * $stop ? [lindex $frequencies 0] : [lindex $frequencies 1]}]
        set phase [expr {$phase + 2 * $pi * $frequency * ($time - $previous)}]
        set previous $time
        set grow [expr {$envelope > 0 ? 1.0 - exp(-$time / $envelope) : 1.0}]
        set i [expr {sin($phase)}]
        set q [expr {sin($phase - $qLag * $pi / 180.0)}]
        set row [list $time [expr {0.9 + 0.9 * $i}] [expr {0.9 + 0.9 * $q}] [expr {0.9 - 0.9 * $i}] \
            [expr {0.7 + $grow * $amplitude * $i}] [expr {0.7 - $grow * $amplitude * $i}] \
            [expr {0.7 + $grow * $amplitude * $q}] [expr {0.7 - $grow * $amplitude * $q}]]
        foreach {name value} $probes {
            lappend row [apply [list t $value] $time]
        }
        lappend lines [join $row " "]
    }
    bench::write $path [join $lines \n]\n
}

test two-windows-order {the later window reads the later frequency, swing and lag} -setup {
    write_record [file join $folder chirp.txt] 8e-9 2e-12 {2.4e9 2.5e9} 90 0.6
} -body {
    lassign [plant::two_windows [file join $folder chirp.txt] 2e-9] earlier later
    list [format %.3f [expr {[dict get $earlier frequency] / 1e9}]] [format %.3f [expr {[dict get $later frequency] / 1e9}]] \
        [format %.2f [dict get $later swing_i]] [format %.1f [dict get $later iq_phase]] [format %.1f [dict get $later duty_i]]
} -result {2.400 2.500 2.40 90.0 50.0}

test two-windows-leading {Q leading I reads -90 degrees and a 180 degree error} -setup {
    write_record [file join $folder leading.txt] 4e-9 2e-12 {2.4e9 2.4e9} -90 0.6
} -body {
    lassign [plant::two_windows [file join $folder leading.txt] 2e-9] -> later
    list [format %.1f [dict get $later iq_phase]] [format %.1f [dict get $later iq_error]]
} -result {-90.0 180.0}

test two-windows-dead {a tank that does not swing gives no frequency and zero swing, not an error} -setup {
    write_record [file join $folder dead.txt] 4e-9 2e-12 {0 0} 90 0.0
} -body {
    lassign [plant::two_windows [file join $folder dead.txt] 2e-9] -> later
    list [dict get $later frequency] [format %.3f [dict get $later swing_i]]
} -result {{} 0.000}

test start-time-known {a tank growing with a 1 ns envelope reaches 90% at 2.3 ns} -setup {
    write_record [file join $folder growing.txt] 12e-9 2e-12 {2.4e9 2.4e9} 90 0.6 1e-9
} -body {
    expr {abs([plant::start_time [file join $folder growing.txt] 2e-9] - 2.3e-9) < 0.25e-9}
} -result 1

test start-time-dead {a tank that never swings has no start-up time} -setup {
    write_record [file join $folder dead.txt] 4e-9 2e-12 {0 0} 90 0.0
} -body {
    plant::start_time [file join $folder dead.txt] 2e-9
} -result {}

test running-state-known {supply at the start, pass gate at the end, bias drop from 8 to 12 ns} -setup {
    write_record [file join $folder state.txt] 24e-9 20e-12 {2.4e9 2.4e9} 90 0.6 0 \
        {v(vdd_vco) {expr {1.35}} v(xldo.pg) {expr {$t < 19e-9 ? 0.85 : 0.80}} v(xvco.vbias) {expr {$t < 1e-9 ? 1.04 : 0.99}}}
} -body {
    set state [plant::running_state [file join $folder state.txt]]
    lmap key {supply pass_gate bias drop} {format %.3f [dict get $state $key]}
} -result {1.350 0.800 1.040 0.050}

test running-state-short {a settle run shorter than 20 ns fails} -setup {
    write_record [file join $folder short.txt] 10e-9 20e-12 {2.4e9 2.4e9} 90 0.6 0 \
        {v(vdd_vco) {expr {1.35}} v(xldo.pg) {expr {0.8}} v(xvco.vbias) {expr {1.0}}}
} -body {
    plant::running_state [file join $folder short.txt]
} -returnCodes error -match glob -result {*too short*}

test running-state-missing {a settle run without the regulator probe fails} -setup {
    write_record [file join $folder bare.txt] 24e-9 20e-12 {2.4e9 2.4e9} 90 0.6
} -body {
    plant::running_state [file join $folder bare.txt]
} -returnCodes error -match glob -result {*no column*}

test preload-lift {gates start above the bias by the drop only with lift} -body {
    set state [dict create supply 1.35 pass_gate 0.8 bias 1.04 drop 0.05]
    list [regexp {gp\)=1\.09000} [plant::preload $state]] [regexp {gp\)=1\.04000} [plant::preload $state 0]]
} -result {1 1}

test preload-prefix {a prefix reaches every node of the state, and no node goes without it} -body {
    set state [dict create supply 1.35 pass_gate 0.8 bias 1.04 drop 0.05]
    set text [plant::preload $state 1 0 xkutiq.]
    list [regexp -all {v\(xkutiq\.} $text] [regexp -all {v\((?!xkutiq\.)} $text]
} -result {8 0}

# Node states in wrnodev form, with the coils' currents in the run's table
proc write_state {run lines {iCurrent 0.023} {qCurrent -0.007}} {
    global folder
    bench::write [file join $folder $run.ic] "* Intermediate Transient Solution\n[join $lines \n]\n"
    bench::write [file join $folder $run.txt] [join [list \
        "time v(ip) l.xcoil_i.lseries#branch l.xcoil_q.lseries#branch" \
        "0 0.7 0.009 0.0002" "1e-9 0.6 0.001 0.001" "2e-9 0.5 $iCurrent $qCurrent"] \n]\n
}

set stateNodes {
    ".ic v(vdd) = 1.8" ".ic v(vdd_vco) = 1.35" ".ic v(vctrl) = 0.8355" ".ic v(vctrl_source) = 0.85"
    ".ic v(xr3.x0.rb) = 0.8495" ".ic v(ip) = 0.5" ".ic v(in) = 0.8" ".ic v(qp) = 1.3" ".ic v(qn) = 0"
    ".ic v(xldo.pg) = 0.79" ".ic v(xldo.pgc) = 0.791" ".ic v(xvco.vbias) = 1.036"
    ".ic v(xvco.xcorei.gp) = 0.92" ".ic v(xvco.xcorei.gn) = 1.17"
    ".ic v(xvco.xcorei.pb3) = 1.656" ".ic v(xvco.xcorei.nb3) = 1.944"
    ".ic v(xvco.xcorei.xrb3p.x0.rb) = 1.656" ".ic v(xvco.xcorei.xrb3n.x0.rb) = 1.944"
    ".ic v(xvco.xcorei.pb0) = -0.05" ".ic v(xvco.xcorei.nb0) = 0.03"
    ".ic v(xvco.xcoreq.pb0) = 0.02" ".ic v(xvco.xcoreq.nb0) = 0.03"
    ".ic v(xvco.xcoreq.pb3) = 2.424" ".ic v(xvco.xcoreq.nb3) = 1.176"
}

proc ic_value {text node} {
    if {![regexp "\\.ic v\\([string map {. \\.} $node]\\)=(\\S+)" $text -> value]} {
        error "no .ic for $node"
    }
    return [format %.4f $value]
}

test snapshot-known {every node and both coil currents come back, with their signs} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state known $stateNodes
} -body {
    set state [plant::snapshot known 8 0.85]
    list [dict get $state nodes vctrl] [dict get $state nodes xvco.xcorei.pb3] [dict get $state currents] \
        [dict get $state band] [dict size [dict get $state nodes]]
} -result {0.8355 1.656 {xcoil_i 0.023 xcoil_q -0.007} 8 24}

test snapshot-missing {a run that left no node state fails} -setup {
    set ::env(SIGNOFF_DIR) $folder
    file delete -force [file join $folder gone.ic]
} -body {
    plant::snapshot gone 8 0.85
} -returnCodes error -match glob -result {*no node state*}

test snapshot-garbled {a node value that is no number fails} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state garbled [concat $stateNodes {".ic v(xvco.vbias) = 1.0x36"}]
} -body {
    plant::snapshot garbled 8 0.85
} -returnCodes error -match glob -result {*no number*}

test snapshot-incomplete {a state without the control node fails} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state incomplete [lsearch -all -inline -not $stateNodes {*v(vctrl) =*}]
} -body {
    plant::snapshot incomplete 8 0.85
} -returnCodes error -match glob -result {*no vctrl*}

test snapshot-no-coil {a table without the coil currents fails} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state bare $stateNodes
    bench::write [file join $folder bare.txt] "time v(ip)\n0 0.7\n1e-9 0.6\n2e-9 0.5\n"
} -body {
    plant::snapshot bare 8 0.85
} -returnCodes error -match glob -result {*no column*}

test restart-control {the control node moves with its source and the gates stay} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state control $stateNodes
} -body {
    set text [dict get [plant::restart [plant::snapshot control 8 0.85] 8 0.55] ic]
    lmap node {vctrl vctrl_source xr3.x0.rb xvco.xcorei.gp xvco.xcorei.pb3} {ic_value $text $node}
} -result {0.5355 0.5500 0.5495 0.9200 1.6560}

test restart-plates {a bit that opens lifts its plates to vdd with the tank's swing, one that closes grounds them} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state plates $stateNodes
} -body {
    set text [dict get [plant::restart [plant::snapshot plates 8 0.85] 1 0.85] ic]
    lmap node {xvco.xcorei.pb0 xvco.xcorei.nb0 xvco.xcoreq.pb0 xvco.xcoreq.nb0 xvco.xcorei.pb3 xvco.xcorei.xrb3n.x0.rb xvco.xcoreq.nb3} {
        ic_value $text $node
    }
} -result {1.6560 1.9440 2.4240 1.1760 0.0000 0.0000 0.0000}

test restart-supply {a supply step moves vdd and the pass gate, not the regulated supply} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state supply $stateNodes
} -body {
    set text [dict get [plant::restart [plant::snapshot supply 8 0.85] 8 0.85 -0.025] ic]
    lmap node {vdd xldo.pg xldo.pgc vdd_vco} {ic_value $text $node}
} -result {1.7750 0.7650 0.7660 1.3500}

test restart-push {a push raises the cores' supply and leaves the bandgap-set varactor bias} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state push $stateNodes
} -body {
    set text [dict get [plant::restart [plant::snapshot push 8 0.85] 8 0.85 0 0.01] ic]
    lmap node {vdd_vco xvco.vbias xvco.xcorei.gp xldo.pg} {ic_value $text $node}
} -result {1.3600 1.0360 0.9200 0.7900}

test restart-currents {the coils start with the state's currents, signs kept} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_state currents $stateNodes 0.021 -0.0125
} -body {
    dict get [plant::restart [plant::snapshot currents 8 0.85] 8 0.85] alters
} -result {{alter @l.xcoil_i.lseries[ic] = 0.021} {alter @l.xcoil_q.lseries[ic] = -0.0125}}

# A first run's table: the I tank at 2.4 GHz, the control node 20 mV under 0.40 V with a
# ripple at twice the carrier, and the varactor bias 5 mV high with a ripple on its gates
proc write_first {run stop} {
    global folder stateNodes
    bench::write [file join $folder $run.ic] "[join $stateNodes \n]\n"
    set pi [expr {acos(-1)}]
    set lines [list "time v(ip) v(in) v(vctrl) v(xvco.vbias) v(xvco.xcorei.gp) l.xcoil_i.lseries#branch l.xcoil_q.lseries#branch"]
    for {set index 0} {$index * 4e-12 <= $stop + 1e-18} {incr index} {
        set time [expr {$index * 4e-12}]
        set phase [expr {2 * $pi * 2.4e9 * $time}]
        lappend lines [join [list $time [expr {0.65 + 0.6 * sin($phase)}] [expr {0.65 - 0.6 * sin($phase)}] \
            [expr {0.38 + 0.01 * cos(2 * $phase)}] 1.041 [expr {1.041 + 0.3 * sin($phase)}] 0.02 -0.01]]
    }
    bench::write [file join $folder $run.txt] [join $lines \n]\n
}

test recentre-known {each bias node moves by its target less its average, a resistor's inner node by half} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_first first 6e-9
} -body {
    set state [plant::recentre first 0 0.40 {vctrl 0.40 xvco.vbias 1.036 xvco.xcorei.gp 1.036}]
    set nodes [dict get $state nodes]
    list {*}[lmap node {vctrl xr3.x0.rb xvco.vbias xvco.xcorei.gp xvco.xcorei.gn} {format %.4f [dict get $nodes $node]}] \
        {*}[lmap node {vctrl xvco.vbias} {format %.4f [dict get $state shifts $node]}] [dict get $state band]
} -result {0.8555 0.8595 1.0310 0.9150 1.1700 0.0200 -0.0050 0}

test recentre-short {a first run of fewer than six cycles fails} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_first brief 1.5e-9
} -body {
    plant::recentre brief 0 0.40 {vctrl 0.40}
} -returnCodes error -match glob -result {*too few*}

test recentre-missing-probe {a target whose node the first run did not write fails} -setup {
    set ::env(SIGNOFF_DIR) $folder
    write_first unprobed 6e-9
} -body {
    plant::recentre unprobed 0 0.40 {xvco.xcoreq.gn 1.036}
} -returnCodes error -match glob -result {*no column*}

test plate-targets {set bits put their plates at the level, clear bits at ground, in both cores} -body {
    set targets [plant::plate_targets 9 1.71]
    list [dict size $targets] {*}[lmap node {xvco.xcorei.pb0 xvco.xcoreq.nb0 xvco.xcorei.pb1 xvco.xcoreq.nb3 xvco.xcoreq.pb2} {dict get $targets $node}]
} -result {16 1.71 1.71 0.0 1.71 0.0}

test oscillator-kick {a restarted deck has no start-up kick, a deck from rest has one} -body {
    list [regexp -all {\.ic } [plant::oscillator 8 0.85]] [regexp -all {\.ic } [plant::oscillator 8 0.85 0]]
} -result {1 0}

# The oscillator deck with its tracking source lines taken out, and that deck without the port
proc undriven_deck {} {
    set lines [lsearch -all -inline -not -regexp [split [plant::oscillator 8 0.85] \n] {vtrack_source|tracking bias}]
    return [join $lines \n]
}
proc portless_deck {} {
    return [string map [list "xvco vdd vdd_vco 0 vctrl vtrack b0" "xvco vdd vdd_vco 0 vctrl b0"] [undriven_deck]]
}

test tracking-bench {the oscillator deck drives its tracking port through a resistor} -body {
    plant::tracking_source [plant::oscillator 8 0.85]
} -result {port vtrack source vvtrack source_node vtrack_source resistor rvtrack}

test tracking-none {a deck whose QVCO has no tracking port gives nothing} -body {
    plant::tracking_source [portless_deck]
} -result {}

test tracking-found {a tracking port fed through a kit resistor or a plain one gives that source} -body {
    set deck [undriven_deck]
    set kit "$deck\nvvtrack vtrack_source 0 dc 0.85\nxrtrack vtrack_source vtrack 0 sky130_fd_pr__res_high_po_0p35 l=6"
    set plain "$deck\nrtrack vtrack bias_track 10k\nvbias_track bias_track 0 0.85"
    list [plant::tracking_source $kit] [plant::tracking_source $plain]
} -result {{port vtrack source vvtrack source_node vtrack_source resistor xrtrack} {port vtrack source vbias_track source_node bias_track resistor rtrack}}

test tracking-undriven {a tracking port with no source behind a resistor fails} -body {
    plant::tracking_source [undriven_deck]
} -returnCodes error -match glob -result {*no source*}

test tracking-garbled {a deck without the QVCO, or with a port count of neither form, fails} -body {
    list [catch {plant::tracking_source "vdd vdd 0 1.8"} first] $first \
        [catch {plant::tracking_source [string map [list "xvco vdd vdd_vco 0 vctrl b0" "xvco vdd vdd_vco vctrl b0"] [portless_deck]]} second] $second
} -match glob -result {1 {*no xvco line*} 1 {*14 nodes*}}

# State runs: slow nodes written as straight lines, 1 ns a row
proc write_slow {path stop supplySlope biasSlope} {
    set lines [list "time v(vdd_vco) v(xvco.vbias)"]
    for {set index 0} {$index <= round($stop / 1e-9)} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend lines [format "%.6g %.9g %.9g" $time [expr {1.3 + $supplySlope * $time}] [expr {1.0 + $biasSlope * $time}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test window-changes-known {a ramp moves by its slope times the window, with its sign, node by node} -setup {
    write_slow [file join $folder ramp.txt] 100e-9 1e6 -2e6
} -body {
    lmap {node change} [plant::window_changes [file join $folder ramp.txt] {v(xvco.vbias) v(vdd_vco)} 20e-9] {
        list $node [format %.4f $change]
    }
} -result {{v(xvco.vbias) -0.0400} {v(vdd_vco) 0.0200}}

test window-changes-short {a run shorter than two windows fails} -setup {
    write_slow [file join $folder brief.txt] 30e-9 1e6 1e6
} -body {
    plant::window_changes [file join $folder brief.txt] {v(vdd_vco)} 20e-9
} -returnCodes error -match glob -result {*too short*}

test window-changes-missing {a node the run did not keep fails} -setup {
    write_slow [file join $folder ramp.txt] 100e-9 1e6 1e6
} -body {
    plant::window_changes [file join $folder ramp.txt] {v(xldo.pg)} 20e-9
} -returnCodes error -match glob -result {*no column*}

# A runner that records its calls and writes each part with the bias slope it is given
proc fake_runner {slopes part stop step tolerance restart} {
    lappend ::runnerCalls [list $part $stop $step $tolerance [expr {$restart ne ""}]]
    set index [expr {min([llength $::runnerCalls] - 1, [llength $slopes] - 1)}]
    write_slow [file join $::folder $part.txt] $stop 0 [lindex $slopes $index]
}

proc with_fake_restart {script} {
    rename plant::snapshot saved_snapshot
    rename plant::restart saved_restart
    proc plant::snapshot {run band vctrl} {return [list run $run]}
    proc plant::restart {state band vctrl args} {return [list ic [dict get $state run]]}
    catch {uplevel 1 $script} result options
    rename plant::snapshot {}
    rename plant::restart {}
    rename saved_snapshot plant::snapshot
    rename saved_restart plant::restart
    return -options $options $result
}

test state-run-settled {a coarse part that holds still goes straight to the fine tail, restarted} -setup {
    set ::env(SIGNOFF_DIR) $folder
    set ::runnerCalls {}
} -body {
    set parts [with_fake_restart {plant::state_run s 8 0.85 {fake_runner {1e3 1e3}}}]
    list $parts $::runnerCalls
} -output {*} -match glob -result {s_coarse {{s_coarse 400e-9 32p 30 0} {s 20e-9 8p {} 1}}}

test state-run-moving {a part that moves 6 mV in 50 ns runs on, and the tail starts from the last part} -setup {
    set ::env(SIGNOFF_DIR) $folder
    set ::runnerCalls {}
} -body {
    set parts [with_fake_restart {plant::state_run s 8 0.85 {fake_runner {1.2e5 -1e4 0}}}]
    list $parts [lmap call $::runnerCalls {lrange $call 0 1}] [lindex $::runnerCalls end 4]
} -output {*} -match glob -result {{s_coarse s_coarse2} {{s_coarse 400e-9} {s_coarse2 200e-9} {s 20e-9}} 1}

test state-run-bounded {a state that never holds still stops after three parts and prints how much it moved} -setup {
    set ::env(SIGNOFF_DIR) $folder
    set ::runnerCalls {}
} -body {
    with_fake_restart {plant::state_run s 8 0.85 {fake_runner {2e5}}}
} -output {*state_change_mv = 10.00*} -match glob -result {s_coarse s_coarse2 s_coarse3}

# Band search on curves that rise 100 MHz/V and step 25 MHz a band, each curve asked for
# recorded with its voltages
proc with_model_curves {offset script} {
    rename plant::oscillator_curve saved_curve
    proc plant::oscillator_curve {band {volts {}} {stop 15e-9}} [string map [list OFFSET $offset] {
        lappend ::curveCalls [list $band [llength $volts]]
        return [concat {*}[lmap vctrl $volts {list $vctrl [expr {2.2e9 + OFFSET + $band * 25e6 + 100e6 * $vctrl}]}]]
    }]
    catch {uplevel 1 $script} result options
    rename plant::oscillator_curve {}
    rename saved_curve plant::oscillator_curve
    return -options $options $result
}

test preset-band-neighbour-ends {a neighbour measured for the step runs its ends only, and a band tried runs its whole curve} -setup {
    set ::curveCalls {}
} -body {
    set found [with_model_curves 0 {plant::preset_band 2.59e9}]
    list [lindex $found 0] [format %.3f [lindex $found 1]] $::curveCalls
} -result {12 0.900 {{8 7} {9 2} {12 7}}}

test preset-band-neighbour-tried {a neighbour that the step then picks gets its whole curve} -setup {
    set ::curveCalls {}
} -body {
    set found [with_model_curves 0 {plant::preset_band 2.522e9}]
    list [lindex $found 0] [format %.3f [lindex $found 1]] [llength [lindex $found 2]] $::curveCalls
} -result {9 0.970 14 {{8 7} {9 2} {9 7}}}

test preset-band-start {a start band that holds the target runs its own curve alone} -setup {
    set ::curveCalls {}
} -body {
    set found [with_model_curves 0 {plant::preset_band 2.522e9 {} 15e-9 9}]
    list [lindex $found 0] [format %.3f [lindex $found 1]] $::curveCalls
} -result {9 0.970 {{9 7}}}

test preset-band-stale-start {a stale start moves by measured steps to the band found from band 8} -setup {
    set ::curveCalls {}
} -body {
    set found [with_model_curves 0 {plant::preset_band 2.522e9 {} 15e-9 12}]
    list [lindex $found 0] [format %.3f [lindex $found 1]] $::curveCalls
} -result {9 0.970 {{12 7} {13 2} {9 7}}}

test tracking-term {the tracking gain enters the fitted oscillator in GHz per volt about 0.85 V} -body {
    list [plant::tracking_term 9.4e6] [plant::tracking_term 18.8e6] [plant::tracking_term {}]
} -result {+9.400000e-03*(v(vtrack)-0.85) +1.880000e-02*(v(vtrack)-0.85) {}}

test tracking-term-garbled {a tracking gain that is no number fails} -body {
    plant::tracking_term 9.4MHz
} -returnCodes error -match glob -result {*no number*}

test tracking-loop {with a gain the fitted loop gets the integrator on vctrl against vpre, without one a diode} -body {
    set with [plant::tracking_loop 9.4e6]
    set without [plant::tracking_loop {}]
    list [regexp -line {^xtrack vdd 0 ib_track vctrl vpre vmid track_run track_mid vtrack track$} $with] \
        [regexp -all {xvaractor_} $with] [regexp {xtrack } $without] [regexp {^xib_track_diode ib_track ib_track 0 0 } $without]
} -result {1 4 0 1}

test tracking-controls {held at mid-range until release and running after it, or running from the start} -body {
    set released [plant::tracking 200e-9]
    set running [plant::tracking 0]
    list [regexp {vtrack_run track_run_source 0 pwl\(0 0 200e-9 0 2.0005e-0?7 \{vdd\}\)} $released] \
        [regexp {vtrack_mid track_mid_source 0 pwl\(0 \{vdd\} 200e-9 \{vdd\} 2.0005e-0?7 0\)} $released] \
        [regexp {x\S+ 0 0 vdd vdd track_run track_run_low sky130_fd_sc_hd__conb_1} $running] \
        [regexp {x\S+ 0 0 vdd vdd track_mid_high track_mid sky130_fd_sc_hd__conb_1} $running]
} -result {1 1 1 1}

test top-tracking-ports {the top level takes track_run and track_mid after vtrack, and no bench source on vtrack} -body {
    set text [plant::top 200e-9]
    list [regexp {vctrl vtrack track_run track_mid kutiq} $text] [regexp {vvtrack} $text] [regexp {track_mid_source} $text]
} -result {1 0 1}

test session-options {a bench's session options reach every oscillator deck ahead of the run's own} -setup {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    rename bench::run saved_run
    rename plant::kit_cells saved_kit_cells
    proc bench::run {name text} {set ::deckText $text}
    proc plant::kit_cells {folder} {return "* kit cells"}
    set plant::sessionOptions [list ".options klu"]
} -body {
    plant::oscillator_session s [list {s 8 0.85 1.8 1e-9}] "" {} {} [list ".options trtol=30"]
    set klu [string first ".options klu" $::deckText]
    set trtol [string first ".options trtol=30" $::deckText]
    list [expr {$klu > 0}] [expr {$trtol > $klu}] [expr {$trtol < [string first ".control" $::deckText]}]
} -cleanup {
    set plant::sessionOptions {}
    rename bench::run {}
    rename plant::kit_cells {}
    rename saved_run bench::run
    rename saved_kit_cells plant::kit_cells
} -result {1 1 1}

file delete -force $folder

cleanupTests
