package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] route_helpers.tcl]

# choice search

test route_tracks-1.1 {pieces of one net one step under their spacing are joined, at their spacing or of two nets they are not} -body {
    set a [list m1 A 100 100 200 200]
    set closeB [list m1 A [expr {200 + [R M1_b] - 1}] 120 [expr {300 + [R M1_b]}] 220]
    set apart [list m1 A [expr {200 + [R M1_b]}] 120 [expr {300 + [R M1_b]}] 220]
    set other [list m1 B [expr {200 + [R M1_b] - 1}] 120 [expr {300 + [R M1_b]}] 220]
    set m2a [list m2 A 100 100 200 200]
    set m2b [list m2 A 120 [expr {200 + [R Mn_b] - 1}] 220 400]
    list [lrange [gentle::route::Joined [list $a $closeB]] 2 end] \
        [llength [gentle::route::Joined [list $a $apart]]] [llength [gentle::route::Joined [list $a $other]]] \
        [lrange [gentle::route::Joined [list $m2a $m2b]] 2 end]
} -result [list [list [list m1 A 200 120 [expr {200 + [R M1_b] - 1}] 200]] 2 2 [list [list m2 A 120 200 200 [expr {200 + [R Mn_b] - 1}]]]]

test route_tracks-1.2 {the choice search takes the segment with the fewest choices left, in either order} -body {
    list [gentle::route::Fewest {{1 2 3} {4}} {}] [gentle::route::Fewest {{4} {1 2 3}} {}] \
        [gentle::route::Fewest {{4} {1 2 3}} {0 0}] [gentle::route::Fewest {{1 2} {3 4}} {}]
} -result {1 0 1 0}

test route_tracks-1.3 {a moved pin takes a column whose via lands a site beyond the terminals, not one a step further} -body {
    set reach [expr {[R V1_a] + 2 * [R V1_c1]}]
    set site [gentle::slice::get site]
    set result {}
    foreach step {0 1} {
        # the via on column 48 starts exactly a site left of the contact
        set x0 [expr {48 - $reach / 2 + $site + $step}]
        set term [dict create kind diff row p net A x0 $x0 x1 [expr {$x0 + 32}] box {}]
        set segment [dict create net A terms {0} pin 144 x0 0 x1 0]
        lappend result [lmap way [gentle::route::Layouts $segment [list $term] $::W 1] {dict get [lindex $way 1] pin}]
    }
    set result
} -result {{144 48} 144}

# cycles of vertical constraints

test route_tracks-2.1 {a cycle of vertical constraints is found in either order, a chain is none} -body {
    list [gentle::route::Tangled {{0 1 68} {1 0 68}} 2] [gentle::route::Tangled {{1 0 68} {0 1 68}} 2] \
        [gentle::route::Tangled {{0 1 68} {1 2 68} {2 0 68}} 3] [gentle::route::Tangled {{0 1 68} {1 2 68} {0 2 68}} 3] \
        [gentle::route::Tangled {} 2]
} -result {1 1 1 0 0}

test route_tracks-2.2 {with no other set of pad places to try, the NAND2's first placement does not route in 4 sites} -setup {
    set kept $gentle::route::untangle_tries
    set keptVariants $gentle::route::variants
    set gentle::route::untangle_tries 0
    set gentle::route::variants [fullSupplies]
} -body {
    lassign [prep nand2] cell uses cs
    gentle::route::allow 400000
    list [catch {routeOf $cell $uses [lindex $cs 0]} message] [string match "route: no clean route in 4 sites:*no track for A, Y*" $message]
} -cleanup {
    set gentle::route::untangle_tries $kept
    set gentle::route::variants $keptVariants
} -result {1 1}

test route_tracks-2.3 {one set of pad places past the first is enough for the NAND2} -setup {
    set kept $gentle::route::untangle_tries
    set gentle::route::untangle_tries 1
} -body {
    lassign [prep nand2] cell uses cs
    gentle::route::allow 400000
    llength [lindex [routeOf $cell $uses [lindex $cs 0]] 1]
} -cleanup {
    set gentle::route::untangle_tries $kept
} -result 3

# steps of the search that moves pads and pins

# the count is the least that finds the AOI21's route
test route_tracks-3.1 {the AOI21's first placement routes with moves in 2324 steps of the search and not in 2323} -body {
    lassign [routeWith aoi21 {1 0 1 moves 1} 2324] failed
    lassign [routeWith aoi21 {1 0 1 moves 1} 2323] short message
    list $failed $short [string match "*no choice of heights, straps, drops, pads and pins within 2323 trials*" $message]
} -result {0 1 1}

cleanupTests
