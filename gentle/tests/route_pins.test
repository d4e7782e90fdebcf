package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] route_helpers.tcl]

# Metal2 drops

test route_pins-1.1 {a P contact's drop runs Metal2 from a Via1 at its channel end down to a Via1 on the trunk} -body {
    set box [list 400 500 432 640]
    set shapes [gentle::route::DropShapes A p $box 300]
    set m2 [lsearch -inline -index 0 $shapes m2]
    set vias [lsort -integer [lmap v [lsearch -all -inline -index 0 $shapes via1] {expr {([lindex $v 3] + [lindex $v 5]) / 2}}]]
    lassign $m2 - - - y0 - y1
    set va [R V1_a]
    list [llength $vias] [lindex $vias 0] [expr {[lindex $vias 1] - 500 < $va}] \
        [expr {$y0 == 300 - $va / 2 - [R Mn_c1]}] [expr {$y1 >= [lindex $vias 1] + $va / 2 + [R Mn_c1]}]
} -result {2 300 1 1 1}

test route_pins-1.2 {a trunk within a via's reach of the contact takes a plain Metal1 strap, one just beyond takes a drop} -body {
    set box [list 400 500 432 640]
    set va [R V1_a]
    set vy [expr {500 - [R M1_c1] + ($va + 2 * [R V1_c1]) / 2}]
    set near [expr {$va + [R V1_b]}]
    list [lsort -unique [lmap s [gentle::route::DropShapes A p $box [expr {$vy - $near + 1}]] {lindex $s 0}]] \
        [lsort -unique [lmap s [gentle::route::DropShapes A p $box [expr {$vy - $near}]] {lindex $s 0}]]
} -result {m1 {m1 m2 via1}}

# jumpers

test route_pins-2.1 {a jumper's stubs hold each Via1 at a Metal2 corner with the end rule on its far side; one step short fails} -body {
    set shapes [gentle::route::JumperShapes X 300 500 150 240]
    set stubs [lsearch -all -inline -index 0 $shapes m2]
    # the bottom stub is the lower of the two pieces after the column
    set bottom [lindex [lsort -integer -index 5 [lrange $stubs 1 end]] 0]
    set short [lreplace $bottom 4 4 [expr {[lindex $bottom 4] - 1}]]
    set cut [lreplace $shapes [lsearch -exact $shapes $bottom] [lsearch -exact $shapes $bottom] $short]
    list [gentle::route::Enclosure $shapes] [lrange [gentle::route::Enclosure $cut] 1 2]
} -result {{} {m2 {under the end rule on the right and top}}}

cleanupTests
