# QVCO bench: range, band overlap, quadrature, duty and pushing at one corner
source [file join [file dirname [info script]] lib plant.tcl]

set folder [bench::setup]
set vdd [bench::vdd]
set stop 20n
set settle 9e-9
set middleBand 8
set curve {0.40 0.55 0.70 0.85 1.00 1.15 1.30}

# One session, one transient a point: the models load once
proc session {name points} {
    global folder vdd stop middleBand
    set control [list ".control" "set wr_singlescale" "set wr_vecnames"]
    foreach point $points {
        lassign $point run band vctrl supply
        lappend control [plant::alter_band $band] "alter vvctrl dc = $vctrl" "alter vdd dc = $supply"
        lappend control [plant::transient_lines $run $stop]
    }
    lappend control ".endc"
    set deck [join [list \
        [bench::preamble "Kutiq QVCO bench, $name"] \
        [plant::kit_cells $folder] \
        ".include \"$bench::root/spice/coil.spice\"" \
        [plant::oscillator $middleBand 0.85] \
        [join $control \n] \
        ".end"] \n]
    bench::run $name $deck
}

proc figures {run} {
    global folder settle
    return [plant::clock_figures [file join $folder $run.txt] $settle]
}

# Mismatch samples judge quadrature alone
if {[bench::sample] > 0} {
    session iq [list [list iq $middleBand 0.85 $vdd]]
    set result [figures iq]
    bench::figure iq_error_deg [measure::iq_error [dict get $result clk_i_p,rise] [dict get $result clk_q_p,rise] [expr {1.0 / [dict get $result frequency]}]]
    exit 0
}

# Every band at both ends of the window, the middle band along it, and the supply moved
set points {}
for {set band 0} {$band < 16} {incr band} {
    lappend points [list low$band $band 0.40 $vdd] [list high$band $band 1.30 $vdd]
}
foreach vctrl [lrange $curve 1 end-1] {
    lappend points [list curve$vctrl $middleBand $vctrl $vdd]
}
lappend points [list supply_low $middleBand 0.85 [expr {$vdd - 0.025}]] [list supply_high $middleBand 0.85 [expr {$vdd + 0.025}]]
session range $points

# Range and overlap
set bands {}
set all {}
for {set band 0} {$band < 16} {incr band} {
    set low [dict get [figures low$band] frequency]
    set high [dict get [figures high$band] frequency]
    lappend bands [list $low $high]
    lappend all $low $high
    bench::note [format "band %2d: %.4f to %.4f GHz" $band [expr {$low / 1e9}] [expr {$high / 1e9}]]
}
bench::figure f_low_ghz [expr {[lindex [measure::worst $all -lowest] 0] / 1e9}] %.4f
bench::figure f_high_ghz [expr {[lindex [measure::worst $all] 0] / 1e9}] %.4f
bench::figure overlap_pct [measure::band_overlap $bands] %.1f

# Local gain along the middle band
set frequencies [list [lindex $bands $middleBand 0]]
foreach vctrl [lrange $curve 1 end-1] {
    lappend frequencies [dict get [figures curve$vctrl] frequency]
}
lappend frequencies [lindex $bands $middleBand 1]
set slopes {}
foreach v0 [lrange $curve 0 end-1] v1 [lrange $curve 1 end] f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
    set slope [expr {($f1 - $f0) / ($v1 - $v0) / 1e6}]
    lappend slopes $slope
    bench::note [format "band %d, %.3f V: %.1f MHz/V" $middleBand [expr {($v0 + $v1) / 2}] $slope]
}
bench::figure kvco_min_mhz_per_v [lindex [measure::worst $slopes -lowest] 0] %.1f
bench::figure kvco_max_mhz_per_v [lindex [measure::worst $slopes] 0] %.1f

# Quadrature and duty at the middle of the window
set middle [figures curve0.85]
bench::figure iq_error_deg [measure::iq_error [dict get $middle clk_i_p,rise] [dict get $middle clk_q_p,rise] [expr {1.0 / [dict get $middle frequency]}]] %.3f
set duty [list [expr {abs([dict get $middle duty_i] - 50.0)}] [expr {abs([dict get $middle duty_q] - 50.0)}]]
bench::figure duty_error_pct [lindex [measure::worst $duty] 0] %.3f

# Pushing through the regulator
set low [dict get [figures supply_low] frequency]
set high [dict get [figures supply_high] frequency]
bench::figure pushing_mhz_per_v [expr {abs($high - $low) / 0.05 / 1e6}] %.3f
