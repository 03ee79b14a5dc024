# Wall time of every bench run in a sign-off folder, from its command and log files

namespace eval walls {}

# Seconds from a run's command file to the last write of its log
proc walls::run_seconds {folder} {
    set commands [glob -nocomplain -directory $folder *.log.cmd]
    if {[llength $commands] == 0} {
        error "walls: no run record (*.log.cmd) in $folder"
    }
    set longest 0
    foreach command $commands {
        set log [string range $command 0 end-4]
        if {![file exists $log]} {
            error "walls: [file tail $command] has no log in $folder"
        }
        set seconds [expr {[file mtime $log] - [file mtime $command]}]
        if {$seconds < 0} {
            error "walls: [file tail $log] is older than its command in $folder"
        }
        set longest [expr {max($longest, $seconds)}]
    }
    return $longest
}

# bench -> list of {run seconds}, from FOLDER/BENCH/RUN
proc walls::bench_runs {spec} {
    if {![file isdirectory $spec]} {
        error "walls: no folder $spec"
    }
    set result [dict create]
    foreach benchFolder [lsort [glob -nocomplain -type d -directory $spec *]] {
        set runs {}
        foreach runFolder [lsort -dictionary [glob -nocomplain -type d -directory $benchFolder *]] {
            lappend runs [list [file tail $runFolder] [run_seconds $runFolder]]
        }
        if {[llength $runs] == 0} {
            error "walls: no runs under $benchFolder"
        }
        dict set result [file tail $benchFolder] $runs
    }
    if {[dict size $result] == 0} {
        error "walls: no benches under $spec"
    }
    return $result
}

# Each [[bench]]'s minutes from a configuration, where it gives them
proc walls::limits {toml} {
    set limits [dict create]
    set name ""
    foreach line [split [::read [set channel [open $toml]]] \n] {
        if {[regexp {^\s*\[\[} $line]} {
            set name ""
        }
        regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
        if {$name ne "" && [regexp {^\s*minutes\s*=\s*([0-9.]+)} $line -> minutes]} {
            dict set limits $name $minutes
        }
    }
    close $channel
    return $limits
}

# Longest run and its name
proc walls::longest {runs} {
    set worst [lindex $runs 0]
    foreach run $runs {
        if {[lindex $run 1] > [lindex $worst 1]} {
            set worst $run
        }
    }
    return $worst
}

# One line a bench: every run, the longest, and a flag past a third of its limit
proc walls::report {label spec limits} {
    set lines {}
    dict for {bench runs} [bench_runs $spec] {
        set parts {}
        foreach run $runs {
            lappend parts "[lindex $run 0] [lindex $run 1] s"
        }
        lassign [longest $runs] worstRun worstSeconds
        set line "$label $bench: [join $parts {, }]; longest $worstRun $worstSeconds s"
        if {[dict exists $limits $bench]} {
            set third [expr {[dict get $limits $bench] * 20}]
            append line " (a third of the $bench limit is [format %.0f $third] s"
            if {$worstSeconds > $third} {
                append line ", over"
            }
            append line ")"
        }
        lappend lines $line
    }
    return $lines
}

# A fault's bench runs. A fault that a layout check catches (its run's command gives --only
# with no spec) simulates nothing, so its finished run has a report and no spec folder.
proc walls::fault_report {fault limits} {
    set label "wall time, fault [file tail $fault],"
    set run [file join $fault run]
    if {[file isdirectory [file join $run spec]]} {
        return [report $label [file join $run spec] $limits]
    }
    set command [file join $fault run.log.cmd]
    if {![file exists [file join $run report.json]] || ![file exists $command]} {
        error "walls: fault [file tail $fault] has no finished run in $fault"
    }
    set text [::read [set channel [open $command]]]
    close $channel
    if {![regexp -- {--only\s+=(\S+)} $text -> checks] || "spec" in [split $checks ,]} {
        error "walls: fault [file tail $fault] ran spec checks but left no spec folder"
    }
    return [list "$label no bench runs: its run made the checks $checks alone"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/wall_times.tcl build/signoff/NAME signoff/NAME.toml"
        exit 2
    }
    lassign $argv folder toml
    set limits [walls::limits $toml]
    foreach line [walls::report "wall time" [file join $folder spec] $limits] {
        puts $line
    }
    foreach fault [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        foreach line [walls::fault_report $fault $limits] {
            puts $line
        }
    }
}
