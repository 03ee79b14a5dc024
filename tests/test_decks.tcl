# Known-answer tests of the design decks' measurements, run on stand-in waveforms
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory decks]

# The .control block of a bench deck
proc control_of {deck} {
    global root
    set text [read [set channel [open [file join $root benches $deck]]]][close $channel]
    set start [string first ".control" $text]
    set end [string first ".endc" $text]
    if {$start < 0 || $end < $start} {
        error "$deck has no .control block"
    }
    return [string range $text $start [expr {$end + 4}]]
}

# Runs a stand-in netlist with a bench's measurements and returns its figures
proc measure {name netlist deck} {
    global work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel "stand-in for $deck\n$netlist\n.options method=trap\n[control_of $deck]\n.end"
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Square wave at 2.5 GHz with 20 ps edges, high for the given share of each period at
# mid-supply, between the two levels
proc square {name node duty {low 0} {high 1.8}} {
    set width [expr {$duty * 400e-12 - 20e-12}]
    return "v$name $node 0 pulse($low $high 0 20p 20p $width 400p)"
}

# Buffer stand-in: outputs as sources, supplies loaded by 1.8 kOhm (1 mA, 1.8 mW), and a
# 1 fF tank load behind 100 Ohm
proc buffer_netlist {dutyP dutyN weakLow weakHigh {leaveOut {}}} {
    set lines [list \
        "vdd1 vdd1 0 1.8" "vdd2 vdd2 0 1.8" "vdd3 vdd3 0 1.8" \
        "rl1 vdd1 0 1.8k" "rl2 vdd2 0 1.8k" "rl3 vdd3 0 1.8meg" \
        "vnp np 0 sin(0.68 0.5 2.46g)" "rnp np inp1 100" "cin inp1 0 1f" \
        [square p1 outp1 $dutyP] [square n1 outn1 $dutyN] \
        [square p2 outp2 0.5] [square n2 outn2 0.5 $weakLow $weakHigh] \
        ".tran 4p 12n"]
    set kept {}
    foreach line $lines {
        if {$leaveOut eq "" || ![string match "*$leaveOut*" $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

test buffer-duty {45% on one output gives a 5% error, in either order} -body {
    set first [measure duty_a [buffer_netlist 0.45 0.52 0 1.8] buffer_tran.sp]
    set second [measure duty_b [buffer_netlist 0.52 0.45 0 1.8] buffer_tran.sp]
    list [format %.1f [dict get $first duty_p_pct]] \
        [format %.1f [dict get $first duty_error_pct]] \
        [format %.1f [dict get $second duty_error_pct]]
} -result {45.0 5.0 5.0}

test buffer-weak-swing {a weak output that spans half the supply reads 50%} -body {
    set figures [measure swing [buffer_netlist 0.5 0.5 0.45 1.35] buffer_tran.sp]
    format %.1f [dict get $figures weak_swing_pct]
} -result 50.0

test buffer-power {1 mA from 1.8 V reads 1.8 mW, positive} -body {
    set figures [measure power [buffer_netlist 0.5 0.5 0 1.8] buffer_tran.sp]
    format %.2f [dict get $figures power_mw]
} -result 1.80

test buffer-missing-output {a missing weak output gives no swing and no duty figure} -body {
    set figures [measure missing [buffer_netlist 0.5 0.5 0 1.8 outn2] buffer_tran.sp]
    list [dict exists $figures weak_swing_pct] [dict exists $figures duty_error_weak_pct]
} -result {0 0}

# 2/3 cell stand-in: the tank at 2.5 GHz, fo at a quarter of it for 8 ns and then at the
# given division, a latch output, and a 20 uA bias from a 1.8 V source through 45 kOhm
proc cell_netlist {second {current 1}} {
    set lines [list \
        "vdd vdd 0 1.8" "rdd vdd 0 1.8k" \
        "vsp sp 0 sin(0.68 0.25 2.5g)" "vsn sn 0 sin(0.68 0.25 2.5g 0 0 180)" \
        "rsp sp clkp 100" "rsn sn clkn 100" "csp clkp 0 1f" "csn clkn 0 1f" \
        "vfo2 fo2 0 pulse(0 1.8 0 20p 20p 380p 800p)" \
        "vfo3 fo3 0 pulse(0 1.8 0 20p 20p [expr {$second * 200 - 20}]p [expr {$second * 400}]p)" \
        "bfo fo 0 v = time < 8e-9 ? v(fo2) : v(fo3)" \
        "vdout divout 0 pulse(0 1.8 2.5n 20p 20p 5n 10n)" \
        "x1 clkp stand_in" \
        ".subckt stand_in ckp" \
        "vq1p q1p 0 pulse(1.3 1.7 0 20p 20p 380p 800p)" \
        "vq1n q1n 0 pulse(1.7 1.3 0 20p 20p 380p 800p)" \
        "rck ckp 0 1meg" \
        ".ends" \
        "vbias bias 0 1.8" "rbias bias ib 45k" ".tran 4p 16n"]
    if {$current} {
        lappend lines "vmib ib 0 0.9"
    }
    return [join $lines \n]
}

test cell-ratios {fo at a half and a third of the tank reads 2 and 3} -body {
    set figures [measure cell [cell_netlist 3] cml23_tran.sp]
    list [format %.2f [dict get $figures ratio_div2]] [format %.2f [dict get $figures ratio_div3]] \
        [format %.1f [dict get $figures ib_ua]]
} -result {2.00 3.00 20.0}

test cell-wrong-ratio {fo at the tank rate reads 1, and a division by 4 gives no figure} -body {
    set one [measure cell_one [cell_netlist 1] cml23_tran.sp]
    set four [measure cell_four [cell_netlist 4] cml23_tran.sp]
    list [format %.2f [dict get $one ratio_div3]] [dict exists $four ratio_div3]
} -result {1.00 0}

test cell-no-bias-probe {without the bias ammeter no current figure is printed} -body {
    set figures [measure cell_open [cell_netlist 3 0] cml23_tran.sp]
    dict exists $figures ib_ua
} -result 0

cleanupTests
