# Deck pieces shared by the qvco, pump and loop benches

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval plant {
    # kit cells that the benches place themselves
    variable kitCells {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1}
    variable bandBits {b0 b1 b2 b3}
    variable curveVolts {0.40 0.55 0.70 0.85 1.00 1.15 1.30}
    # The regulator and the varactor bias settle far slower than the tank: the regulator's
    # Miller loop in about 100 ns, and the varactors' gate bias, which the swing pulls down
    # by rectification, in about 90 ns through its 23 kOhm divider. A settle run from the
    # operating point gives their running state, and later runs start from it.
    variable stateProbes {v(vdd_vco) v(xldo.pg) v(xvco.vbias)}
    # bands whose settle run this bench has made
    variable settled {}
    # Nodes that a second restart puts back on their settled averages: the control node, the
    # varactor bias and the varactor gates. The swing rectifies through the varactors, so a
    # point restarted at another control voltage or band finds them tens of millivolts off,
    # and R3 and the bias divider take 30 to 90 ns to bring them back.
    variable biasNodes {vctrl xvco.vbias xvco.xcorei.gp xvco.xcorei.gn xvco.xcoreq.gp xvco.xcoreq.gn}
    # The state run only settles the regulator and the varactor bias, so it takes steps of up
    # to 32 ps under a loose truncation tolerance, and a last 20 ns at 8 ps gives the tank's
    # state that the points restart from
    variable stateStop 400e-9
    variable stateStep 32p
    variable stateTolerance 30
    variable stateTail 20e-9
    # A state that still moves more than 5 mV between its last two 50 ns windows runs on in
    # 200 ns parts, up to three in all
    variable stateWindow 50e-9
    variable stateLimit 5e-3
    variable stateMore 200e-9
    variable stateParts 3
    # Netlist lines that a bench adds to every oscillator session, such as its solver
    variable sessionOptions {}
}

# Copies the kit cells the deck uses into the run folder, where the cells' netlist lacks them
proc plant::kit_cells {folder} {
    variable kitCells
    set netlist [string tolower [bench::read [bench::env SIGNOFF_NETLIST]]]
    set library [bench::read [file join [bench::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set text "* kit cells for the bench\n"
    foreach cell $kitCells {
        if {[string first ".subckt $cell " $netlist] >= 0} {
            continue
        }
        if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends\[^\n\]*)" $library -> body]} {
            error "plant: the kit has no cell $cell"
        }
        append text $body \n
    }
    set path [file join $folder kit_cells.spice]
    # A run that is starting may be reading the file, so the same text is not written again
    if {![file exists $path] || [bench::read $path] ne $text} {
        bench::write $path $text
    }
    return ".include \"$path\""
}

# A static control bit: a source behind a kit buffer, so the pin sees a real driver
# A control bit driven through a kit buffer from a source that a run can alter
proc plant::bit {name level} {
    return [join [list \
        "v${name} ${name}_source 0 dc $level" \
        "x${name} ${name}_source 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"] \n]
}

# A bit that no run alters comes from the kit's tie cell, which costs the simulator no
# transistors
proc plant::tie {name high} {
    if {$high} {
        return "x${name} 0 0 vdd vdd $name ${name}_low sky130_fd_sc_hd__conb_1"
    }
    return "x${name} 0 0 vdd vdd ${name}_high $name sky130_fd_sc_hd__conb_1"
}

proc plant::band_bits {band} {
    variable bandBits
    set lines {}
    foreach bit $bandBits weight {1 2 4 8} {
        lappend lines [bit $bit [expr {($band & $weight) ? "{vdd}" : 0}]]
    }
    return [join $lines \n]
}

# Source of a band bit, for alter between runs of one session
proc plant::alter_band {band} {
    variable bandBits
    set lines {}
    foreach bit $bandBits weight {1 2 4 8} {
        lappend lines "alter v$bit dc = [expr {($band & $weight) ? [bench::vdd] : 0}]"
    }
    return [join $lines \n]
}

# Static preset code on the bias block's pre0 to pre3
proc plant::preset_bits {code} {
    set lines {}
    foreach bit {pre0 pre1 pre2 pre3} weight {1 2 4 8} {
        lappend lines [tie $bit [expr {($code & $weight) != 0}]]
    }
    return [join $lines \n]
}

# Bias, regulator, oscillator with its coils, both output buffers and both divider input stages.
# A deck restarted from a node state leaves out the start-up kick.
proc plant::oscillator {band vctrl {kick 1}} {
    return [join [list \
        "vdd vdd 0 {vdd}" \
        [tie en 1] [preset_bits 8] [tie ldo_en 1] [tie buf_en 1] \
        [band_bits $band] \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        "* receiving diode of the pump, not simulated here" \
        "xpump_diode ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "* receiving diode of the tracking integrator, not simulated here" \
        "xtrack_diode ib_track ib_track 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16" \
        "xldo vdd 0 ldo_en vref ib_ldo vdd_vco ldo" \
        "xvco vdd vdd_vco 0 vctrl vtrack b0 b1 b2 b3 ip in qp qn vvar_a vvar_b vvar_t qvco" \
        "xcoil_i ip in 0 coil q={coil_q}" \
        "xcoil_q qp qn 0 coil q={coil_q}" \
        "xbuffer_i vdd 0 buf_en ip in clk_i_p clk_i_n ib_bufi buffer" \
        "xbuffer_q vdd 0 buf_en qp qn clk_q_p clk_q_n ib_bufq buffer" \
        "* wire, clock distribution" \
        "cload_ip clk_i_p 0 50f" \
        "cload_in clk_i_n 0 50f" \
        "cload_qp clk_q_p 0 50f" \
        "cload_qn clk_q_n 0 50f" \
        "xinput_i vdd 0 ip in input_i_p input_i_n ib_div cml23_in" \
        "xinput_q vdd 0 qp qn input_q_p input_q_n ib_dum cml23_in" \
        "* wire, as the 2/3 cell's inputs" \
        "cinput_ip input_i_p 0 6f" \
        "cinput_in input_i_n 0 6f" \
        "cinput_qp input_q_p 0 6f" \
        "cinput_qn input_q_n 0 6f" \
        "* control voltage through the filter's R3" \
        "vvctrl vctrl_source 0 dc $vctrl" \
        "xr3 vctrl_source vctrl 0 sky130_fd_pr__res_high_po_0p35 l=19" \
        "* tracking bias at mid-range, through the integrator's output resistance" \
        "vvtrack vtrack_source 0 dc 0.85" \
        "rvtrack vtrack_source vtrack 10k" \
        {*}[expr {$kick ? [list "* start-up kick" ".ic v(ip)=0.70 v(in)=0.65"] : {}}]] \n]
}

# I/Q phase and duty of the CMOS outputs, frequency and swing of the tanks, between two times.
# The frequency comes from the I tank's zero crossings, because a sine interpolates between
# time steps far better than a CMOS edge. A tank whose outputs do not toggle gives its swing
# and an empty frequency.
proc plant::clock_figures {table start stop} {
    set times [measure::column $table time]
    set figures [dict create]
    set plus [measure::column $table v(ip)]
    set minus [measure::column $table v(in)]
    dict set figures swing_i [measure::swing $times $plus $minus $start $stop]
    dict set figures swing_q [measure::swing $times [measure::column $table v(qp)] [measure::column $table v(qn)] $start $stop]
    set level [expr {[bench::vdd] / 2.0}]
    foreach name {clk_i_p clk_q_p} {
        lassign [measure::window $times [measure::column $table v($name)] $start $stop] windowTimes values
        dict set figures $name,rise [measure::crossings $windowTimes $values $level rise]
        dict set figures $name,fall [measure::crossings $windowTimes $values $level fall]
    }
    if {[llength [dict get $figures clk_i_p,rise]] < 3 || [llength [dict get $figures clk_q_p,rise]] < 3} {
        dict set figures frequency ""
        return $figures
    }
    set difference [lmap high $plus low $minus {expr {$high - $low}}]
    lassign [measure::window $times $difference $start $stop] windowTimes values
    set frequency [measure::frequency [measure::crossings $windowTimes $values 0.0 rise]]
    dict set figures frequency $frequency
    set period [expr {1.0 / $frequency}]
    dict set figures iq_phase [measure::mean [measure::phases [dict get $figures clk_i_p,rise] [dict get $figures clk_q_p,rise] $period]]
    dict set figures iq_error [measure::iq_error [dict get $figures clk_i_p,rise] [dict get $figures clk_q_p,rise] $period]
    dict set figures duty_i [measure::duty [dict get $figures clk_i_p,rise] [dict get $figures clk_i_p,fall]]
    dict set figures duty_q [measure::duty [dict get $figures clk_q_p,rise] [dict get $figures clk_q_p,fall]]
    return $figures
}

# Figures over the last two windows of a run, {earlier later}, so that a reading shows
# how much it still moves
proc plant::two_windows {path span} {
    set table [measure::read_table $path]
    set end [lindex [measure::column $table time] end]
    return [list \
        [clock_figures $table [expr {$end - 2 * $span}] [expr {$end - $span}]] \
        [clock_figures $table [expr {$end - $span}] $end]]
}

# Time at which both tanks first reach 90% of the amplitude they hold at the end, or ""
proc plant::start_time {path span} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set end [lindex $times end]
    set start 0.0
    foreach {plus minus} {v(ip) v(in) v(qp) v(qn)} {
        set high [measure::column $table $plus]
        set low [measure::column $table $minus]
        set amplitude [expr {[measure::swing $times $high $low [expr {$end - $span}] $end] / 2.0}]
        if {$amplitude <= 0} {
            return ""
        }
        set reached [measure::first_reach $times [lmap a $high b $low {expr {$a - $b}}] [expr {0.9 * $amplitude}]]
        if {$reached eq ""} {
            return ""
        }
        set start [expr {max($start, $reached)}]
    }
    return $start
}

# Control lines that run one transient and keep the CMOS outputs, the tanks and any probes
proc plant::transient_lines {name stop {probes {}} {step 8p}} {
    return [join [list \
        "tran $step $stop" \
        "wrdata $name.txt v(clk_i_p) v(clk_q_p) v(clk_i_n) v(ip) v(in) v(qp) v(qn) [join $probes]" \
        "destroy all"] \n]
}

# Running state from a settle run: regulator output and pass gate, and the varactor bias
# at rest and its drop once the tanks swing
proc plant::running_state {path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set end [lindex $times end]
    set bias [measure::column $table v(xvco.vbias)]
    if {$end < 20e-9} {
        error "plant: a settle run of [format %.1f [expr {$end * 1e9}]] ns is too short for the running state"
    }
    return [dict create \
        supply [lindex [measure::column $table v(vdd_vco)] 0] \
        pass_gate [measure::average $times [measure::column $table v(xldo.pg)] [expr {$end - 5e-9}] $end] \
        bias [lindex $bias 0] \
        drop [expr {[lindex $bias 0] - [measure::average $times $bias 8e-9 12e-9]}]]
}

# Initial conditions from a running state. With lift, the varactor gates start above their
# bias by the drop at 0.85 V, so that the swing brings them down to it instead of pulling the
# bias along. The drop is smaller toward the window ends, where the varactor is flat and its
# bias hardly moves the frequency, so band ends start without it. A step of vdd moves the
# pass gate with it, because the regulator holds its output and so the pass device's Vsg.
# A prefix names the instance that holds the regulator and the oscillator.
proc plant::preload {state {lift 1} {supplyStep 0} {prefix ""}} {
    set supply [format %.5f [dict get $state supply]]
    set gate [format %.5f [expr {[dict get $state pass_gate] + $supplyStep}]]
    set bias [format %.5f [dict get $state bias]]
    set lifted [format %.5f [expr {[dict get $state bias] + $lift * [dict get $state drop]}]]
    set lines [list "* running state of the regulator and varactor bias, from the settle run" \
        ".ic v(${prefix}vdd_vco)=$supply v(${prefix}xldo.pg)=$gate v(${prefix}xldo.pgc)=$gate v(${prefix}xvco.vbias)=$bias"]
    foreach core {xcorei xcoreq} {
        lappend lines ".ic v(${prefix}xvco.$core.gp)=$lifted v(${prefix}xvco.$core.gn)=$lifted"
    }
    return [join $lines \n]
}

# The modulator and the manual presets in cosimulation, with kit buffers on every output.
# Nodes rst_n, run and preset come from the bench's own drivers; div is the divider's output.
# The bench aids share the modulator's image, because libvvp runs one simulation a process
# and every library that vlnggen builds names its model class Vlng. Image settle is a
# Verilator library that adds the fitted divider's threshold to the outputs; image cycles is
# an Icarus image that adds the aligned reference, driven onto node ref, and arms it from the
# preset input. An image may also be given as the path of a .vvp built by the bench, named
# after one of these.
proc plant::logic {frac integer band trim {image plain} {presetCode 8} {dither 0}} {
    set images {plain mash11_cosim.vvp settle settle_cosim.so cycles cycles_logic.vvp}
    if {[file extension $image] eq ".vvp"} {
        set path $image
        set image [lindex $images [expr {[lsearch -exact $images [file tail $path]] - 1}]]
    } else {
        set path [file join $bench::root build cosim [dict get $images $image]]
    }
    set fittedDivider [expr {$image eq "settle"}]
    if {![file exists $path]} {
        error "plant: $path is missing; run make cosim"
    }
    set level [list logic_low logic_high]
    set inputs [list div_digital rst_n_digital run_digital [lindex $level $dither] \
        [lindex $level [expr {$integer == 24}]]]
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend inputs [lindex $level [expr {($frac >> $bit) & 1}]]
    }
    foreach code [list $band $trim] {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            lappend inputs [lindex $level [expr {($code >> $bit) & 1}]]
        }
    }
    lappend inputs preset_digital
    set outputs {p3 p2 p1 p0 b3 b2 b1 b0 t3 t2 t1 t0 pump_en pre_en en buf_en gate clr}
    set digitalOutputs [lmap name $outputs {string cat ${name}_digital}]

    set model ".model modulator d_cosim simulation=\"ivlng\" sim_args=\[\"$path\"\] delay=300p"
    if {$image eq "cycles"} {
        lappend digitalOutputs ref_digital
    }

    # The settle library passes out the first 14 of these, then the threshold
    if {$fittedDivider} {
        set digitalOutputs [lrange $digitalOutputs 0 13]
        for {set bit 14} {$bit >= 0} {incr bit -1} {
            lappend digitalOutputs threshold${bit}_digital
        }
        set model ".model modulator d_cosim simulation=\"$path\" delay=300p"
    }

    set lines [list \
        "vlogic vlogic 0 {vdd}" \
        ".model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)" \
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)" \
        ".model logic_one d_pullup" \
        ".model logic_zero d_pulldown" \
        "alogic_high logic_high logic_one" \
        "alogic_low logic_low logic_zero" \
        "alogic_in \[div rst_n run preset\] \[div_digital rst_n_digital run_digital preset_digital\] logic_in" \
        $model \
        "amodulator \[$inputs\] \[$digitalOutputs\] modulator"]

    # The enables are static bench bits, because the cosimulation's outputs are low at the
    # operating point. So is the preset code, because the Icarus shim carries at most 32 bits
    # a port. Around a fitted divider, P is read straight from the modulator, the trim code is
    # tied, and the blocks that are not simulated get no drivers, to keep the long run short.
    set driven [lsearch -all -inline -not -regexp $outputs {^(en|buf_en)$}]
    set static [list [tie en 1] [tie buf_en 1] [preset_bits $presetCode]]
    if {$fittedDivider} {
        set driven {pre_en}
        foreach bit {0 1 2 3} {
            lappend static [tie t$bit [expr {($trim >> $bit) & 1}]]
        }
    }

    # The pump's down mirror takes over 100 ns to recover from its disable, so the loop benches
    # enable it from the operating point rather than at release
    set driven [lsearch -all -inline -not -regexp $driven {^pump_en$}]
    lappend static [tie pump_en 1]
    if {$image eq "cycles"} {
        set driven [lsearch -all -inline -not -regexp $driven {^pre_en$}]
        lappend static [tie pre_en 0]
    }

    # Only the outputs that drive a pin get a bridge, because every bridge edge is a breakpoint
    lappend lines "alogic_out \[[lmap name $driven {string cat ${name}_digital}]\] \[[lmap name $driven {string cat ${name}_bridge}]\] logic_out"
    foreach name $driven {
        lappend lines "xlogic_$name ${name}_bridge 0 0 vlogic vlogic $name sky130_fd_sc_hd__buf_2"
    }
    if {$image eq "cycles"} {
        lappend lines "* board reference behind a kit buffer" \
            "aref_out \[ref_digital\] \[ref_bridge\] logic_out" \
            "xref_driver ref_bridge 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2"
    }
    lappend lines {*}$static
    return [join $lines \n]
}

# Moduli of mash11 without dither, one for each div edge from its first enabled edge on. The
# first is the integer, because the second accumulator works on the first one's registered sum.
proc plant::moduli {integer frac count} {
    set acc1 0
    set acc2 0
    set carry2 0
    set result [list $integer]
    while {[llength $result] < $count} {
        set sum1 [expr {$acc1 + $frac}]
        set acc1 [expr {$sum1 & 0xFFFF}]
        set sum2 [expr {$acc2 + $acc1}]
        set acc2 [expr {$sum2 & 0xFFFF}]
        lappend result [expr {$integer + ($sum1 >> 16) + ($sum2 >> 16) - $carry2}]
        set carry2 [expr {$sum2 >> 16}]
    }
    return [lrange $result 0 [expr {$count - 1}]]
}

# Transistor bias, pfd, pump and filter around a behavioural oscillator and divider, the
# oscillator fitted to a measured curve {vctrl frequency ...} and the divider to its delay.
# Goes with plant::logic and a fitted divider, whose threshold the divider model moves.
proc plant::fitted_loop {curve delay {tracking {}}} {
    set table {}
    foreach {vctrl frequency} $curve {
        lappend table $vctrl [format %.6f [expr {$frequency / 1e9}]]
    }
    set centre [lindex $curve [expr {[llength $curve] / 2}]]
    set offset [format %.4f [expr {$delay * $centre}]]
    set bits {}
    set weights {}
    set delays {}
    for {set bit 14} {$bit >= 0} {incr bit -1} {
        lappend bits threshold${bit}_late
        lappend weights "v(threshold$bit)*[expr {1 << $bit}]"
        lappend delays "athreshold_delay$bit threshold${bit}_digital threshold${bit}_late threshold_delay"
    }
    return [join [list \
        "xbias vdd 0 en pre0 pre1 pre2 pre3 vref vpre ib_ldo ib_pump ib_div ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias" \
        "* receiving diodes of the blocks that are behavioural here" \
        [join [lmap name {ib_ldo ib_div ib_dum ib_bufi ib_bufq} {
            string cat "x${name}_diode $name $name 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        }] \n] \
        [tracking_loop $tracking] \
        "xpfd vdd 0 ref div up upb dn dnb wide pfd" \
        "xpump vdd 0 ib_pump t0 t1 t2 t3 up upb dn dnb pump_en pre_en vpre vcp c1 pump" \
        "xfilter vcp c1 vctrl 0 loop_filter" \
        "* wire, the logic's input" \
        "cwide wide 0 5f" \
        "* behavioural oscillator: its phase in cycles, from the fitted f(vctrl) in GHz" \
        "boscillator 0 phase i=(time>0)*1e-3*(pwl(v(vctrl), [join $table {, }])[tracking_term $tracking])" \
        "cphase phase 0 1p" \
        "rphase phase 0 1e15" \
        "* behavioural divider: div rises where the phase reaches the threshold, less the fitted delay" \
        "* The threshold moves on 3 ns after each div edge, which ends the div pulse. The delay" \
        "* is an XSPICE buffer, which a rejected step undoes, and the logic library keeps no time" \
        "* of its own, so it never runs ahead of the time points that ngspice accepts." \
        ".model threshold_delay d_buffer(rise_delay=3n fall_delay=3n)" \
        [join $delays \n] \
        ".model threshold_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)" \
        "athreshold \[$bits\] \[[lmap bit $bits {string map {_late {}} $bit}]\] threshold_out" \
        "bthreshold threshold 0 v=[join $weights +]" \
        "bdivider div_count 0 v={vdd}*0.5*(1+tanh(10*(v(phase)-v(threshold)+$offset)))" \
        "xdiv_driver div_count 0 0 vdd_divider vdd_divider div sky130_fd_sc_hd__buf_2" \
        "vdd_divider vdd_divider 0 {vdd}" \
        "* wire, the pfd's input" \
        "cdiv div 0 10f"] \n]
}

# The tracking integrator of the fitted loop, on vctrl against the preset buffer's output, with
# the QVCO's four tracking varactors on vtrack. With no tracking gain the bias leg gets a
# receiving diode instead.
proc plant::tracking_loop {tracking} {
    if {$tracking eq ""} {
        return "xib_track_diode ib_track ib_track 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16"
    }
    set lines [list \
        "xtrack vdd 0 ib_track vctrl vpre vmid track_run track_mid vtrack track" \
        "* the QVCO's tracking varactors, wells on vtrack, gates near their tap bias (string tap 22)" \
        "vvaractor_gate varactor_gate 0 dc 1.1"]
    # twelve 40 um instances a tank node in the QVCO, one instance of their area here
    foreach name {ip in qp qn} {
        lappend lines "xvaractor_$name 0 varactor_gate 0 vtrack sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=84 ad=69.6 as=69.6 pd=504.36 ps=504.36"
    }
    lappend lines "* wire to the QVCO" "cwire_vtrack vtrack 0 50f"
    return [join $lines \n]
}

# The fitted oscillator's pull by the tracking varactor, in GHz, about the 0.85 V at which its
# curve was measured
proc plant::tracking_term {tracking} {
    if {$tracking eq ""} {
        return ""
    }
    if {![string is double -strict $tracking]} {
        error "plant: the tracking gain $tracking is no number"
    }
    return [format "+%.6e*(v(vtrack)-0.85)" [expr {$tracking / 1e9}]]
}

# The tracking integrator's controls as kutiq_ctrl drives them, through kit buffers: held at
# mid-range until release and running after it, or running from the start where release is 0
proc plant::tracking {release} {
    if {$release <= 0} {
        return [join [list [tie track_run 1] [tie track_mid 0]] \n]
    }
    return [join [list \
        "vtrack_run track_run_source 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] {vdd})" \
        "xtrack_run_driver track_run_source 0 0 vlogic vlogic track_run sky130_fd_sc_hd__buf_2" \
        "vtrack_mid track_mid_source 0 pwl(0 {vdd} $release {vdd} [expr {$release + 50e-12}] 0)" \
        "xtrack_mid_driver track_mid_source 0 0 vlogic vlogic track_mid sky130_fd_sc_hd__buf_2"] \n]
}

# Gain of the tracking varactor in Hz/V at a band and control voltage, from two points with
# vtrack at the ends of its range, each started from the band's running state
proc plant::tracking_gain {band vctrl {low 0.35} {high 1.35} {stop 15e-9}} {
    variable settled
    set folder [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    settled_frequency $band
    set state [running_state [file join $folder curve_${band}_settle.txt]]
    set points {}
    foreach vtrack [list $low $high] {
        lappend points [list track_${band}_$vtrack $band $vctrl $vdd $stop 8p $vtrack]
    }
    oscillator_session track_${band} $points [preload $state]
    set frequencies {}
    foreach vtrack [list $low $high] {
        lassign [two_windows [file join $folder track_${band}_$vtrack.txt] 2.5e-9] -> figures
        if {[dict get $figures frequency] eq ""} {
            error "plant: band $band does not oscillate with vtrack at $vtrack V"
        }
        lappend frequencies [dict get $figures frequency]
    }
    return [measure::tracking_slope $low [lindex $frequencies 0] $high [lindex $frequencies 1]]
}

# One deck of oscillator runs in a single session, so the models load once. Each point is
# {name band vctrl supply stop ?step?}; preload holds .ic lines or nothing. Every run leaves
# its node state in NAME.ic. With a restart from plant::restart, the session's one point
# starts from that state instead of the operating point.
proc plant::oscillator_session {name points {preload ""} {probes {}} {restart {}} {options {}}} {
    variable sessionOptions
    set options [concat $sessionOptions $options]
    set folder [bench::env SIGNOFF_DIR]
    set control [list ".control" "set wr_singlescale" "set wr_vecnames"]
    set kick 1
    if {[llength $restart] > 0} {
        if {[llength $points] != 1} {
            error "plant: a restarted session runs one point, not [llength $points]"
        }
        set kick 0
        set preload [dict get $restart ic]
        lappend control {*}[dict get $restart alters]
    }
    foreach point $points {
        lassign $point run band vctrl supply stop step vtrack
        if {$step eq ""} {
            set step 8p
        }
        if {$vtrack eq ""} {
            set vtrack 0.85
        }
        lappend control [alter_band $band] "alter vvctrl dc = $vctrl" "alter vdd dc = $supply" "alter vvtrack dc = $vtrack"
        set lines [transient_lines $run $stop [concat $probes {l.xcoil_i.lseries#branch l.xcoil_q.lseries#branch}] $step]
        if {!$kick} {
            set lines [string map [list "tran $step $stop\n" "tran $step $stop uic\n"] $lines]
        }
        lappend control [string map [list "destroy all" "wrnodev $run.ic\ndestroy all"] $lines]
    }
    lappend control ".endc"
    lassign [lindex $points 0] -> band vctrl
    bench::run $name [join [list \
        [bench::preamble "Kutiq QVCO, $name"] \
        [kit_cells $folder] \
        ".include \"$bench::root/spice/coil.spice\"" \
        [oscillator $band $vctrl $kick] \
        $preload \
        {*}$options \
        [join $control \n] \
        ".end"] \n]
}

# Node state at the end of a run of one band and control voltage: every node voltage from
# its wrnodev file and the coils' currents from the last row of its table
proc plant::snapshot {run band vctrl} {
    set folder [bench::env SIGNOFF_DIR]
    set path [file join $folder $run.ic]
    if {![file readable $path]} {
        error "plant: no node state $path"
    }
    set nodes [dict create]
    foreach line [split [bench::read $path] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)$} [string trim $line] -> node value]} {
            if {![string is double -strict $value]} {
                error "plant: $path gives $node a value that is no number: $value"
            }
            dict set nodes $node $value
        }
    }
    foreach node {vdd vdd_vco vctrl vctrl_source ip in qp qn} {
        if {![dict exists $nodes $node]} {
            error "plant: the node state in $path has no $node"
        }
    }
    set table [measure::read_table [file join $folder $run.txt]]
    set currents [dict create]
    foreach coil {xcoil_i xcoil_q} {
        dict set currents $coil [lindex [measure::column $table l.$coil.lseries#branch] end]
    }
    return [dict create nodes $nodes currents $currents band $band vctrl $vctrl]
}

# Initial state for a run at another band, control voltage or supply, from a snapshot of a
# running oscillator. Returns a dict: ic, the .ic lines, and alters, the coils' currents.
# The control node moves with its source, because R3 and the varactor wells would take tens of
# nanoseconds. A bank bit that changes gets its plates at their new level: a closed switch
# holds them near ground, and an open one leaves them at the bit's level with the tank's swing
# through the MIM. Their 40 kOhm bias would take 20 ns to do that. A supply step moves the
# pass gate with vdd, because the regulator holds its output and so the pass device's Vsg.
# A push step raises the cores' supply behind the regulator, and the varactor bias with it by
# the divider's share.
proc plant::restart {state band vctrl {supplyStep 0} {pushStep 0}} {
    set nodes [dict get $state nodes]
    set step [expr {$vctrl - [dict get $state vctrl]}]
    dict for {node value} $nodes {
        if {$node in {vctrl vctrl_source} || [string match xr3.* $node]} {
            dict set nodes $node [expr {$value + $step}]
        }
    }

    set tanks {xcorei {ip in} xcoreq {qp qn}}
    set old [dict get $state band]
    set share 1.0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($old >> $bit) & 1} {
            lassign [dict get $tanks xcorei] p n
            set swing [expr {[dict get $nodes $p] - [dict get $nodes $n]}]
            if {abs($swing) > 0.1} {
                set share [expr {([dict get $nodes xvco.xcorei.pb$bit] - [dict get $nodes xvco.xcorei.nb$bit]) / $swing}]
            }
            break
        }
    }
    set level [dict get $nodes vdd]
    for {set bit 0} {$bit < 4} {incr bit} {
        set now [expr {($band >> $bit) & 1}]
        if {$now == (($old >> $bit) & 1)} {
            continue
        }
        dict for {core pair} $tanks {
            lassign $pair p n
            set middle [expr {([dict get $nodes $p] + [dict get $nodes $n]) / 2.0}]
            foreach side {p n} tank $pair {
                set plate [expr {$now ? $level + $share * ([dict get $nodes $tank] - $middle) : 0.0}]
                foreach node [dict keys $nodes "xvco.$core.${side}b$bit"] {
                    dict set nodes $node $plate
                }
                foreach node [dict keys $nodes "xvco.$core.xrb$bit$side.*"] {
                    dict set nodes $node $plate
                }
            }
        }
    }

    if {$supplyStep != 0} {
        foreach node {vdd xldo.pg xldo.pgc} {
            dict set nodes $node [expr {[dict get $nodes $node] + $supplyStep}]
        }
    }
    # The varactor biases come from the bias block's bandgap string, so a push moves only
    # the supply.
    if {$pushStep != 0} {
        dict set nodes vdd_vco [expr {[dict get $nodes vdd_vco] + $pushStep}]
    }

    set lines [list "* node state of a running oscillator, from the snapshot"]
    dict for {node value} $nodes {
        lappend lines ".ic v($node)=[format %.6g $value]"
    }
    set alters {}
    dict for {coil current} [dict get $state currents] {
        lappend alters "alter @l.$coil.lseries\[ic\] = [format %.6g $current]"
    }
    return [dict create ic [join $lines \n] alters $alters]
}

proc plant::bias_probes {} {
    variable biasNodes
    return [lmap node $biasNodes {string cat v( $node )}]
}

# Settled averages of the bank plates, which hang from their bit through 40 kOhm: the bit's
# level, vdd where the bit is set and ground where it is not
proc plant::plate_targets {band level} {
    set targets [dict create]
    foreach core {xcorei xcoreq} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set value [expr {($band >> $bit) & 1 ? $level : 0.0}]
            dict set targets xvco.$core.pb$bit $value
            dict set targets xvco.$core.nb$bit $value
        }
    }
    return $targets
}

# The state at the end of a first restarted run with some nodes moved onto their targets,
# {node value ...}, such as the bias nodes and the bank plates. Each node's average comes from
# the run's last five whole cycles of the I tank, and a kit resistor's inner node moves by
# half the shift of the node it hangs from.
proc plant::recentre {run band vctrl targets} {
    set folder [bench::env SIGNOFF_DIR]
    set state [snapshot $run $band $vctrl]
    set table [measure::read_table [file join $folder $run.txt]]
    set times [measure::column $table time]
    set difference [lmap high [measure::column $table v(ip)] low [measure::column $table v(in)] {expr {$high - $low}}]
    set edges [measure::crossings $times $difference 0.0 rise]
    if {[llength $edges] < 6} {
        error "plant: $run holds [llength $edges] cycles, too few to recentre"
    }
    set nodes [dict get $state nodes]
    set shifts [dict create]
    dict for {node target} $targets {
        set average [measure::average $times [measure::column $table v($node)] [lindex $edges end-5] [lindex $edges end]]
        dict set shifts $node [expr {$target - $average}]
        dict set nodes $node [expr {[dict get $nodes $node] + $target - $average}]
    }
    set inner [list xr3.* vctrl]
    foreach core {xcorei xcoreq} {
        lappend inner xvco.$core.xrvarp.* xvco.$core.gp xvco.$core.xrvarn.* xvco.$core.gn
    }
    lappend inner xvco.xrbias*.* xvco.vbias
    foreach core {xcorei xcoreq} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend inner xvco.$core.xrb${bit}p.* xvco.$core.pb$bit xvco.$core.xrb${bit}n.* xvco.$core.nb$bit
        }
    }
    foreach {pattern node} $inner {
        if {![dict exists $shifts $node]} {
            continue
        }
        foreach name [dict keys $nodes $pattern] {
            dict set nodes $name [expr {[dict get $nodes $name] + [dict get $shifts $node] / 2.0}]
        }
    }
    dict set state nodes $nodes
    dict set state shifts $shifts
    return $state
}

# Change of each node's average from the window before the last to the last, {node change ...}
proc plant::window_changes {path nodes span} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set end [lindex $times end]
    if {$end - [lindex $times 0] < 2 * $span} {
        error "plant: $path spans [format %.1f [expr {($end - [lindex $times 0]) * 1e9}]] ns, too short for two windows of [format %.1f [expr {$span * 1e9}]] ns"
    }
    set changes {}
    foreach node $nodes {
        set values [measure::column $table $node]
        set earlier [measure::average $times $values [expr {$end - 2 * $span}] [expr {$end - $span}]]
        set later [measure::average $times $values [expr {$end - $span}] $end]
        lappend changes $node [expr {$later - $earlier}]
    }
    return $changes
}

# The running state of a band from the operating point, in coarse parts until the regulator's
# output and the varactor bias hold still, then the fine tail as NAME. Runner is a command
# prefix that runs one part: {*}$runner part stop step tolerance restart, where tolerance is a
# trtol or empty and restart is empty at the operating point. Returns the parts' names, the
# first of which starts at the operating point.
proc plant::state_run {name band vctrl runner} {
    variable stateStop
    variable stateStep
    variable stateTolerance
    variable stateTail
    variable stateWindow
    variable stateLimit
    variable stateMore
    variable stateParts
    set folder [bench::env SIGNOFF_DIR]
    set part ${name}_coarse
    {*}$runner $part $stateStop $stateStep $stateTolerance {}
    set parts [list $part]
    while 1 {
        set changes [window_changes [file join $folder $part.txt] {v(vdd_vco) v(xvco.vbias)} $stateWindow]
        set moved [expr {max(abs([lindex $changes 1]), abs([lindex $changes 3]))}]
        bench::note [format "state %s: vdd_vco %+.2f mV and varactor bias %+.2f mV from the %.0f ns before" \
            $part [expr {1e3 * [lindex $changes 1]}] [expr {1e3 * [lindex $changes 3]}] [expr {$stateWindow * 1e9}]]
        if {$moved <= $stateLimit || [llength $parts] >= $stateParts} {
            break
        }
        set next ${name}_coarse[expr {[llength $parts] + 1}]
        {*}$runner $next $stateMore $stateStep $stateTolerance [restart [snapshot $part $band $vctrl] $band $vctrl]
        set part $next
        lappend parts $part
    }
    bench::figure state_change_mv [expr {1e3 * $moved}] %.2f
    {*}$runner $name $stateTail 8p "" [restart [snapshot $part $band $vctrl] $band $vctrl]
    return $parts
}

# One part of a state run of the bench oscillator, with its probes
proc plant::state_part {band vctrl probes part stop step tolerance restart} {
    set options [expr {$tolerance eq "" ? {} : [list ".options trtol=$tolerance"]}]
    oscillator_session $part [list [list $part $band $vctrl [bench::vdd] $stop $step]] "" $probes $restart $options
}

# QVCO f(vctrl) at one band, on transistors, as a list {vctrl frequency ...}: a settle run at
# 0.85 V, then every point from the running state, read over the last 2.5 ns of each run
proc plant::oscillator_curve {band {volts {}} {stop 15e-9}} {
    variable curveVolts
    variable stateProbes
    if {[llength $volts] == 0} {
        set volts $curveVolts
    }
    set folder [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    settled_frequency $band
    set state [running_state [file join $folder curve_${band}_settle.txt]]
    set ends {}
    set middle {}
    foreach vctrl $volts {
        if {$vctrl == [lindex $volts 0] || $vctrl == [lindex $volts end]} {
            lappend ends [list curve_${band}_$vctrl $band $vctrl $vdd $stop]
        } else {
            lappend middle [list curve_${band}_$vctrl $band $vctrl $vdd $stop]
        }
    }
    if {[llength $middle] > 0} {
        oscillator_session curve_${band}_middle $middle [preload $state]
    }
    oscillator_session curve_${band}_ends $ends [preload $state 0]
    set curve {}
    foreach vctrl $volts {
        lassign [two_windows [file join $folder curve_${band}_$vctrl.txt] 2.5e-9] -> figures
        if {[dict get $figures frequency] eq ""} {
            error "plant: band $band does not oscillate at $vctrl V"
        }
        lappend curve $vctrl [dict get $figures frequency]
    }
    return $curve
}

# Control voltage that gives a frequency on a measured curve, or "" outside it
proc plant::voltage_for {curve frequency} {
    foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
        if {($frequency - $f0) * ($frequency - $f1) <= 0 && $f1 != $f0} {
            return [expr {$v0 + ($v1 - $v0) * ($frequency - $f0) / ($f1 - $f0)}]
        }
    }
    return ""
}

# Frequency of a measured curve at a control voltage, linear between its points
proc plant::frequency_at {curve vctrl} {
    foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
        if {$vctrl >= $v0 && $vctrl <= $v1} {
            return [expr {$f0 + ($f1 - $f0) * ($vctrl - $v0) / ($v1 - $v0)}]
        }
    }
    error "plant: $vctrl V lies outside the measured curve"
}

# Preset code that kutiq_ctrl picks on a band, in its own integer arithmetic: a 64-cycle count
# of fvco/2 at code 6 gives a first lock code from the nominal 64/17 counts a code, two
# 256-cycle counts three codes either side of it give a chord, and the preset is the code
# nearest the target on that chord. The band is the bench's, so the logic's step to the band
# below is left out.
proc plant::preset_code {curve target {reference 100e6}} {
    set word [expr {round($target / $reference * 65536)}]
    set targetCount [expr {($word * 128) >> 16}]
    set middle [count $curve 6 64 $reference]
    set first [expr {(($targetCount - (4 * $middle + 2)) * 17 + 32) >> 6}]
    set chord [expr {max(0, min(9, $first + 3))}]
    set low [count $curve $chord 256 $reference]
    set high [count $curve [expr {$chord + 6}] 256 $reference]
    if {$high <= $low} {
        error "plant: the curve does not rise over codes $chord to [expr {$chord + 6}]"
    }

    # nearest code on the chord, with half a count added to the floored counts
    set rise [expr {$high - $low}]
    set error [expr {6 * (($word >> 5) - 16 * $low - 8) + 16 * $rise * (16 + $chord)}]
    set best -16
    set bestError ""
    for {set index -16} {$index < 32} {incr index} {
        if {$bestError eq "" || abs($error) < $bestError} {
            set best $index
            set bestError [expr {abs($error)}]
        }
        set error [expr {$error - 16 * $rise}]
    }
    return [expr {max(0, min(15, $best))}]
}

# Count of fvco/2 over some reference cycles at a preset code, as calcnt gives it
proc plant::count {curve code cycles reference} {
    return [expr {int(floor([frequency_at $curve [expr {0.45 + 0.05 * $code}]] / 2.0 * $cycles / $reference))}]
}

# Slope of a measured curve at a control voltage, from the segment that holds it
proc plant::slope_at {curve vctrl} {
    foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
        if {$vctrl >= $v0 && $vctrl <= $v1} {
            return [expr {($f1 - $f0) / ($v1 - $v0)}]
        }
    }
    error "plant: $vctrl V lies outside the measured curve"
}

# Sequencer stand-ins: reset pulsed at the start, run rising at runAt, preset held until
# presetEnd, or with armAt, preset rising there instead
proc plant::sequence {runAt presetEnd {armAt 0}} {
    set lines [list \
        "vrst rst_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd})" \
        "xrst_driver rst_source 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_2" \
        "vrun run_source 0 pwl(0 0 $runAt 0 [expr {$runAt + 50e-12}] {vdd})" \
        "xrun_driver run_source 0 0 vlogic vlogic run sky130_fd_sc_hd__buf_2"]
    if {$armAt > 0} {
        lappend lines "vpreset preset_source 0 pwl(0 0 $armAt 0 [expr {$armAt + 50e-12}] {vdd})"
    } elseif {$presetEnd > 0} {
        lappend lines "vpreset preset_source 0 pwl(0 {vdd} $presetEnd {vdd} [expr {$presetEnd + 50e-12}] 0)"
    } else {
        lappend lines "vpreset preset_source 0 dc 0"
    }
    lappend lines "xpreset_driver preset_source 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2"
    return [join $lines \n]
}

# Frequency of a band at 0.85 V from its settle run, over the run's last 2.5 ns
proc plant::settled_frequency {band} {
    variable settled
    set folder [bench::env SIGNOFF_DIR]
    if {![dict exists $settled $band]} {
        oscillator_session curve_${band}_settle [list [list curve_${band}_settle $band 0.85 [bench::vdd] 20e-9]] "" $plant::stateProbes
        dict set settled $band 1
    }
    lassign [two_windows [file join $folder curve_${band}_settle.txt] 2.5e-9] -> figures
    set frequency [dict get $figures frequency]
    if {$frequency eq ""} {
        error "plant: band $band does not oscillate at 0.85 V"
    }
    return $frequency
}

# Band whose window holds a target frequency inside 0.5 to 1.2 V: the middle band or a given
# start, moved by measured steps. Returns {band lockVolts curve}. Volts and stop shorten the
# curves. A neighbour measured for the step alone runs its ends only, and its whole curve if
# it is tried.
proc plant::preset_band {target {volts {}} {stop 15e-9} {start 8}} {
    variable curveVolts
    if {[llength $volts] == 0} {
        set volts $curveVolts
    }
    set curves [dict create]
    set partial {}
    set band $start
    set tried [list $band]
    while 1 {
        if {![dict exists $curves $band] || $band in $partial} {
            dict set curves $band [oscillator_curve $band $volts $stop]
            set partial [lsearch -all -inline -not -exact $partial $band]
        }
        set curve [dict get $curves $band]
        set lockVolts [voltage_for $curve $target]
        if {$lockVolts ne "" && $lockVolts >= 0.5 && $lockVolts <= 1.2} {
            return [list $band $lockVolts $curve]
        }
        set centre [expr {([lindex $curve 1] + [lindex $curve end]) / 2.0}]
        set other [expr {$band < 15 ? $band + 1 : $band - 1}]
        if {![dict exists $curves $other]} {
            dict set curves $other [oscillator_curve $other [list [lindex $volts 0] [lindex $volts end]] $stop]
            lappend partial $other
        }
        set neighbour [dict get $curves $other]
        set step [expr {(([lindex $neighbour 1] + [lindex $neighbour end]) / 2.0 - $centre) / ($other - $band)}]
        set band [expr {$band + round(($target - $centre) / $step)}]
        if {$band < 0 || $band > 15 || $band in $tried || [llength $tried] > 3} {
            error "plant: no band reaches [format %.4f [expr {$target / 1e9}]] GHz inside 0.5 to 1.2 V"
        }
        lappend tried $band
    }
}

# The whole synthesizer with its loads: clock distribution on the outputs, the logic's inputs
# The tracking integrator is held at mid-range until trackRelease, or runs from the start.
proc plant::top {{trackRelease 0}} {
    return [join [list \
        "xkutiq vdd 0 ref en en buf_en pre0 pre1 pre2 pre3 pre_en pump_en b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 gate clr" \
        "+ clk_i_p clk_i_n clk_q_p clk_q_n div wide q0 q1 q2 q3 q4 q5 q6 q7 ovf vctrl vtrack track_run track_mid kutiq" \
        [tracking $trackRelease] \
        "* wire, clock distribution and the logic's inputs" \
        "cload_ip clk_i_p 0 50f" \
        "cload_in clk_i_n 0 50f" \
        "cload_qp clk_q_p 0 50f" \
        "cload_qn clk_q_n 0 50f" \
        "cdiv div 0 10f" \
        "cwide wide 0 5f"] \n]
}

# Models, cells and the levels above the leaf blocks, for a deck of the whole synthesizer
proc plant::top_header {title} {
    return [join [list \
        [bench::preamble $title] \
        [kit_cells [bench::env SIGNOFF_DIR]] \
        ".include \"$bench::root/spice/coil.spice\"" \
        ".include \"$bench::root/spice/divider.spice\"" \
        ".include \"$bench::root/spice/kutiq.spice\"" \
        "vdd vdd 0 {vdd}"] \n]
}

# The QVCO's tracking port in an oscillator deck, found from the deck's text, because the
# port is new: {port NODE source NAME source_node NODE resistor NAME}, or nothing where the
# xvco line has no port between vctrl and the band bits. A port that no source drives
# through a resistor fails.
proc plant::tracking_source {text} {
    if {![regexp -line {^xvco\s+(.*)\s+qvco\s*$} $text -> nodes]} {
        error "plant: the deck holds no xvco line"
    }
    # 12 nodes, 13 with vtrack, and three more where the varactor biases are ports
    set nodes [regexp -all -inline {\S+} $nodes]
    set count [llength $nodes]
    if {$count in {12 15}} {
        return {}
    }
    if {$count ni {13 16}} {
        error "plant: the xvco line has $count nodes, none of the QVCO's 12, 13 with vtrack, or 15 and 16 with the varactor biases"
    }
    set port [lindex $nodes 4]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} {
            continue
        }
        lassign $words name first second
        if {![regexp -nocase {^r} $name] && !([regexp -nocase {^x} $name] && [regexp -nocase {__res_} $line])} {
            continue
        }
        if {$port ni [list $first $second]} {
            continue
        }
        set other [expr {$first eq $port ? $second : $first}]
        foreach candidate [split $text \n] {
            if {[regexp -nocase "^(v\\S+)\\s+[string map {. \\.} $other]\\s+0\\s+(dc\\s+)?\\S+" $candidate -> source]} {
                return [dict create port [string tolower $port] source [string tolower $source] source_node [string tolower $other] resistor [string tolower $name]]
            }
        }
    }
    error "plant: the QVCO's tracking port $port has no source behind a resistor"
}
