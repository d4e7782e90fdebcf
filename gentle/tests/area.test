package require tcltest 2.2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests areacheck.tcl]
set cases [file join $root tests cases area]

test area-1.1 {the committed inverter and buffer meet the locked area rows} -body {
    set bars [areacheck::bars [file join $root signoff gentle.limits.toml]]
    concat [areacheck::check $bars [file join $root views lef gentle_inv_1.lef]] \
        [areacheck::check $bars [file join $root views lef gentle_buf_2.lef]]
} -result {}

test area-1.2 {an area exactly at its bar passes} -body {
    areacheck::check [areacheck::bars $cases/limits_inv.toml] $cases/inv_at_bar.lef
} -result {}

test area-1.3 {one site over the bar fails} -body {
    lindex [areacheck::check [areacheck::bars $cases/limits_inv.toml] $cases/inv_one_site_over.lef] 0
} -match glob -result {*gentle_inv_1: 7.2576 um2 over the bar of 5.4432 um2}

test area-1.4 {a garbled max fails} -body {
    areacheck::bars $cases/limits_bad_max.toml
} -returnCodes error -match glob -result {areacheck: *:4: max is not a number: x}

test area-1.5 {an area row without a max fails} -body {
    areacheck::bars $cases/limits_no_max.toml
} -returnCodes error -match glob -result {*the area row of gentle_inv_1 has no max}

test area-1.6 {a cell with no area row fails} -body {
    lindex [areacheck::check [dict create gentle_buf_2 9.072] $cases/inv_at_bar.lef] 0
} -match glob -result {*gentle_inv_1: no area row in the limits}

test area-1.7 {a missing LEF fails} -body {
    areacheck::check [dict create gentle_inv_1 5.4432] $cases/missing.lef
} -match glob -result {*unreadable*}

cleanupTests
