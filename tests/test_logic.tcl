# kutiq_ctrl: register case, reset test, and a reset test that must see an unknown
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set rtl [lsort [glob -directory [file join $root rtl] *.sv]]

proc compile {top sources image} {
    exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1
}

proc figure {text name} {
    if {![regexp -line "^$name = (-?\\d+)\\s*$" $text -> value]} {
        error "no figure $name"
    }
    return $value
}

test logic-compile-1 {RTL and testbench compile with no warning} -body {
    compile kutiq_tb [list {*}$rtl [file join $root tb kutiq_tb.sv] [file join $root tb kutiq_plant.sv]] \
        [file join $scratch tb.vvp]
} -result {}

test logic-registers-1 {register case passes} -body {
    set output [exec vvp -n [file join $scratch tb.vvp] +case=registers]
    list [figure $output case_failures] [regexp -line {^case_end = registers$} $output]
} -result {0 1}

test logic-unknown-case-1 {an unknown case fails} -body {
    set output [exec vvp -n [file join $scratch tb.vvp] +case=nocase]
    expr {[figure $output case_failures] > 0}
} -result 1

test logic-reset-1 {no unknown output after reset} -body {
    compile kutiq_reset_tb [list {*}$rtl [file join $root tb kutiq_reset_tb.sv]] [file join $scratch reset.vvp]
    set output [exec vvp -n [file join $scratch reset.vvp]]
    list [figure $output reset_unknown] [expr {[figure $output reset_samples] >= 200}]
} -result {0 1}

# A modulator whose P register has no reset must be caught
test logic-reset-2 {reset test sees an unreset register} -body {
    set copy [file join $scratch mash11.sv]
    set channel [open [file join $root rtl mash11.sv]]
    set text [read $channel]
    close $channel
    set changed [string map {"p        <= 4'd8;" ""} $text]
    if {$changed eq $text} {
        error "mash11 reset line not found"
    }
    set channel [open $copy w]
    puts -nonewline $channel $changed
    close $channel
    set sources [lsearch -all -inline -not -glob $rtl *mash11.sv]
    compile kutiq_reset_tb [list {*}$sources $copy [file join $root tb kutiq_reset_tb.sv]] \
        [file join $scratch reset_bad.vvp]
    set output [exec vvp -n [file join $scratch reset_bad.vvp]]
    expr {[figure $output reset_unknown] > 0}
} -result 1

# The synthesis script run on a one-file rtl/ of its own
proc synthesise {source} {
    global root scratch
    set folder [file join $scratch synth_[file rootname [file tail $source]]]
    file mkdir [file join $folder rtl] [file join $folder out]
    file copy -force $source [file join $folder rtl kutiq_ctrl.sv]
    set ::env(SYNTH_DIR) [file join $folder out]
    set ::env(TMPDIR) /tmp
    set here [pwd]
    cd $folder
    set status [catch {exec yosys -q -c [file join $root benches logic_synth.tcl] 2>@1} output]
    cd $here
    set channel [open [file join $folder out latches.txt]]
    set latches [string trim [read $channel]]
    close $channel
    return [list $status [expr {$latches ne ""}] [file exists [file join $folder out stat.txt]]]
}

test logic-synth-1 {a latch stops synthesis and is listed} -body {
    synthesise [file join $root tests cases latch_ctrl.sv]
} -result {1 1 0}

test logic-synth-2 {a design with no latch is mapped} -body {
    synthesise [file join $root tests cases plain_ctrl.sv]
} -result {0 0 1}

file delete -force $scratch
cleanupTests
