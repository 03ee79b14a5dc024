# Known-answer tests of the divider bench's verdict on a run and of its ngspice session
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches divider.tcl]

set work [file join [::tcltest::temporaryDirectory] divider_session_[pid]]
file mkdir $work

# Figures of a run at 5 GHz whose fo rises every period input cycles, the first after offset
proc figures {period {offset 0.4e-9}} {
    set tin 0.2e-9
    return [dict create t0 $offset t1 [expr {$offset + $period * $tin}] \
        tn [expr {$offset + 12 * $period * $tin}] fo_max 1.79 fo_min 0.01]
}

test divides-right {fo at the modulus divides, at the other modulus does not} -body {
    list [divides_by [figures 2] 5e9 2 1.8] [divides_by [figures 3] 5e9 3 1.8] \
        [divides_by [figures 3] 5e9 2 1.8] [divides_by [figures 2] 5e9 3 1.8]
} -result {1 1 0 0}

test divides-slip {one slipped cycle in the counted ones fails, as does a first period off by one} -body {
    set slipped [figures 2]
    dict set slipped tn [expr {[dict get $slipped tn] + 0.2e-9}]
    set first [figures 2]
    dict set first t1 [expr {[dict get $first t1] + 0.2e-9}]
    list [divides_by $slipped 5e9 2 1.8] [divides_by $first 5e9 2 1.8]
} -result {0 0}

test divides-swing {fo short of either rail fails} -body {
    set low [figures 2]
    dict set low fo_max 1.5
    set high [figures 2]
    dict set high fo_min 0.3
    list [divides_by $low 5e9 2 1.8] [divides_by $high 5e9 2 1.8]
} -result {0 0}

test divides-missing {a missing or garbled figure fails} -body {
    set missing [dict remove [figures 2] tn]
    set garbled [figures 2]
    dict set garbled t1 nan
    list [divides_by $missing 5e9 2 1.8] [divides_by $garbled 5e9 2 1.8]
} -result {0 0}

test run-lines {a run alters both drive phases and p0, runs to its end and reads edge 13 after settle} -body {
    set lines [run_lines 5e9 1 16 12 36 1.8]
    lassign [lindex $lines 3] command step stop
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] $command [format %.4g $step] [format %.4g $stop] \
        [lsearch -inline $lines "meas tran tn *"] [lindex $lines end]
} -result {{alter @vsp[sin] = [ 0.68 0.3 5e9 0 0 0 ]} {alter @vsn[sin] = [ 0.68 0.3 5e9 0 0 180 ]} {alter vp0 dc = 1.8} tran 4e-12 1.12e-08 {meas tran tn when v(fo)=0.9 rise=13 td=3.2e-9} {destroy all}}

test session-replies {each reply holds the figures of its own lines, from one load} -body {
    set deck [file join $work rc.sp]
    set channel [open $deck w]
    puts $channel "* rc\nv1 a 0 dc 1.8\nr1 a b 1k\nr2 b 0 2k\n.end"
    close $channel
    session_open $deck [file join $work rc.log]
    set first [session_send [list "op" "let half = v(b)" "print half"]]
    set second [session_send [list "alter v1 dc = 0.9" "op" "let half = v(b)" "print half"]]
    session_close
    list [format %.3f [dict get $first half]] [format %.3f [dict get $second half]]
} -result {1.200 0.600}

test session-error {an ngspice error stops the bench} -body {
    set script [file join $work error.tcl]
    set channel [open $script w]
    puts $channel "source [list [file join $root benches divider.tcl]]"
    puts $channel "session_open [list [file join $work rc.sp]] [list [file join $work error.log]]"
    puts $channel "session_send {{nosuchcommand}}"
    puts $channel "puts reached"
    close $channel
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    list $status [string match "*divider:*" $output] [string match "*reached*" $output]
} -result {1 1 0}

# A schematic 2/3 cell calls its latches; Magic's flat netlist calls devices only
set schematicText ".subckt cml23 vdd vss clkp clkn p0 modin fo modout divin divout ib\nxin vdd vss clkp clkn ckp ckn ib cml23_in\nxm1 vdd vss ckn ckp q1n q1p q2p m1p m1n ib cml23_latchf\n.ends cml23\n.subckt bias vdd vss\n.ends bias\n"
set extractedText "* cml23, extracted\n.subckt cml23 vdd vss clkp clkn p0 modin fo modout divin divout ib\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\nCw0 fo vss 1f\n.ends cml23\n.subckt cml23_in vdd vss inp inn outp outn ib\nxbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5\n.ends cml23_in\n"

test extracted-or-schematic {the flat cell reads as extracted, the one with latches as the schematic, in either order} -body {
    list [cml23_extracted $schematicText] [cml23_extracted $extractedText] \
        [cml23_extracted "$extractedText$schematicText"]
} -result {0 1 1}

test extracted-missing {a netlist with no 2/3 cell fails} -body {
    catch {cml23_extracted ".subckt bias vdd vss\n.ends bias\n"} message
    set message
} -result {divider: the netlist has no cml23}

test support-cells {cells the netlist lacks come from the schematics and the kit, others are not repeated} -body {
    set alone [support $extractedText /project]
    set full [support $schematicText /project]
    list [string match "*.subckt sky130_fd_sc_hd__inv_1 *" $alone] [string match "*/project/spice/bias.spice*" $alone] \
        [string match "*/project/spice/tspc23.spice*" $alone] [string match "*bias.spice*" $full] \
        [string match "*tspc23.spice*" $full] [regexp -all {\.ends} $alone]
} -result {1 1 1 0 1 1}

test kit-cell-missing {a standard cell that the kit lacks fails} -body {
    catch {kit_cells sky130_fd_sc_hd__nokit_1} message
    set message
} -result {divider: the kit has no sky130_fd_sc_hd__nokit_1}

test wiring-known {coupling counts on both nets, ground only on its own, totals in fF} -body {
    set text ".subckt cml23 vdd vss clkp clkn p0 modin fo modout divin divout ib\nX0 fo a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCw0 ckp ckn 1.5e-15\nCw1 ckp vss 2e-15\nCw2 fo vss 4e-16\n.ends cml23\n"
    set wiring [wiring_ff $text {ckp ckn fo}]
    list [format %.2f [dict get $wiring total]] [format %.2f [dict get $wiring nets ckp]] \
        [format %.2f [dict get $wiring nets ckn]] [format %.2f [dict get $wiring nets fo]]
} -result {3.90 3.50 1.50 0.40}

test wiring-missing {a named net with no capacitor and a garbled capacitor both fail} -body {
    set bare ".subckt cml23 vdd vss\nCw0 ckp vss 1e-15\n.ends cml23\n"
    set garbled ".subckt cml23 vdd vss\nCw0 ckp vss 1f\nCw1 fo vss 2e-15\n.ends cml23\n"
    catch {wiring_ff $bare {ckp fo}} first
    catch {wiring_ff $garbled {ckp fo}} second
    list $first $second
} -result {{divider: no wiring capacitance on fo} {divider: unread capacitor line: Cw0 ckp vss 1f}}

file delete -force $work
cleanupTests
