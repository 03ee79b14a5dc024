# Divider speed: cml23 loaded by a tspc23, fmax search in /2 and /3

set settleCycles 16
set countedPeriods 12

# The circuit, loaded once for every run of the bench. The tank is 0.3 V a side at 0.68 V
# behind 100 Ohm, below the QVCO's nominal swing so the search keeps some margin on the input
# stage. The cell's current comes from the bias block, which follows the resistor corner as on
# the chip. Each run alters the drive's frequency and p0.
proc deck {header netlist vdd {support {}}} {
    return "divider speed
.include $header
.include $netlist
$support
vdd vdd 0 $vdd
vddb vddb 0 $vdd
vbias_en bias_en 0 $vdd
ren bias_en en 200
vpre3 pre3 0 $vdd
xbias vddb 0 en 0 0 0 pre3 vref vpre ib_ldo ib_pump ib ib_dum ib_bufi ib_bufq ib_track vmid vvar_a vvar_b vvar_t bias
xd_ldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_dum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref vref 0 0.2p
cwpre vpre 0 0.2p
cwib ib 0 20f
vsp sp 0 sin(0.68 0.3 2e9 0 0 0)
vsn sn 0 sin(0.68 0.3 2e9 0 0 180)
rsp sp clkp 100
rsn sn clkn 100
vp0 p0s 0 0
rp0 p0s p0 200
vmod mods 0 $vdd
rmod mods modin 200
rdin vss_tie divin 200
vtie vss_tie 0 0
x1 vdd 0 clkp clkn p0 modin fo modout divin divout ib cml23
cwfo fo 0 5f
x2 vdd 0 fo 0 vdd fo2 modout2 tspc23
cwfo2 fo2 0 5f
cwmod2 modout2 0 3f
.options method=trap
.control
set num_threads=1
.endc
.end
"
}

# Subcircuit names defined in a netlist's text
proc defined_cells {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Lines of the named subcircuit, from its .subckt line to its .ends, or nothing
proc subckt_text {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+[string tolower $name]\\s" [string tolower $line]]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                return [join $lines \n]
            }
        }
    }
    return {}
}

# The 2/3 cell is the extracted layout when its body instantiates none of the schematic's own
# subcircuits, because Magic's netlist is flat
proc cml23_extracted {text} {
    set body [subckt_text $text cml23]
    if {$body eq {}} {
        error "divider: the netlist has no cml23"
    }
    return [expr {![regexp -nocase {\mcml23_(latch|latchf|in)\M} $body]}]
}

# Wiring capacitance in fF of each named net of the extracted 2/3 cell, from its capacitors.
# A coupling capacitor counts in full on both of its nets.
proc wiring_ff {text nets} {
    set body [subckt_text $text cml23]
    if {$body eq {}} {
        error "divider: the netlist has no cml23"
    }
    set total 0.0
    set sums [dict create]
    foreach net $nets {
        dict set sums $net 0.0
    }
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*c} $line]} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "divider: unread capacitor line: $line"
        }
        lassign $line -> a b value
        set femto [expr {[lindex $line 3] * 1e15}]
        set total [expr {$total + $femto}]
        foreach net [lsort -unique [list $a $b]] {
            if {[dict exists $sums $net]} {
                dict set sums $net [expr {[dict get $sums $net] + $femto}]
            }
        }
    }
    dict for {net sum} $sums {
        if {$sum == 0.0} {
            error "divider: no wiring capacitance on $net"
        }
    }
    return [dict create total $total nets $sums]
}

# The kit's own text of each named standard cell
proc kit_cells {names} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cells {}
    foreach name $names {
        set cell [subckt_text $text $name]
        if {$cell eq {}} {
            error "divider: the kit has no $name"
        }
        lappend cells $cell
    }
    return [join $cells \n]
}

# A configuration that lists the 2/3 cell alone gets the bias block and the first TSPC cell
# from their schematics
proc support {text root} {
    set have [defined_cells $text]
    set lines {}
    if {"bias" ni $have} {
        lappend lines [kit_cells sky130_fd_sc_hd__inv_1] ".include [file join $root spice bias.spice]"
    }
    if {"tspc23" ni $have} {
        lappend lines ".include [file join $root spice tspc23.spice]"
    }
    return [join $lines \n]
}

# One ngspice process that holds the circuit, driven through a pipe, so that the models and
# cells are parsed once instead of once a run
proc session_open {deck log} {
    global session
    set here [pwd]
    cd [file dirname $deck]
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    set session [dict create channel $channel log [open $log w] count 0]
}

# Sends control lines and returns the figures they print as {name value ...}. Any ngspice
# error stops the bench, but a measure that finds no edge only leaves its figure out. An echo
# of a numbered mark ends the reply, because the pipe gives no other sign that ngspice is done.
proc session_send {lines} {
    global session
    set channel [dict get $session channel]
    set logChannel [dict get $session log]
    dict incr session count
    set mark "reply_end_[dict get $session count]"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel "echo $mark"
    set result [dict create]
    while 1 {
        if {[gets $channel line] < 0} {
            puts stderr "divider: ngspice stopped before $mark"
            exit 1
        }
        puts $logChannel $line
        if {[string trim $line] eq $mark} {
            break
        }
        if {[regexp -nocase {error|fatal|timestep too small|aborted|no such command} $line] && ![regexp {measure} $line]} {
            puts stderr "divider: $line"
            exit 1
        }
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc session_close {} {
    global session
    set channel [dict get $session channel]
    puts $channel quit
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
    }
    catch {close $channel}
    close [dict get $session log]
}

# Control lines of one run: the drive at freq, p0 at its level, settle input cycles and then
# cycles more, the first edges + 1 edges of fo after settle and the run's last time point.
# Each run's plot is dropped afterwards.
proc run_lines {freq p0 settle edges cycles vdd {extra {}}} {
    set tin [expr {1.0 / $freq}]
    set stop [expr {($settle + $cycles + 4) * $tin}]
    set step [expr {$tin / 50}]
    set td [expr {$settle * $tin}]
    set level [expr {$vdd / 2}]
    set lines [list \
        "alter @vsp\[sin\] = \[ 0.68 0.3 $freq 0 0 0 \]" \
        "alter @vsn\[sin\] = \[ 0.68 0.3 $freq 0 0 180 \]" \
        "alter vp0 dc = [expr {$p0 * $vdd}]" \
        "tran $step $stop" \
        "meas tran t0 when v(fo)=$level rise=1 td=$td" \
        "meas tran t1 when v(fo)=$level rise=2 td=$td" \
        "meas tran tn when v(fo)=$level rise=[expr {$edges + 1}] td=$td" \
        "meas tran fo_max max v(fo) from=$td to=$stop" \
        "meas tran fo_min min v(fo) from=$td to=$stop" \
        "let run_end = time\[length(time) - 1\]" \
        "print run_end"]
    return [concat $lines $extra [list "destroy all"]]
}

# Whether a run's figures show division by the modulus: the first output period and the sum
# of the counted ones must both match it, and fo must reach both rails for the tspc23
proc divides_by {figures freq modulus vdd} {
    global countedPeriods
    foreach key {t0 t1 tn fo_max fo_min} {
        if {![dict exists $figures $key] || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} [dict get $figures $key]]} {
            return 0
        }
    }
    set tin [expr {1.0 / $freq}]
    set first [expr {([dict get $figures t1] - [dict get $figures t0]) / $tin}]
    set total [expr {([dict get $figures tn] - [dict get $figures t0]) / $tin}]
    if {abs($first - $modulus) > 0.5} { return 0 }
    if {abs($total - $countedPeriods * $modulus) > 0.5} { return 0 }
    if {[dict get $figures fo_max] < 0.9 * $vdd || [dict get $figures fo_min] > 0.1 * $vdd} { return 0 }
    return 1
}

# A transient that stopped short of its end stops the bench
proc finished {figures stop} {
    if {![dict exists $figures run_end] || [dict get $figures run_end] < $stop * (1 - 1e-6)} {
        puts stderr "divider: a transient did not reach [format %.4g $stop] s"
        exit 1
    }
}

proc divides {freq modulus} {
    global vdd settleCycles countedPeriods
    set cycles [expr {$countedPeriods * $modulus}]
    set figures [session_send [run_lines $freq [expr {$modulus == 3}] $settleCycles $countedPeriods $cycles $vdd]]
    finished $figures [expr {($settleCycles + $cycles + 4) / $freq}]
    set verdict [divides_by $figures $freq $modulus $vdd]
    puts [format "# /%d at %.0f MHz: %s" $modulus [expr {$freq / 1e6}] [expr {$verdict ? "divides" : "fails"}]]
    return $verdict
}

# Clock-to-fo delay at 2.4 GHz, divide by 2. The clock edge is found through the
# first latch pair's output, so a delay above one input period is still read right.
proc delay {} {
    global vdd
    set tin [expr {1 / 2.4e9}]
    set extra [list \
        "let vclk = v(clkp) - v(clkn)" \
        "let vq1 = v(x1.q1p) - v(x1.q1n)" \
        "let tqstart = t1 - 2 * $tin" \
        "meas tran tq when vq1=0 rise=1 td=tqstart" \
        "let tckstart = tq - $tin" \
        "meas tran tck when vclk=0 rise=1 td=tckstart" \
        "let delay = t1 - tck" \
        "print delay"]
    set r [session_send [run_lines 2.4e9 0 16 2 4 $vdd $extra]]
    finished $r [expr {24 * $tin}]
    if {![dict exists $r delay]} {
        puts stderr "delay: no clock-to-fo edge pair found at 2.4 GHz"
        exit 1
    }
    return [dict get $r delay]
}

# Bisection from 2 to 6 GHz, six steps
proc fmax {modulus} {
    set low 2.0e9
    set high 6.0e9
    if {![divides $low $modulus]} { return 0.0 }
    for {set i 0} {$i < 6} {incr i} {
        set mid [expr {($low + $high) / 2}]
        if {[divides $mid $modulus]} { set low $mid } else { set high $mid }
    }
    return $low
}

# The tests source the procedures above and stop here
if {[info script] ne $::argv0} {
    return
}

set started [clock milliseconds]
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set deckPath [file join $dir divider.sp]
set channel [open $env(SIGNOFF_NETLIST)]
set netlistText [read $channel]
close $channel
set extracted [cml23_extracted $netlistText]
set channel [open $deckPath w]
puts -nonewline $channel [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd [support $netlistText [pwd]]]
close $channel
session_open $deckPath [file join $dir divider.log]

set f2 [fmax 2]
set f3 [fmax 3]
set d [delay]
session_close
puts [format "fmax_ghz = %.4f" [expr {min($f2, $f3) / 1e9}]]
if {$extracted} {
    puts [format "fmax_extracted_ghz = %.4f" [expr {min($f2, $f3) / 1e9}]]
    set wiring [wiring_ff $netlistText {ckp ckn q1p q1n fo}]
    puts [format "wiring_total_ff = %.2f" [dict get $wiring total]]
    dict for {net sum} [dict get $wiring nets] {
        puts [format "wiring_%s_ff = %.2f" $net $sum]
    }
}
puts "# cml23 simulated from [expr {$extracted ? {its extracted layout} : {its schematic}}]"
puts [format "fmax_div2_ghz = %.4f" [expr {$f2 / 1e9}]]
puts [format "fmax_div3_ghz = %.4f" [expr {$f3 / 1e9}]]
puts [format "delay_ps = %.1f" [expr {$d * 1e12}]]
puts [format "wall_time_min = %.2f" [expr {([clock milliseconds] - $started) / 60000.0}]]
