# Logic bench: synthesis to the kit's cells, the self-checking testbench and the reset test
set started [clock milliseconds]
set root [pwd]
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work

set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set cases {
    tt_low tt_middle tt_high ss_low ss_middle ss_high ff_low ff_middle ff_high
    tt_edge_high ss_edge_low ff_edge_between
    tt_reach_fail tt_kvco_fail tt_relock tt_hold tt_reset tt_manual tt_release_sweep registers
    tt_drift tt_drift_untracked tt_centre_search tt_centre_chord tt_release_sweep_swing tt_fraction_sweep
}

proc stop {message} {
    puts stderr "logic bench: $message"
    exit 1
}

proc figure {text name} {
    if {![regexp -line "^$name = (-?\[0-9.\]+)\\s*$" $text -> value]} {
        return {}
    }
    return $value
}

# Synthesis, where a latch counts as a failure and any other error stops the bench
set synth [file join $work synth]
file delete -force $synth
file mkdir $synth
set ::env(SYNTH_DIR) $synth
set ::env(TMPDIR) /tmp
set status [catch {exec yosys -q -l [file join $synth yosys.log] -c benches/logic_synth.tcl >@ stdout 2>@ stderr} message]
if {![file exists [file join $synth latches.txt]]} {
    stop "synthesis stopped before its latch check: $message"
}
set channel [open [file join $synth latches.txt]]
set listed [string trim [read $channel]]
close $channel
set latches [expr {$listed eq "" ? 0 : [llength [split $listed \n]]}]
if {$status && $latches == 0} {
    stop "synthesis failed: $message"
}
set cells {}
if {!$status} {
    set channel [open [file join $synth stat.txt]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*(\d+)\s+\S+\s+cells\s*$} $text -> cells]} {
        stop "no cell count in the synthesis report"
    }
    puts "synth_cells = $cells"
}
puts "synth_latches = $latches"

# Testbench and reset test
set image [file join $work kutiq_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s kutiq_tb -o $image \
        tb/kutiq_tb.sv tb/kutiq_plant.sv {*}$rtl 2>@1} message]} {
    stop "testbench did not compile: $message"
}
set reset_image [file join $work kutiq_reset_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s kutiq_reset_tb -o $reset_image \
        tb/kutiq_reset_tb.sv {*}$rtl 2>@1} message]} {
    stop "reset test did not compile: $message"
}

set failures $latches
set misses 0
set count 0
foreach name $cases {
    set status [catch {exec vvp -n $image +case=$name 2>@1} output]
    set channel [open [file join $work case_$name.log] w]
    puts $channel $output
    close $channel
    set case_failures [figure $output case_failures]
    set case_misses [figure $output case_misses]
    if {$status || $case_failures eq "" || $case_misses eq ""
            || ![regexp -line "^case_end = $name\\s*$" $output]} {
        stop "case $name did not run to its end (see case_$name.log)"
    }
    foreach line [split $output \n] {
        if {[regexp {^(check \S+ FAIL|note \S+ MISS)} $line]} {
            puts "# $name: $line"
        }
    }
    puts "failures_$name = $case_failures"
    set lock [figure $output {figure lock_us}]
    if {$lock ne ""} {
        puts "lock_us_$name = $lock"
    }
    incr failures $case_failures
    incr misses $case_misses
    incr count
}

set status [catch {exec vvp -n $reset_image 2>@1} output]
set channel [open [file join $work reset.log] w]
puts $channel $output
close $channel
set unknown [figure $output reset_unknown]
set samples [figure $output reset_samples]
if {$status || $unknown eq "" || $samples eq "" || $samples < 200} {
    stop "reset test did not run to its end (see reset.log)"
}

puts "cases = $count"
puts "misses = $misses"
puts "failures = $failures"
puts "reset_unknown = $unknown"
puts [format "wall_time_min = %.2f" [expr {([clock milliseconds] - $started) / 60000.0}]]
