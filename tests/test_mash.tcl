# MASH 1-1 modulator and its ngspice cosimulation
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib plant.tcl]
set image [file join $root build cosim mash11_cosim.vvp]
set library [file join $root build cosim settle_cosim.so]
set deck [file join $root benches mash_cosim.sp]
set settleDeck [file join $root tests cases settle_cosim.sp]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mash_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Textbook MASH 1-1 with the LSB dither, one accumulation a step
proc reference {integer frac dither steps} {
    set acc1 0
    set acc2 0
    set carry2 0
    set lfsr 0xACE1
    set result {}
    for {set step 0} {$step < $steps} {incr step} {
        set bit [expr {$dither ? $lfsr & 1 : 0}]
        set sum1 [expr {$acc1 + $frac + $bit}]
        set acc1 [expr {$sum1 & 0xFFFF}]
        set sum2 [expr {$acc2 + $acc1}]
        set acc2 [expr {$sum2 & 0xFFFF}]
        set y [expr {($sum1 >> 16) + ($sum2 >> 16) - $carry2}]
        set carry2 [expr {$sum2 >> 16}]
        lappend result [expr {$integer + $y}]
        if {$dither} {
            set lfsr [expr {($lfsr >> 1) ^ (($lfsr & 1) ? 0xB400 : 0)}]
        }
    }
    return $result
}

proc lfsr_period {} {
    set lfsr 0xACE1
    for {set count 1} {$count <= 70000} {incr count} {
        set lfsr [expr {($lfsr >> 1) ^ (($lfsr & 1) ? 0xB400 : 0)}]
        if {$lfsr == 0xACE1} {
            return $count
        }
    }
    return 0
}

# RTL run, moduli after each div_clk edge
set dump [file join $scratch mash11_dump.vvp]
set compiled [expr {![catch {
    exec iverilog -g2012 -Wall -o $dump \
        [file join $root tests cases mash11_dump.sv] [file join $root rtl mash11.sv] 2>@1
} message]}]
if {!$compiled} {
    puts "iverilog failed: $message"
}

proc rtl {integer frac cycles {dither 0} {enable 1}} {
    global dump compiled
    if {!$compiled} {
        error "mash11 did not compile"
    }
    set text [exec vvp -n $dump +int=$integer +frac=$frac +dither=$dither \
        +enable=$enable +cycles=$cycles]
    set moduli {}
    foreach line [split [string trim $text] \n] {
        if {![string is integer -strict $line] || $line < 0 || $line > 15} {
            error "bad P value '$line'"
        }
        lappend moduli [expr {$line + 16}]
    }
    if {[llength $moduli] != $cycles} {
        error "expected $cycles values, got [llength $moduli]"
    }
    return $moduli
}

proc mean {values} {
    set total 0
    foreach value $values {
        incr total $value
    }
    expr {double($total) / [llength $values]}
}

# Largest accumulated phase error of the divider, in VCO cycles
proc phase_excursion {moduli target} {
    set phase 0.0
    set worst 0.0
    foreach modulus $moduli {
        set phase [expr {$phase + $modulus - $target}]
        set worst [expr {max($worst, abs($phase))}]
    }
    return $worst
}

# P per cycle from the cosimulation log
proc cosim_codes {text cycles} {
    if {[regexp -line {Unable to open input file|mismatched XSPICE/co-simulator} $text line]} {
        error "cosim image not loaded: $line"
    }
    set codes {}
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        if {![regexp -line "^p_$cycle = (\\S+)\\s*$" $text -> code]} {
            error "no P for cycle $cycle"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "bad P '$code' in cycle $cycle"
        }
        lappend codes $code
    }
    if {![regexp -line {^meas_failures = (\d+)\s*$} $text -> failures]} {
        error "no meas count"
    }
    if {$failures != 0} {
        error "$failures measurements found no window"
    }
    return $codes
}

proc cosim_figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# Threshold per cycle from the settle library's log
proc cosim_thresholds {text cycles} {
    set levels {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        if {![regexp -line "^threshold_$cycle = (\\S+)\\s*$" $text -> level]} {
            error "no threshold for cycle $cycle"
        }
        if {![string is integer -strict $level]} {
            error "bad threshold '$level' in cycle $cycle"
        }
        lappend levels $level
    }
    return $levels
}

# Deck copied to its own folder with the image's absolute path
proc run_cosim {image {deck ""} {relative build/cosim/mash11_cosim.vvp}} {
    global scratch
    if {$deck eq ""} {
        set deck $::deck
    }
    set folder [file join $scratch cosim]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set paths [list $relative $image]
    if {[info exists ::env(PDK_ROOT)]} {
        lappend paths /opt/pdk $::env(PDK_ROOT)
    }
    set text [string map $paths $text]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    return $output
}

# Accumulated phase less mash11's offset after each edge, in VCO cycles
proc offset_spread {integer frac cycles} {
    global dump compiled
    if {!$compiled} {
        error "mash11 did not compile"
    }
    set text [exec vvp -n $dump +int=$integer +frac=$frac +offset=1 +cycles=$cycles]
    set target [expr {$integer + $frac / 65536.0}]
    set phase 0.0
    set low 1e9
    set high -1e9
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        lassign $line code offset
        set phase [expr {$phase + $code + 16 - $target}]
        set rest [expr {$phase - $offset / 64.0}]
        set low [expr {min($low, $rest)}]
        set high [expr {max($high, $rest)}]
    }
    expr {$high - $low}
}

set n2437 [expr {24 + 24248 / 65536.0}]

test mash-image-1 {cosim image is built} -body {
    set channel [open $image]
    set text [read $channel]
    close $channel
    list [string match "#!*vvp*" $text] [string match "*mash11_cosim*" $text]
} -result {1 1}

test mash-lfsr-1 {LFSR is maximal length} -body {
    lfsr_period
} -result 65535

test mash-mean-1 {mean modulus is exact at three words} -body {
    set errors {}
    foreach {integer frac} {24 24248 23 26214 24 39322} {
        set moduli [lrange [rtl $integer $frac 65537] 1 end]
        lappend errors [expr {abs([mean $moduli] - $integer - $frac / 65536.0) < 1e-6}]
    }
    set errors
} -result {1 1 1}

test mash-offset-1 {offset follows the accumulated phase to a 64th of a cycle} -body {
    set spreads {}
    foreach {integer frac} {24 24248 23 55706 23 52429 24 0} {
        lappend spreads [expr {[offset_spread $integer $frac 4000] < 1.0 / 64 + 1e-9}]
    }
    set spreads
} -result {1 1 1 1}

test mash-range-1 {output stays in -1 to +2} -body {
    set moduli [rtl 24 24248 65537]
    set seen [lsort -unique -integer $moduli]
    set low [rtl 23 26214 65537]
    list $seen [::tcl::mathfunc::min {*}$low] [::tcl::mathfunc::max {*}$low]
} -result {{23 24 25 26} 22 25}

test mash-shaping-1 {accumulated phase stays within two VCO cycles} -body {
    set worst [phase_excursion [lrange [rtl 24 24248 65537] 1 end] $n2437]
    expr {$worst < 2.0}
} -result 1

test mash-reference-1 {RTL equals the textbook modulator one cycle later} -body {
    set matches {}
    foreach dither {0 1} {
        set moduli [rtl 24 24248 20001 $dither]
        set expected [concat 24 [reference 24 24248 $dither 20000]]
        lappend matches [expr {$moduli eq $expected}]
    }
    set matches
} -result {1 1}

test mash-bench-1 {the loop bench's modulus sequence equals the RTL} -body {
    list [expr {[plant::moduli 24 24248 20001] eq [rtl 24 24248 20001]}] \
        [expr {[plant::moduli 23 26214 5000] eq [rtl 23 26214 5000]}]
} -result {1 1}

test mash-dither-1 {dither changes the sequence, not the mean} -body {
    set plain [lrange [rtl 24 24248 131073] 1 end]
    set dithered [lrange [rtl 24 24248 131073 1] 1 end]
    set short [expr {abs([mean [lrange $dithered 0 65535]] - $n2437)}]
    set long [expr {abs([mean $dithered] - $n2437)}]
    list [expr {[lrange $plain 0 999] ne [lrange $dithered 0 999]}] \
        [expr {$short <= 1 / 65536.0}] [expr {$long <= 1 / 65536.0}]
} -result {1 1 1}

test mash-enable-1 {disabled modulator holds the integer modulus} -body {
    lsort -unique [rtl 26 24248 200 1 0]
} -result 26

test mash-parse-1 {garbled or missing cosim output fails} -body {
    set good "p_1 = 8\np_2 = 9\nmeas_failures = 0\n"
    list [cosim_codes $good 2] \
        [catch {cosim_codes "p_1 = 8\nmeas_failures = 0\n" 2}] \
        [catch {cosim_codes "p_1 = 8\np_2 = 9.5\nmeas_failures = 0\n" 2}] \
        [catch {cosim_codes "p_1 = 8\np_2 = 9\nmeas_failures = 1\n" 2}] \
        [catch {cosim_codes "p_1 = 8\np_2 = 9\n" 2}] \
        [catch {cosim_codes "" 2}] \
        [catch {cosim_codes "build/cosim/mash11_cosim.vvp: Unable to open input file.\n$good" 2}] \
        [catch {cosim_codes "Warning: mismatched XSPICE/co-simulator input counts: 32/0.\n$good" 2}] \
        [catch {cosim_figure "latency_rise = fast" latency_rise}]
} -result {{8 9} 1 1 1 1 1 1 1 1}

test mash-cosim-1 {ngspice cosimulation follows the RTL} -body {
    set output [run_cosim $image]
    set codes [cosim_codes $output 200]
    set expected {}
    foreach modulus [rtl 24 24248 200] {
        lappend expected [expr {$modulus - 16}]
    }
    set rise [cosim_figure $output latency_rise]
    set fall [cosim_figure $output latency_fall]
    list [expr {[lrange $codes 0 49] eq [lrange $expected 0 49]}] \
        [expr {$codes eq $expected}] \
        [expr {$rise > 0.2e-9 && $rise < 2e-9}] [expr {$fall > 0.2e-9 && $fall < 2e-9}]
} -result {1 1 1 1}

# vlnggen's shim shifts an int to reach each bit, so a port wider than 32 bits is garbled
test settle-library-1 {Verilator library has one input and one output vector of at most 32 bits} -body {
    set header [file join $root build cosim settle_cosim_obj_dir Vlng.h]
    set channel [open $header]
    set text [read $channel]
    close $channel
    set inputHigh [expr {[regexp {VL_IN[0-9]*\(&din,(\d+),0\)} $text -> high] ? $high : 99}]
    set outputHigh [expr {[regexp {VL_OUT[0-9]*\(&dout,(\d+),0\)} $text -> high] ? $high : 99}]
    list [file exists $library] [regexp -all {VL_IN[0-9]*\(} $text] [regexp -all {VL_OUT[0-9]*\(} $text] \
        [expr {$inputHigh <= 31}] [expr {$outputHigh <= 31}]
} -result {1 1 1 1 1}

test settle-parse-1 {missing or garbled thresholds fail} -body {
    list [cosim_thresholds "threshold_0 = 96\nthreshold_1 = 120\n" 1] \
        [catch {cosim_thresholds "threshold_0 = 96\n" 1}] \
        [catch {cosim_thresholds "threshold_0 = 96\nthreshold_1 = 120.5\n" 1}] \
        [catch {cosim_thresholds "" 0}]
} -result {{96 120} 1 1 1}

test settle-cosim-1 {settle library gives the RTL's P and moves the threshold by each modulus} -body {
    set output [run_cosim $library $settleDeck build/cosim/settle_cosim.so]
    if {[regexp -line {Cannot open shared library.*|d_cosim failed.*|mismatched XSPICE/co-simulator.*} $output line]} {
        error "settle library not loaded: $line"
    }
    set codes [cosim_codes $output 200]
    set levels [cosim_thresholds $output 200]
    if {![regexp -line {^p_0 = (\d+)\s*$} $output -> before]} {
        error "no P before run"
    }
    set expected {}
    foreach modulus [rtl 24 24248 200] {
        lappend expected [expr {$modulus - 16}]
    }
    set steps {}
    foreach previous [concat $before [lrange $codes 0 end-1]] low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        lappend steps [expr {$high - $low == 16 + $previous}]
    }
    list [expr {$codes eq $expected}] [lindex $levels 0] [lsort -unique $steps]
} -result {1 96 1}

test settle-cosim-2 {with integer part 23 the settle library counts 23 from the first division after reset} -body {
    set channel [open $settleDeck]
    set text [read $channel]
    close $channel
    set text [string map [list \
        "\[div_q rst_n_q run_q lo hi\n+        lo hi lo hi hi hi hi lo hi lo hi hi hi lo lo lo" \
        "\[div_q rst_n_q run_q lo lo\n+        lo hi hi lo hi lo lo lo hi hi hi hi lo hi hi lo"] $text]
    if {[string first "run_q lo lo" $text] < 0} {
        error "the settle deck's word inputs were not found"
    }
    set deck23 [file join $scratch settle_cosim_23.sp]
    set channel [open $deck23 w]
    puts -nonewline $channel $text
    close $channel
    set output [run_cosim $library $deck23 build/cosim/settle_cosim.so]
    set codes [cosim_codes $output 200]
    set levels [cosim_thresholds $output 200]
    set expected {}
    foreach modulus [rtl 23 26870 200] {
        lappend expected [expr {$modulus - 16}]
    }
    set steps {}
    foreach previous [concat 7 [lrange $codes 0 end-1]] low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        lappend steps [expr {$high - $low == 16 + $previous}]
    }
    list [expr {$codes eq $expected}] [lindex $levels 0] [lsort -unique $steps]
} -result {1 92 1}

file delete -force $scratch
cleanupTests
