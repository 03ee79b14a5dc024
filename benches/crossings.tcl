# Block benches at every crossing corner, one ngspice at a time, failures recorded
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config benches/crossings.toml
set results build/crossings
# signoff stops a bench at its own time-out; this one only catches a hung command
set minutes 60

# corners and benches, in the order of the configuration
set text [read [set channel [open $config]]]
close $channel
set corners {}
set benches {}
set section {}
foreach line [split $text \n] {
    if {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
        continue
    }
    if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
        switch -- $section {
            corner {lappend corners $name}
            bench {lappend benches $name}
        }
    }
}
if {[llength $corners] == 0 || [llength $benches] == 0} {
    puts stderr "no corner or no bench read from $config"
    exit 2
}

# a subset while working, e.g. CORNERS=ss_cold BENCHES=qvco_osc
if {[info exists env(CORNERS)] && $env(CORNERS) ne ""} {
    set corners $env(CORNERS)
}
if {[info exists env(BENCHES)] && $env(BENCHES) ne ""} {
    set benches $env(BENCHES)
}

file mkdir $results
set summary [open $results/summary.tsv a]
set env(OMP_NUM_THREADS) 1
set failures 0

foreach corner $corners {
    foreach bench $benches {
        set started [clock seconds]
        set command [list timeout [expr {$minutes * 60}] nice -n 10 \
            signoff sim $config $bench --corner $corner]
        set status [catch {exec {*}$command 2>@1} output options]
        set code 0
        if {$status} {
            set code [lindex [dict get $options -errorcode] end]
            if {![string is integer -strict $code]} {
                set code 1
            }
        }
        set seconds [expr {[clock seconds] - $started}]

        # signoff sim empties its folder on every run, so the log is kept here
        set folder $results/$bench/$corner
        file delete -force $folder
        file mkdir $folder
        set channel [open $folder/signoff.txt w]
        puts $channel $output
        close $channel
        set runFolder build/signoff/crossings.sim.$bench/spec/$bench/$corner
        foreach path [glob -nocomplain -directory $runFolder *] {
            file copy -force $path $folder
        }

        # an exit of 124 is the time-out
        if {$code == 0} {
            set verdict ran
        } elseif {$code == 124} {
            set verdict "timed out"
            incr failures
        } else {
            set verdict "failed ($code)"
            incr failures
        }
        set figures [lindex [split [string trim $output] \n] 0]
        puts $summary [join [list [clock format $started -gmt 1 -format %Y-%m-%dT%H:%M:%SZ] \
            $corner $bench $verdict $seconds $figures] \t]
        flush $summary
        puts "$corner $bench: $verdict in $seconds s"
    }
}
close $summary
puts "$failures runs failed; results in $results"
exit [expr {$failures > 0}]
