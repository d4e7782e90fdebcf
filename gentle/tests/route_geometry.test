package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] route_helpers.tcl]

test route_geometry-0.1 {the kit's rule file loads and the template derives} -body {
    if {$kitFailed} { error $kitMessage }
    gentle::slice::get height
} -result 756

# spacing

test route_geometry-1.1 {Metal1 of two nets: M1_b apart passes, one step closer fails} -body {
    set s [R M1_b]
    set a [box m1 A 200 100]
    list [gentle::route::TooClose $a [box m1 B [expr {300 + $s}] 100] $s 1] \
         [gentle::route::TooClose $a [box m1 B [expr {299 + $s}] 100] $s 1] \
         [gentle::route::Clash [list [box m1 B [expr {300 + $s}] 100]] [list $a] $::W] \
         [expr {[gentle::route::Clash [list [box m1 B [expr {299 + $s}] 100]] [list $a] $::W] ne {}}]
} -result {0 1 {} 1}

test route_geometry-1.2 {poly of two nets: Gat_b apart passes, one step closer fails} -body {
    set s [R Gat_b]
    set a [box poly A 200 100 26]
    list [gentle::route::TooClose $a [box poly B [expr {226 + $s}] 100 26] $s 0] \
         [gentle::route::TooClose $a [box poly B [expr {225 + $s}] 100 26] $s 0] \
         [gentle::route::Clash [list [box gate B [expr {226 + $s}] 100 26]] [list $a] $::W] \
         [expr {[gentle::route::Clash [list [box gate B [expr {225 + $s}] 100 26]] [list $a] $::W] ne {}}]
} -result {0 1 {} 1}

# keep the check square rather than Euclidean to stay conservative (the
# corners here are sqrt(2)*(M1_b-1) apart, over M1_b)
test route_geometry-1.3 {a diagonal pair under M1_b in both x and y fails} -body {
    set s [R M1_b]
    gentle::route::TooClose [box m1 A 200 100] [box m1 B [expr {299 + $s}] [expr {199 + $s}]] $s 1
} -result 1

# one net

test route_geometry-2.1 {same-net Metal1 that overlaps passes} -body {
    gentle::route::Clash [list [box m1 Y 250 150]] [list [box m1 Y 200 100]] $::W
} -result {}

test route_geometry-2.2 {same-net Metal1 one step apart with nothing between fails} -body {
    set a [box m1 Y 200 100]
    set b [box m1 Y 301 100]
    list [gentle::route::Bridged $a $b [list $a $b]] \
        [expr {[gentle::route::Clash [list $b] [list $a] $::W] ne {}}]
} -result {0 1}

test route_geometry-2.3 {the same two with a shape of the net over the gap pass} -body {
    set a [box m1 Y 200 100]
    set b [box m1 Y 301 100]
    set bridge [box m1 Y 250 100]
    set all [list $a $b $bridge]
    list [gentle::route::Bridged $a $b $all] [gentle::route::Clash $all [list $a] $::W] \
        [gentle::route::Bridged $a $b [list $a $b [box m1 Y 250 150]]]
} -result {1 {} 0}

# union area

test route_geometry-3.1 {union area of two overlapping rectangles, either order} -body {
    set r1 {0 0 10 10}
    set r2 {5 5 15 20}
    # 100 + 150 - 25 overlap
    list [gentle::route::UnionArea [list $r1 $r2]] [gentle::route::UnionArea [list $r2 $r1]] \
        [gentle::route::UnionArea [list $r1 $r1]]
} -result {225 225 100}

# cell sides

test route_geometry-4.1 {Metal1 must stay M1_b/2 from the cell sides} -body {
    set e [expr {[R M1_b] / 2}]
    set h [gentle::slice::get height]
    set rail [expr {[gentle::slice::get rail_width] / 2}]
    list [gentle::route::Clash {} [list [box m1 Y [expr {$e - 1}] 300]] $::W] \
         [gentle::route::Clash {} [list [box m1 Y $e 300]] $::W] \
         [gentle::route::Clash {} [list [box m1 Y [expr {$::W - $e - 99}] 300]] $::W] \
         [gentle::route::Clash {} [list [box m1 Y [expr {$::W - $e - 100}] 300]] $::W] \
         [gentle::route::Clash {} [list [list m1 VDD 0 [expr {$h - $rail}] $::W [expr {$h + $rail}]]] $::W]
} -result {{{m1 Y 17 300 117 400} side} {} {{m1 Y 843 300 943 400} side} {} {}}

# Via1 enclosure

# a Via1 at x y with Metal2 out to the given distances on each side, and a
# Metal1 landing that meets V1_c1 all round
proc viaIn {x y left right bottom top {net A}} {
    set va [R V1_a]
    set x0 [expr {$x - $va / 2}]
    set y0 [expr {$y - $va / 2}]
    set e [R V1_c1]
    list [list via1 $net $x0 $y0 [expr {$x0 + $va}] [expr {$y0 + $va}]] \
        [list m2 $net [expr {$x0 - $left}] [expr {$y0 - $bottom}] [expr {$x0 + $va + $right}] [expr {$y0 + $va + $top}]] \
        [list m1 $net [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x0 + $va + $e}] [expr {$y0 + $va + $e}]]
}

test route_geometry-5.1 {a Via1 at a Metal2 corner passes with the end rule on one of its two sides there, and fails one step short} -body {
    set c [R Mn_c]
    set c1 [R Mn_c1]
    # the via ends a column that runs down from it, with a stub out to its left
    set result {}
    foreach top [list $c1 [expr {$c1 - 1}]] {
        lassign [viaIn 300 300 60 $c $c $top] via stub landing
        set column [list m2 A [expr {[lindex $via 2] - $c}] 100 [expr {[lindex $via 4] + $c}] [expr {[lindex $via 5] + $top}]]
        lappend result [lrange [gentle::route::Enclosure [list $via $stub $column $landing]] 1 2]
    }
    set result
} -result {{} {m2 {under the end rule on the right and top}}}

test route_geometry-5.2 {a straight Metal2 piece may leave two opposite sides at the side rule, not two that meet} -body {
    set c [R Mn_c]
    set c1 [R Mn_c1]
    list [gentle::route::Enclosure [viaIn 300 300 $c $c $c1 $c1]] \
        [lrange [gentle::route::Enclosure [viaIn 300 300 $c1 $c1 $c $c]] 1 2] \
        [lrange [gentle::route::Enclosure [viaIn 300 300 $c $c1 $c $c1]] 1 2]
} -result {{} {} {m2 {under the end rule on the left and bottom}}}

test route_geometry-5.3 {a Via1 one step under the side rule, or off its Metal2, fails; another net's Metal2 does not count} -body {
    set c [R Mn_c]
    set c1 [R Mn_c1]
    lassign [viaIn 300 300 $c $c $c1 $c1] via m2 landing
    list [lrange [gentle::route::Enclosure [viaIn 300 300 [expr {$c - 1}] $c $c1 $c1]] 1 2] \
        [lrange [gentle::route::Enclosure [list $via]] 1 2] \
        [lrange [gentle::route::Enclosure [list $via [lreplace $m2 1 1 B] $landing]] 1 2]
} -result {{m2 {under the side rule on the left}} {m1 {not covered}} {m2 {not covered}}}

cleanupTests
