# Model bench: block measurements at the corner, then the phase-domain model
source [file join [file dirname [info script]] lib blocks.tcl]

set started [clock milliseconds]
bench::setup
set parameters [blocks::measure_all]
bench::note "measured parameters in $parameters"
blocks::run_model $parameters
bench::figure model_bench_wall_s [expr {([clock milliseconds] - $started) / 1e3}] %.1f
