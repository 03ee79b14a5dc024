# Running ngspice decks from the command benches

namespace eval bench {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder ""
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc bench::setup {} {
    variable folder
    variable started [clock milliseconds]
    set folder [env SIGNOFF_DIR]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        env $name
    }
    file mkdir $folder
    return $folder
}

proc bench::corner {} {
    return [env SIGNOFF_CORNER]
}

proc bench::vdd {} {
    return [env SIGNOFF_VDD]
}

# Mismatch sample number, or 0 at a plain corner
proc bench::sample {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $::env(SIGNOFF_SEED)
    }
    return 0
}

# Lines every deck starts with: the corner's models and the cells
proc bench::preamble {title} {
    variable root
    return [join [list \
        "* $title" \
        ".include \"[env SIGNOFF_HEADER]\"" \
        ".include \"[env SIGNOFF_NETLIST]\""] \n]
}

proc bench::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Runs one deck in the bench's folder and returns its log; any ngspice error is fatal
proc bench::run {name text} {
    start $name $text
    return [finish $name]
}

# Starts a deck and returns at once, so that two runs of one bench can overlap; finish waits
# for it. The log is read as ngspice writes it, and a run that reports an error is stopped
# there, because a cosimulation error can leave ngspice stepping on for hours.
proc bench::start {name text} {
    variable folder
    variable runs
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set text [string map [list "\n.control\n" "\n.control\nset num_threads=1\n"] $text]
    write $deck $text
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $deck 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set logChannel [open $log w]
    set runs($name) [dict create state running failure "" log $log channel $channel]
    fileevent $channel readable [list bench::drain $name $channel $logChannel]
}

# d_cosim reports a library it cannot load, or a port count that does not match, without the
# word error, and then runs on with its outputs stuck
proc bench::drain {name channel logChannel} {
    variable runs
    set pattern {^.*(error|fatal|timestep too small|simulation\(s\) aborted|no such command|unable to open|cannot open shared library|d_cosim failed|mismatched XSPICE/co-simulator).*$}
    while {[gets $channel line] >= 0} {
        puts $logChannel $line
        if {[regexp -nocase $pattern $line]} {
            dict set runs($name) failure $line
            catch {exec kill {*}[pid $channel]}
            break
        }
    }
    if {![eof $channel] && [dict get $runs($name) failure] eq ""} {
        return
    }
    fileevent $channel readable {}
    close $logChannel
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message] && [dict get $runs($name) failure] eq ""} {
        dict set runs($name) failure $message
    }
    dict set runs($name) state done
}

# Stops a run that is no longer wanted, for a bench that fails while it is going
proc bench::stop {name} {
    variable runs
    if {[info exists runs($name)] && [dict get $runs($name) state] eq "running"} {
        catch {exec kill {*}[pid [dict get $runs($name) channel]]}
    }
}

proc bench::finish {name} {
    variable runs
    if {![info exists runs($name)]} {
        error "bench: no run named $name was started"
    }
    while {[dict get $runs($name) state] eq "running"} {
        vwait ::bench::runs($name)
    }
    set failure [dict get $runs($name) failure]
    set log [dict get $runs($name) log]
    unset runs($name)
    if {$failure ne ""} {
        error "bench: ngspice run $name failed: $failure (see $log)"
    }
    return [read $log]
}

# Runs decks {name text ...} in the bench's folder with at most width of them at a time, each
# ngspice on one thread, and returns their logs {name log ...} in the order given. A failure
# stops the runs still going and is fatal.
proc bench::pool {jobs width} {
    if {![string is integer -strict $width] || $width < 1} {
        error "bench: a pool needs a width of one run or more, not $width"
    }
    set active {}
    set logs {}
    if {[catch {
        foreach {name text} $jobs {
            if {[llength $active] >= $width} {
                set first [lindex $active 0]
                set active [lrange $active 1 end]
                lappend logs $first [finish $first]
            }
            start $name $text
            lappend active $name
        }
        while {[llength $active] > 0} {
            set first [lindex $active 0]
            set active [lrange $active 1 end]
            lappend logs $first [finish $first]
        }
    } message]} {
        foreach name $active {
            stop $name
        }
        error $message
    }
    return $logs
}

# Value of a .meas or print result in a log, which must be there and be a number
proc bench::result {log name} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]} {
        error "bench: the run printed no $name"
    }
    if {![string is double -strict $value]} {
        error "bench: $name = $value is no number"
    }
    return $value
}

proc bench::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

proc bench::note {text} {
    puts "# $text"
}

# Wall time since setup, printed at the end of a bench
proc bench::wall_time {} {
    variable started
    bench::figure wall_time_min [expr {([clock milliseconds] - $started) / 60000.0}] %.2f
}
