package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] route_helpers.tcl]

# whole placements

test route_driver-1.1 {inverter: vias on the pin grid, Metal2 pins inside the cell} -body {
    lassign [prep inv] cell uses cs
    set c [lindex $cs 0]
    lassign [routeOf $cell $uses $c] shapes report
    set width [expr {[lindex $c 1] * [gentle::slice::get site]}]
    set height [gentle::slice::get height]
    set site [gentle::slice::get site]
    set bad {}
    set vias 0
    set pins {}
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        if {$layer eq "via1"} {
            incr vias
            set x [expr {($x0 + $x1) / 2}]
            if {($x0 + $x1) % 2 || ($x - 48) % $site} { lappend bad $s }
        }
        if {$layer eq "m2"} {
            lappend pins $net
            if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} { lappend bad $s }
            if {($x0 + $x1) / 2 % $site != $site / 2} { lappend bad $s }
        }
    }
    list [lindex $c 1] $vias [lsort $pins] $bad
} -result {3 2 {A Y} {}}

# the C-element routes at its natural 3 sites only by the choice search: the
# fills find no clean route; the choice search joins Y's contacts through
# Metal2, which is its pin, so that only A and B take trunks
test route_driver-1.2 {C-element: routes at its natural 3 sites, with Y on Metal2} -body {
    lassign [prep c2] cell uses cs
    set c [lindex $cs 0]
    lassign [routeOf $cell $uses $c] shapes report
    list [lindex $c 1] [lsort -unique [lmap t $report {lindex $t 0}]] \
        [expr {[llength [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $shapes m2] Y]] > 0}]
} -result {3 {A B} 1}

test route_driver-1.3 {the kit-size NAND2 routes in 4 sites once A's pad leaves the N contact of Y, as the 3fbaaea router drew it} -body {
    lassign [prep nand2] cell uses cs
    gentle::route::allow 400000
    lassign [routeOf $cell $uses [lindex $cs 0]] shapes trunks
    lsort -index 0 $trunks
} -result {{A 294 144} {B 378 240} {Y 378 48}}

# variants

test route_driver-2.1 {the kit-size 4-drive buffer routes in its 8 sites once the supply contacts are cut short, not with them whole} -body {
    lassign [routeWith buf4 [fullSupplies]] failed
    lassign [routeWith buf4 {1 0 1 choice 1}] routed result
    list $failed $routed [lsort -unique [lmap t [lindex $result 1] {lindex $t 0}]]
} -result {1 0 {A X n1}}

test route_driver-2.2 {the kit-size AOI21 and OAI21 route in their 5 sites only with pads and pins moved} -body {
    set result {}
    foreach name {aoi21 oai21} {
        lassign [routeWith $name [concat [fullSupplies] {1 0 1 choice 1}]] failed
        lassign [routeWith $name {1 0 1 moves 1}] moved
        lappend result $failed $moved
    }
    set result
} -result {1 0 1 0}

# Metal1 pieces

test route_driver-3.1 {a net's Metal1 falls into its connected pieces} -body {
    set shapes [list [box m1 Y 100 100] [box m1 Y 150 150] [box m1 Y 400 100] [box m1 A 200 100]]
    lsort [lmap g [gentle::route::Islands Y $shapes] {llength $g}]
} -result {1 2}

test route_driver-3.2 {a piece one step under M1_d grows to it, one at M1_d stays} -body {
    set side [expr {int(sqrt([R M1_d]))}]
    set small [list m1 Y 300 300 [expr {300 + $side}] [expr {300 + $side - 1}]]
    set grown [gentle::route::GrowIsland Y [list $small] [list $small] $::W]
    set area [gentle::route::UnionArea [lmap r $grown {lrange $r 2 5}]]
    set full [list m1 Y 300 300 [expr {300 + [R M1_d] / 20}] 320]
    list [expr {$area >= [R M1_d]}] [expr {[gentle::route::GrowIsland Y [list $full] [list $full] $::W] eq [list $full]}]
} -result {1 1}

test route_driver-3.3 {a piece boxed in by other nets cannot grow and stops the route} -body {
    set s [R M1_b]
    set small [list m1 Y 300 300 310 310]
    set walls [list [list m1 A [expr {300 - $s - 100}] 0 [expr {300 - $s}] 700] \
        [list m1 B [expr {310 + $s}] 0 [expr {310 + $s + 100}] 700] \
        [list m1 C 0 [expr {310 + $s}] 900 [expr {310 + $s + 100}]] \
        [list m1 D 0 [expr {300 - $s - 100}] 900 [expr {300 - $s}]]]
    catch {gentle::route::GrowIsland Y [list $small] [concat [list $small] $walls] $::W} message
    set message
} -result {route: a Metal1 piece of Y is under M1_d and cannot grow}

# a growth that runs over the piece's own pad adds no area: the union is
# measured again and the next way of growing is taken
test route_driver-3.4 {a piece grown over its own pad is measured again and grows another way} -body {
    set trunk [list m1 Y 300 300 340 332]
    set pad [list m1 Y 300 332 340 364]
    set before [gentle::route::UnionArea [list [lrange $trunk 2 5] [lrange $pad 2 5]]]
    # the upward growth, by the shortfall over the trunk's width, ends inside the pad
    set dy [expr {([R M1_d] - $before + 39) / 40}]
    set grown [gentle::route::GrowIsland Y [list $trunk $pad] [list $trunk $pad] $::W]
    set area [gentle::route::UnionArea [lmap r $grown {lrange $r 2 5}]]
    list [expr {$before < [R M1_d]}] [expr {332 + $dy <= 364}] [expr {$area >= [R M1_d]}] \
        [expr {[list m1 Y 300 300 340 [expr {332 + $dy + $dy % 2}]] in $grown}]
} -result {1 1 1 0}

test route_driver-3.5 {every Metal1 piece of the NOR3 case reaches M1_d} -body {
    lassign [prep nor3] cell uses cs
    gentle::route::allow 100000
    set found [gentle::route::route_candidates nor3 $cs $uses [dict get $cell ports]]
    set shapes [lindex [dict get $found routed] 0]
    set small {}
    foreach net [lsort -unique [lmap s [lsearch -all -inline -index 0 $shapes m1] {lindex $s 1}]] {
        foreach island [gentle::route::Islands $net $shapes] {
            set area [gentle::route::UnionArea [lmap r $island {lrange $r 2 5}]]
            if {$area < [R M1_d]} { lappend small $net $area }
        }
    }
    set small
} -result {}

# routing trials of the cell

test route_driver-4.1 {a routing trial count that is not a whole number of at least 1 fails} -body {
    lmap count {0 -1 abc {} 2.5} {
        list [catch {gentle::route::allow $count} message] [string match "route: the routing trial count*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

proc stopAfter {count} {
    lassign [prep swap2] cell uses cs
    gentle::route::allow $count
    catch {gentle::route::route_candidates swap2 $cs $uses [dict get $cell ports]} message
    list $gentle::route::spent $message
}

test route_driver-4.2 {the swapped pair stops after exactly the stated count, naming cell, count and best density} -body {
    lassign [stopAfter 300] spent message
    list $spent [regexp {^gentle: swap2: stopped with all 300 routing trials spent, in try [0-9]+ of [0-9]+;\s+best density reached [0-9]+ heights \(in [0-9]+ sites\); nothing written$} $message]
} -result {300 1}

test route_driver-4.3 {a count one smaller stops one trial earlier} -body {
    lassign [stopAfter 299] spent message
    list $spent [string match "*all 299 routing trials spent*" $message]
} -result {299 1}

# the search that moves pads and pins would spend its own count on each of
# the 112 tries, so it is held to one step here to keep the test short
test route_driver-4.4 {with a count to spare the swapped pair fails in every placement, widened or not} -setup {
    set kept $gentle::route::move_steps
    set gentle::route::move_steps 1
} -body {
    lassign [stopAfter 1000000] spent message
    list [expr {$spent < 1000000}] [regexp {^gentle: swap2: none of [0-9]+ placements routes, widened or not \([0-9]+ routing trials\)$} $message]
} -cleanup {
    set gentle::route::move_steps $kept
} -result {1 1}

cleanupTests
