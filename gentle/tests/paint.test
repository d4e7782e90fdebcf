package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set repo    [file dirname [file dirname $testDir]]
foreach part {rules paint} {
    source [file join $repo gentle $part.tcl]
}
source [file join $repo tech slice.tcl]

# a missing kit rule file fails the test below rather than skipping it
catch {gentle::rules::load; gentle::slice::derive}

# port labels

test paint-1.1 {a port's label goes on its net's first Metal2 centred on a pin column, else on the first} -body {
    set site [gentle::slice::get site]
    set column [expr {[gentle::slice::get pin_offset] + 2 * $site}]
    set drop [list m2 X 255 100 295 400]
    set result {}
    foreach x [list $column [expr {$column + 1}]] {
        set pin [list m2 X [expr {$x - 20}] 300 [expr {$x + 20}] 500]
        lappend result [gentle::paint::pin_of X [list [list m2 Y 100 0 140 300] $drop $pin]]
    }
    set result
} -result [list [list m2 X 220 300 260 500] [list m2 X 255 100 295 400]]

cleanupTests
