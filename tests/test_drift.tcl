# Tests of the drift bench's temperature override
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches drift.tcl]

set folder [makeDirectory drift_header]
set ::env(SIGNOFF_DIR) $folder

proc corner_header {lines} {
    set path [file join $::folder corner.spice]
    bench::write $path [join $lines \n]\n
    set ::env(SIGNOFF_HEADER) $path
    set ::env(SIGNOFF_TEMP) 27
}

test header-temperature {the copy holds the new temperature in place of the corner's, and the rest unchanged} -setup {
    corner_header {{* run at tt} {.option seed=1 method=trap} {.temp 27} {.param vdd=1.8}}
} -body {
    bench::read [drift::header cold -40]
} -result "* run at tt\n.option seed=1 method=trap\n.temp -40\n.param vdd=1.8\n"

test header-no-temperature {a header without a temperature line fails} -setup {
    corner_header {{* run at tt} {.param vdd=1.8}}
} -body {
    drift::header cold -40
} -returnCodes error -match glob -result {*0 .temp lines*}

test header-two-temperatures {a header with two temperature lines fails} -setup {
    corner_header {{.temp 27} {.temp 105}}
} -body {
    drift::header hot 105
} -returnCodes error -match glob -result {*2 .temp lines*}

test at-temperature-restores {the header and SIGNOFF_TEMP come back after the script, also when it fails} -setup {
    corner_header {{.temp 27}}
} -body {
    set inside [drift::at_temperature hot 105 {list $::env(SIGNOFF_TEMP) [bench::read $::env(SIGNOFF_HEADER)]}]
    set failed [catch {drift::at_temperature cold -40 {error "no clock"}} message]
    list $inside $::env(SIGNOFF_TEMP) [file tail $::env(SIGNOFF_HEADER)] $failed $message
} -result [list [list 105 ".temp 105\n"] 27 corner.spice 1 {no clock}]

removeDirectory drift_header
cleanupTests
