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
    variable folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write $deck $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set output [read $log]
    set bad [regexp -inline -line -nocase {^.*(error|fatal|timestep too small|simulation\(s\) aborted|no such command|unable to open).*$} $output]
    if {$status || [llength $bad]} {
        error "bench: ngspice run $name failed: [expr {[llength $bad] ? [lindex $bad 0] : $message}] (see $log)"
    }
    return $output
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
