# QVCO band ends, local gain, swing and tracking reach over the whole grid of corners
source [file join [file dirname [info script]] lib measure.tcl]

namespace eval grid {
    variable bench qvco_ends
    variable config benches/qvco_grid.toml
    variable results build/qvco_grid
    variable supplies {1.71 1.89}
    variable temperatures {-40 105}
    variable jobs 3
    # differential peak to peak under which a tank counts as not started
    variable started 0.2
    # vctrl of the points along bands 0, 8 and 15
    variable window {0.40 0.70 1.00 1.30}
    variable columns {corner vdd temp f_low_ghz f_high_ghz overlap_pct gain_b0_min gain_b8_min
        gain_b15_min swing_min_v f_b8_ghz track_down_pct track_up_pct track_gain_mhz_per_v
        change_max_ppm dead}
}

# Points of one run log: a dict from {band vctrl vtrack} to {early late swing}
proc grid::points {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set points [dict create]
    foreach line [split $text \n] {
        if {[regexp {^point\s+\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> band vctrl vtrack early late swing]} {
            foreach value [list $band $vctrl $vtrack $early $late $swing] {
                if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                    error "grid: garbled point line in $path: $line"
                }
            }
            set key [list [expr {int($band)}] [format %.2f $vctrl] [format %.2f $vtrack]]
            dict set points $key [list $early $late $swing]
        }
    }
    if {![string match "*points done*" $text]} {
        error "grid: the run in $path stopped before its last point"
    }
    return $points
}

# Late-window frequency of one point, or "" where the tank gave none or did not start
proc grid::frequency {points band vctrl {vtrack 0.85}} {
    variable started
    set key [list $band [format %.2f $vctrl] [format %.2f $vtrack]]
    if {![dict exists $points $key]} {
        error "grid: no point for band $band at $vctrl V, vtrack $vtrack V"
    }
    lassign [dict get $points $key] early late swing
    return [expr {$late > 0 && $swing >= $started ? $late : ""}]
}

# Figures of one corner from its points. Points with no frequency or a tank that did not
# start are counted as dead and left out of the frequency figures, and a figure with
# nothing left is empty.
proc grid::figures {points} {
    variable window
    variable started
    set figures [dict create]
    set dead 0
    dict for {key reading} $points {
        lassign $reading early late swing
        if {$early <= 0 || $late <= 0 || $swing < $started} {
            incr dead
        }
    }
    dict set figures dead $dead

    # band ends
    set bands {}
    set ends {}
    for {set band 0} {$band < 16} {incr band} {
        set low [frequency $points $band 0.40]
        set high [frequency $points $band 1.30]
        if {$low ne "" && $high ne ""} {
            lappend bands [list $low $high]
        }
        foreach value [list $low $high] {
            if {$value ne ""} {
                lappend ends $value
            }
        }
    }
    dict set figures f_low_ghz [expr {[llength $ends] ? [lindex [measure::worst $ends -lowest] 0] / 1e9 : ""}]
    dict set figures f_high_ghz [expr {[llength $ends] ? [lindex [measure::worst $ends] 0] / 1e9 : ""}]
    dict set figures overlap_pct [expr {[llength $bands] == 16 ? [measure::band_overlap $bands] : ""}]

    # least local gain along bands 0, 8 and 15
    foreach band {0 8 15} {
        set slopes {}
        foreach v0 [lrange $window 0 end-1] v1 [lrange $window 1 end] {
            set f0 [frequency $points $band $v0]
            set f1 [frequency $points $band $v1]
            if {$f0 eq "" || $f1 eq ""} {
                set slopes {}
                break
            }
            lappend slopes [expr {($f1 - $f0) / ($v1 - $v0) / 1e6}]
        }
        dict set figures gain_b${band}_min [expr {[llength $slopes] ? [lindex [measure::worst $slopes -lowest] 0] : ""}]
    }

    # least swing, and the largest change between the two windows
    set swings {}
    set changes {}
    dict for {key reading} $points {
        lassign $reading early late swing
        lappend swings $swing
        if {$early > 0 && $late > 0} {
            lappend changes [expr {abs([measure::ppm $late $early])}]
        }
    }
    dict set figures swing_min_v [lindex [measure::worst $swings -lowest] 0]
    dict set figures change_max_ppm [expr {[llength $changes] ? [lindex [measure::worst $changes] 0] : ""}]

    # band 8 at the centre, and the tracking varactor from there
    set centre [frequency $points 8 0.85]
    set down [frequency $points 8 0.85 0.35]
    set up [frequency $points 8 0.85 1.35]
    dict set figures f_b8_ghz [expr {$centre ne "" ? $centre / 1e9 : ""}]
    if {$centre ne "" && $down ne "" && $up ne ""} {
        dict set figures track_down_pct [expr {100.0 * ($down / $centre - 1)}]
        dict set figures track_up_pct [expr {100.0 * ($up / $centre - 1)}]
        dict set figures track_gain_mhz_per_v [expr {($up - $down) / 1.0e6}]
    } else {
        foreach name {track_down_pct track_up_pct track_gain_mhz_per_v} {
            dict set figures $name ""
        }
    }
    return $figures
}

# Corner names in the order of the configuration
proc grid::corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
            continue
        }
        if {$section eq "corner" && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "grid: no corner read from $path"
    }
    return $names
}

# One row of the table, numbers rounded, empty figures as "none"
proc grid::row {corner supply temperature figures} {
    variable columns
    set row [list $corner $supply $temperature]
    foreach name [lrange $columns 3 end] {
        set value [dict get $figures $name]
        if {$value eq ""} {
            lappend row none
        } elseif {$name in {f_low_ghz f_high_ghz f_b8_ghz}} {
            lappend row [format %.4f $value]
        } elseif {$name eq "dead"} {
            lappend row $value
        } else {
            lappend row [format %.2f $value]
        }
    }
    return $row
}

proc grid::main {} {
    variable bench
    variable config
    variable results
    variable supplies
    variable temperatures
    variable jobs
    variable columns
    global env

    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    set corners [corners $config]
    # a subset while working, e.g. CORNERS=tt_low,fs_high
    if {[info exists env(CORNERS)] && $env(CORNERS) ne ""} {
        set corners [split $env(CORNERS) ,]
    }
    if {[info exists env(JOBS)] && $env(JOBS) ne ""} {
        set jobs $env(JOBS)
    }
    # READ=1 tabulates the logs of an earlier run without running again
    if {![info exists env(READ)] || $env(READ) ne "1"} {
        file delete -force $results
        file mkdir $results
        set env(OMP_NUM_THREADS) 1
        set command [list signoff sim $config $bench --corner [join $corners ,] \
            --at vdd=[join $supplies ,] --at temp=[join $temperatures ,] -j $jobs --out $results/runs]
        set status [catch {exec {*}$command 2>@1} output]
        set channel [open $results/signoff.txt w]
        puts $channel $output
        close $channel
        if {$status} {
            puts "signoff sim ended with an error; the logs below are read all the same"
        }
    }

    # every combination must have its log; a missing or broken one fails the target
    set failures 0
    set table [open $results/table.tsv w]
    puts $table [join $columns \t]
    foreach corner $corners {
        foreach supply $supplies {
            foreach temperature $temperatures {
                set pattern [format {%s_temp_%.1f_vdd_%s} $corner $temperature $supply]
                set path [file join $results runs spec $bench $pattern run.log]
                if {[catch {figures [points $path]} figures]} {
                    puts "$corner $supply V $temperature C: $figures"
                    incr failures
                    continue
                }
                set row [row $corner $supply $temperature $figures]
                puts $table [join $row \t]
                puts [join $row \t]
            }
        }
    }
    close $table
    puts "$failures runs gave no figures; table in $results/table.tsv"
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [grid::main]
}
