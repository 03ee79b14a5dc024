# Runs every tests/test_*.tcl in its own interpreter and totals the results
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
foreach file [lsort [glob -directory $here test_*.tcl]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    if {$total == 0} {
        lappend broken $name
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}
foreach name $broken {
    puts "$name ran no test or stopped before its totals"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || [llength $broken] > 0}]
