# Pump bench: reference spur in lock at every trim code, with the QVCO's measured gain
source [file join [file dirname [info script]] lib plant.tcl]

set folder [bench::setup]
set vdd [bench::vdd]
set reference 100e6
set integer 24
set target [expr {$integer * $reference}]
set stop 200e-9
set window 100e-9

# Band and gain near the lock voltage, on transistors
lassign [plant::preset_band $target] band lockVolts curve
set kvco [expr {abs([plant::slope_at $curve $lockVolts])}]
bench::note [format "N = %d, band %d, lock at %.3f V, Kvco %.1f MHz/V" $integer $band $lockVolts [expr {$kvco / 1e6}]]

# Reference placed on the first edge of the fitted divider, which comes a modulus of cycles in
set refStart [expr {fmod($integer / $target, 10e-9)}]

proc code_deck {code} {
    global folder integer band lockVolts refStart stop curve
    return [join [list \
        [bench::preamble "Kutiq pump bench, trim code $code"] \
        [plant::kit_cells $folder] \
        "vdd vdd 0 {vdd}" \
        "vref_source ref_source 0 pulse({vdd} 0 $refStart 50p 50p 4.9n 10n)" \
        "xref_driver ref_source 0 0 vlogic vlogic ref sky130_fd_sc_hd__inv_2" \
        [plant::sequence 2e-9 0] \
        [plant::logic 0 $integer $band $code settle] \
        [plant::fitted_loop $curve 10e-12] \
        ".ic v(vctrl)=$lockVolts v(vcp)=$lockVolts v(c1)=$lockVolts" \
        "* the bridges alone would cut trtol to 1" \
        ".options xtrtol=7" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 1n $stop 0 0.5n" \
        "wrdata code_$code.txt v(vctrl)" \
        ".endc" \
        ".end"] \n]
}

# Tone of the control voltage at the reference, over the last window, trend removed
set spurs {}
for {set code 0} {$code < 16} {incr code} {
    bench::run code_$code [code_deck $code]
    set table [measure::read_table [file join $folder code_$code.txt]]
    lassign [measure::window [measure::column $table time] [measure::column $table v(vctrl)] [expr {$stop - $window}] $stop] times values
    set amplitude [measure::tone $times [measure::detrend $times $values] $reference]
    set spur [measure::spur_dbc $amplitude $kvco $reference]
    lappend spurs $spur
    bench::note [format "code %2d: %.2f uV at 100 MHz" $code [expr {$amplitude * 1e6}]]
    bench::figure ref_spur_dbc $spur %.2f
}
bench::figure ref_spur_worst_dbc [lindex [measure::worst $spurs] 0] %.2f
