# Overlapping ngspice runs of one bench: both finish with their own results, and an error stops
# its run and fails it
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]

set work [file join [::tcltest::temporaryDirectory] bench_runs_[pid]]
file mkdir $work
set bench::folder $work

proc divider_deck {top bottom} {
    return [join [list "* divider" "v1 a 0 1.8" "r1 a b $top" "r2 b 0 $bottom" \
        ".control" "op" "print v(b)" ".endc" ".end"] \n]
}

proc printed {log} {
    regexp -line {^v\(b\)\s*=\s*(\S+)} $log -> value
    return [format %.3f $value]
}

test bench-overlap {two runs started together each return their own log, in either order} -body {
    bench::start high [divider_deck 1k 2k]
    bench::start low [divider_deck 2k 1k]
    set low [printed [bench::finish low]]
    set high [printed [bench::finish high]]
    list $high $low
} -result {1.200 0.600}

test bench-run {run is start and finish in one} -body {
    printed [bench::run single [divider_deck 1k 1k]]
} -result 0.900

test bench-error {a deck that ngspice rejects fails its run, while the other run still finishes} -body {
    bench::start broken "* broken\nv1 a 0 1.8\nx1 a 0 nosuch\n.control\nop\n.endc\n.end"
    bench::start fine [divider_deck 3k 1k]
    set fine [printed [bench::finish fine]]
    list $fine [catch {bench::finish broken} message] [string match "*ngspice run broken failed*" $message]
} -result {0.450 1 1}

test bench-stop {a run that is stopped fails when finished} -body {
    bench::start long "* long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1u\n.endc\n.end"
    bench::stop long
    list [catch {bench::finish long} message] [string match "*ngspice run long failed*" $message]
} -result {1 1}

test bench-unknown {finishing a run that was never started fails} -body {
    catch {bench::finish never} message
    set message
} -result {bench: no run named never was started}

test bench-pool {a pool two wide runs three decks and returns each log under its name, in order} -body {
    set logs [bench::pool [list p1 [divider_deck 1k 2k] p2 [divider_deck 2k 1k] p3 [divider_deck 3k 1k]] 2]
    list [dict keys $logs] [lmap {name log} $logs {printed $log}]
} -result {{p1 p2 p3} {1.200 0.600 0.450}}

test bench-pool-error {a deck that fails fails the pool, and the run still going is stopped} -body {
    set long "* long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1u\n.endc\n.end"
    set failed [catch {bench::pool [list bad "* bad\nv1 a 0 1.8\nx1 a 0 nosuch\n.control\nop\n.endc\n.end" \
        slow $long] 2} message]
    list $failed [string match "*ngspice run bad failed*" $message] [catch {bench::finish slow}]
} -result {1 1 1}

test bench-pool-width {a pool of no width fails before any run} -body {
    list [catch {bench::pool [list w [divider_deck 1k 1k]] 0} message] $message
} -result {1 {bench: a pool needs a width of one run or more, not 0}}

file delete -force $work
cleanupTests
