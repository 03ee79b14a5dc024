# Varactor C(V) at 2.4 GHz over process, passives and temperature

namespace eval cv {
    variable bench varactor_cv
    variable config benches/qvco_grid.toml
    variable results build/varactor_cv
    variable temperatures {-40 27 105}
    variable corners {tt_low tt_high ss_low ss_high ff_low ff_high sf_low sf_high fs_low fs_high}
    # the Vctrl window
    variable window {0.40 1.30}
    # columns of a cv line after the well voltage
    variable branches {a b gate track mim}
    variable columns {corner temp step_a_v step_b_v step_track_v reach_a_ff reach_b_ff
        reach_sum_ff reach_track_ff mim_ff}
}

# Curves of one run log: a dict with volts and one list of fF a branch, rising in volts
proc cv::curves {path} {
    variable branches
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^cv\s+(.*\S)\s*$} $line -> fields] || $fields eq "done"} {
            continue
        }
        if {[llength $fields] != [llength $branches] + 1} {
            error "cv: a C(V) line needs [expr {[llength $branches] + 1}] numbers: $line"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "cv: garbled C(V) line in $path: $line"
            }
        }
        lappend rows $fields
    }
    if {![regexp {(?n)^cv done\s*$} $text]} {
        error "cv: the run in $path stopped before its last point"
    }
    if {[llength $rows] < 2} {
        error "cv: fewer than two C(V) points in $path"
    }
    set rows [lsort -real -index 0 $rows]
    set curves [dict create volts [lmap row $rows {lindex $row 0}]]
    foreach branch $branches index [lrange [lsearch -all $branches *] 0 end] {
        dict set curves $branch [lmap row $rows {lindex $row [expr {$index + 1}]}]
    }
    return $curves
}

# Place of a falling C(V) step: the middle of its steepest fall between neighbouring points
proc cv::step {volts caps} {
    if {[llength $volts] != [llength $caps] || [llength $volts] < 2} {
        error "cv: a step needs two or more points of volts and capacitance"
    }
    set steepest 0.0
    set place ""
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] c0 [lrange $caps 0 end-1] c1 [lrange $caps 1 end] {
        if {$v1 <= $v0} {
            error "cv: the volts must rise"
        }
        set fall [expr {($c0 - $c1) / ($v1 - $v0)}]
        if {$fall > $steepest} {
            set steepest $fall
            set place [expr {0.5 * ($v0 + $v1)}]
        }
    }
    if {$place eq ""} {
        error "cv: the capacitance never falls"
    }
    return $place
}

# Capacitance at one voltage, read linearly between the points either side
proc cv::at {volts caps voltage} {
    if {$voltage < [lindex $volts 0] || $voltage > [lindex $volts end]} {
        error "cv: $voltage V lies outside the swept [lindex $volts 0] to [lindex $volts end] V"
    }
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] c0 [lrange $caps 0 end-1] c1 [lrange $caps 1 end] {
        if {$voltage <= $v1} {
            return [expr {$c0 + ($c1 - $c0) * ($voltage - $v0) / ($v1 - $v0)}]
        }
    }
}

# Reach over the window: capacitance at its bottom less that at its top
proc cv::reach {volts caps} {
    variable window
    lassign $window low high
    return [expr {[at $volts $caps $low] - [at $volts $caps $high]}]
}

proc cv::figures {curves} {
    set volts [dict get $curves volts]
    set figures [dict create]
    foreach branch {a b track} {
        dict set figures step_${branch}_v [step $volts [dict get $curves $branch]]
        dict set figures reach_${branch}_ff [reach $volts [dict get $curves $branch]]
    }
    dict set figures reach_sum_ff [expr {[dict get $figures reach_a_ff] + [dict get $figures reach_b_ff]}]
    dict set figures mim_ff [lindex [dict get $curves mim] 0]
    return $figures
}

proc cv::main {} {
    variable bench
    variable config
    variable results
    variable temperatures
    variable corners
    variable columns
    global env

    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    if {[info exists env(CORNERS)] && $env(CORNERS) ne ""} {
        set corners [split $env(CORNERS) ,]
    }
    if {![info exists env(READ)] || $env(READ) ne "1"} {
        file delete -force $results
        file mkdir $results
        set command [list signoff sim $config $bench --corner [join $corners ,] \
            --at temp=[join $temperatures ,] -j 1 --out $results/runs]
        if {[catch {exec {*}$command 2>@1} output]} {
            puts "signoff sim ended with an error; the logs below are read all the same"
        }
    }

    set failures 0
    set table [open $results/table.tsv w]
    puts $table [join $columns \t]
    foreach corner $corners {
        foreach temperature $temperatures {
            set path [file join $results runs spec $bench [format {%s_temp_%.1f} $corner $temperature] run.log]
            if {[catch {figures [curves $path]} figures]} {
                puts "$corner $temperature C: $figures"
                incr failures
                continue
            }
            set row [list $corner $temperature]
            foreach name [lrange $columns 2 end] {
                lappend row [format [expr {[string match step* $name] ? "%.3f" : "%.1f"}] [dict get $figures $name]]
            }
            puts $table [join $row \t]
            puts [join $row \t]
        }
    }
    close $table
    puts "$failures runs gave no figures; table in $results/table.tsv"
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cv::main]
}
