# The loop bench at two more frequency words a corner, outside CI, a few runs at a time
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set results build/loop_words
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]

# {corner integer fraction}: each corner's CI word stays in CI, these are the others
set runs {
    {tt 23 26870} {tt 24 38666}
    {ss_hot 24 3277} {ss_hot 23 26870}
    {ff_cold 24 3277} {ff_cold 24 38666}
}
if {[info exists env(CORNERS)] && $env(CORNERS) ne ""} {
    set runs [lmap run $runs {expr {[lindex $run 0] in $env(CORNERS) ? $run : [continue]}}]
}

file mkdir $results
set running {}
set failures 0

proc label {run} {
    lassign $run corner integer fraction
    return [format "%s_%.4f" $corner [expr {$integer + $fraction / 65536.0}]]
}

proc finish {channel run started} {
    global results failures
    fconfigure $channel -blocking 1
    set output [read $channel]
    set status [catch {close $channel} message options]
    set name [label $run]
    set file [open $results/$name.txt w]
    puts $file $output
    close $file
    # runs are collected in order, so a later one may have ended before this
    set seconds [expr {[clock seconds] - $started}]
    set verdict [expr {$status ? "failed" : "ran"}]
    if {$status || ![regexp -line {^row lock_} $output]} {
        incr failures
        set verdict failed
    }
    puts "$name: $verdict, collected $seconds s after its start"
}

foreach run $runs {
    while {[llength $running] >= $jobs} {
        lassign [lindex $running 0] channel oldRun started
        finish $channel $oldRun $started
        set running [lrange $running 1 end]
    }
    lassign $run corner integer fraction
    set env(LOOP_WORD) "$integer $fraction"
    set command [list signoff sim signoff/kutiq.toml loop --corner $corner --out $results/[label $run]]
    lappend running [list [open |[concat $command [list 2>@1]] r] $run [clock seconds]]
}
foreach entry $running {
    finish {*}$entry
}
puts "$failures of [llength $runs] runs failed or gave no lock row; outputs in $results"
exit [expr {$failures > 0}]
