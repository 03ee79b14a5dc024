# Whole-transistor settle: every analog block on transistors, from the preset to lock (hours a corner)
source [file join [file dirname [info script]] lib plant.tcl]

set folder [bench::setup]
set reference 100e6
set integer 24
set fraction 24248
set target [expr {($integer + $fraction / 65536.0) * $reference}]
set trim 8
set release 200e-9
set stop [expr {[info exists ::env(KUTIQ_FULL_STOP)] ? $::env(KUTIQ_FULL_STOP) : 6e-6}]
set window [expr {min(2e-6, $stop / 3.0)}]

lassign [plant::preset_band $target] band lockVolts curve
bench::note [format "preset band %d, lock near %.3f V" $band $lockVolts]

# The reference starts 2 ns ahead of the divider's first edge after release, as in the settling run
set presetFrequency [lindex $curve [expr {[lsearch -real $curve 0.85] + 1}]]
set presetPeriod [expr {24.0 / $presetFrequency}]
set firstAfter [expr {ceil(($release + 1e-9) / $presetPeriod) * $presetPeriod}]
set refStart [expr {fmod($firstAfter - 2e-9, 10e-9)}]

bench::run full [join [list \
    [plant::top_header "Kutiq whole-transistor settle"] \
    "vref_source ref_source 0 pulse({vdd} 0 $refStart 50p 50p 4.9n 10n)" \
    "xref_driver ref_source 0 0 vlogic vlogic ref sky130_fd_sc_hd__inv_2" \
    [plant::sequence $release $release] \
    [plant::logic $fraction $integer $band $trim] \
    [plant::top $release] \
    "* the preset holds the filter until release; this only gives the operating point" \
    ".ic v(vctrl)=0.85 v(xkutiq.vcp)=0.85 v(xkutiq.c1)=0.85 v(xkutiq.ip)=0.70 v(xkutiq.in)=0.65" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran 8p $stop" \
    "wrdata full.txt v(xkutiq.ip,xkutiq.in) v(vctrl)" \
    ".endc" \
    ".end"] \n]

# Frequency and phase wander of the tank over the last window
set table [measure::read_table [file join $folder full.txt]]
set times [measure::column $table time]
lassign [measure::window $times [measure::column $table v(xkutiq.ip,xkutiq.in)] [expr {$stop - $window}] $stop] windowTimes tank
set edges [measure::crossings $windowTimes $tank 0.0 rise]
set indices {}
for {set index 0} {$index < [llength $edges]} {incr index} {
    lappend indices $index
}
set frequency [expr {1.0 / [measure::slope $indices $edges]}]
set wander [lmap index $indices edge $edges {
    expr {$edge - [lindex $edges 0] - $index / $target}
}]
bench::figure full_lock_ppm [expr {abs([measure::ppm $frequency $target])}] %.3f
bench::figure full_phase_pp_ps [expr {[measure::peak_to_peak $wander] * 1e12}] %.3f
