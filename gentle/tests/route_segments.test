package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] route_helpers.tcl]

# trunk to jumper

test route_segments-1.1 {a jumper run out to a pin column takes its trunk's Via1 on the column, where Metal2 encloses it} -body {
    set va [R V1_a]
    set shapes [gentle::route::JumperShapes X 300 500 150 240]
    set term [dict create kind jump net X centre 300 column 240 vias {500 150} x0 0 x1 0 pin 0]
    set segment [dict create net X terms {0} pin {} x0 100 x1 329]
    set fresh [gentle::route::SegmentShapes $segment [list $term] 336 960]
    set via [lsearch -inline -index 0 $fresh via1]
    list [expr {([lindex $via 2] + [lindex $via 4]) / 2}] [gentle::route::Enclosure [concat $shapes $fresh]]
} -result {240 {}}

cleanupTests
