# Known-answer tests of the bench wall times
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches wall_times.tcl]

set scratch [file join [temporaryDirectory] walls_[pid]]

# A run folder whose log was last written SECONDS after its command
proc run_folder {path seconds {name command}} {
    file mkdir $path
    set start 1700000000
    close [open [file join $path $name.log.cmd] w]
    close [open [file join $path $name.log] w]
    file mtime [file join $path $name.log.cmd] $start
    file mtime [file join $path $name.log] [expr {$start + $seconds}]
}

proc fresh {} {
    file delete -force $::scratch
    file mkdir $::scratch
    return $::scratch
}

test run-seconds {a log written 125 s after its command} -body {
    set folder [file join [fresh] spec loop tt]
    run_folder $folder 125
    walls::run_seconds $folder
} -result 125

test longest-both-orders {the longest run is found in either order} -body {
    set result {}
    foreach order {{100 300} {300 100}} {
        set spec [file join [fresh] spec]
        run_folder [file join $spec qvco a] [lindex $order 0]
        run_folder [file join $spec qvco b] [lindex $order 1]
        lappend result [lindex [walls::longest [dict get [walls::bench_runs $spec] qvco]] 1]
    }
    set result
} -result {300 300}

test third-of-limit {a run past a third of its bench's minutes is flagged, one under is not} -body {
    set spec [file join [fresh] spec]
    run_folder [file join $spec model tt] 601
    run_folder [file join $spec pump tt] 799
    set lines [walls::report "wall time" $spec [dict create model 30 pump 40]]
    list [string match "*model limit is 600 s, over)" [lindex $lines 0]] \
        [string match "*pump limit is 800 s)" [lindex $lines 1]]
} -result {1 1}

test limits-from-configuration {minutes are read per bench} -body {
    set path [file join [fresh] config.toml]
    set channel [open $path w]
    puts $channel "\[\[bench\]\]\nname = \"loop\"\ncommand = \"x\"\nminutes = 100\n\n\[\[bench\]\]\nname = \"ldo_dc\"\ndeck = \"y\"\n\n\[\[bench\]\]\nname = \"qvco\"\nminutes = 40"
    close $channel
    walls::limits $path
} -result {loop 100 qvco 40}

test missing-log {a command with no log fails} -body {
    set folder [file join [fresh] spec loop tt]
    file mkdir $folder
    close [open [file join $folder command.log.cmd] w]
    walls::run_seconds $folder
} -returnCodes error -match glob -result {*has no log*}

test log-before-command {a log older than its command fails} -body {
    set folder [file join [fresh] spec loop tt]
    run_folder $folder -5
    walls::run_seconds $folder
} -returnCodes error -match glob -result {*older than its command*}

test empty-run-folder {a run folder with no record fails} -body {
    set folder [file join [fresh] spec loop tt]
    file mkdir $folder
    walls::run_seconds $folder
} -returnCodes error -match glob -result {*no run record*}

test missing-spec {a missing folder fails} -body {
    walls::bench_runs [file join [fresh] nothing]
} -returnCodes error -match glob -result {*no folder*}

# A fault's finished run with no spec folder, and the command line that made it
proc finished_fault {name command} {
    set fault [file join [fresh] faults $name]
    file mkdir [file join $fault run]
    close [open [file join $fault run report.json] w]
    set channel [open [file join $fault run.log.cmd] w]
    puts $channel $command
    close $channel
    return $fault
}

test fault-layout-only {a fault judged by LVS alone reports no bench runs} -body {
    set fault [finished_fault fault_layout_contact \
        "cd /tmp && signoff run signoff/cml23.toml --only =lvs --out x -j 3 --seed 0 --items="]
    walls::fault_report $fault {}
} -result {{wall time, fault fault_layout_contact, no bench runs: its run made the checks lvs alone}}

test fault-spec-missing {a fault that ran spec checks and left no spec folder fails} -body {
    set fault [finished_fault pump_mirror \
        "cd /tmp && signoff run signoff/kutiq.toml --only =spec --out x -j 2 --items=bandwidth_typical"]
    walls::fault_report $fault {}
} -returnCodes error -match glob -result {*ran spec checks but left no spec folder*}

test fault-unfinished {a fault with no finished run fails} -body {
    set fault [file join [fresh] faults iq_crossed]
    file mkdir $fault
    walls::fault_report $fault {}
} -returnCodes error -match glob -result {*no finished run*}

test fault-with-spec {a fault's spec runs are reported} -body {
    set fault [file join [fresh] faults pump_mirror]
    run_folder [file join $fault run spec model tt] 1136
    walls::fault_report $fault {model 30}
} -result {{wall time, fault pump_mirror, model: tt 1136 s; longest tt 1136 s (a third of the model limit is 600 s, over)}}

file delete -force $scratch
cleanupTests
